# Two-stage comparators: delay on the DCO ramps

## 1 Failure

The first two-stage version of both comparators (input pair with a current-mirror load, common-source output stage, no positive feedback) met its offset but tripped 26 to 37 ns after the threshold crossing on the DCO ramps. The architecture's budget (TISRA-LOCK architecture, section 6) asks for 5 ns with at most 0.8 ns of spread over the corners, because td enters the period as k td and the replica does not see it.

## 2 Cause

Three effects added up, and the small-signal group delay from IN to each node at the balance (an AC run at tt) separated them.

- The input and load devices were long (L = 3 um to 16 um) to reach the offset. In weak inversion the channel transit time of such a device is several ns (gate capacitance 280 fF to 360 fF against 35 uS to 56 uS of gm), and it adds directly to the delay.
- At the slow corner the PMOS mirror of tisra_comp_n left 29 mV of drain-source voltage across the NMOS input pair, so the pair ran in triode.
- The output stage's balance (the replica diode's gate voltage, 0.1 V to 0.3 V) lay far below the VDD/2 trip level, so the output had to integrate across several hundred mV after the first stage had crossed.

The mirror's gate node was a smaller part than first thought once the loads were short.

## 3 Fix

Both input pairs are 16u/1u, and both loads are built from 1u/1u units. The X side takes one diode unit in place of one mirror unit, which limits the first-stage gain to about 4 or 5 and keeps X near D between trips. At the balance this diode carries exactly its share of the current, so it adds no systematic offset, and no node regenerates. The 600 kOhm rppd gain limit is removed together with its 50 fF of parasitic capacitance.

In tisra_comp_n the output device is a short PMOS (1u/0.15u), so that its gate and Miller charge on X stay small, against a long NMOS source (0.5u/2u) whose replica diode lifts the output balance towards the trip level. In tisra_comp_p the output device is four load units against one replica unit, so its current is a fixed multiple of the first stage's at every corner. Each comparator also clamps X and the replica gate in power-down.

## 4 Results

The delay and the supply current of both comparators with tisra_bias come from the comp_delay testbench, as follows.

| corner | td_n (ns) | td_p (ns) | idd (uA) |
|--------|-----------|-----------|----------|
| tt     | 9.94      | 11.09     | 15.37    |
| slow   | 10.52     | 11.44     | 12.48    |
| fast   | 10.51     | 11.09     | 18.69    |

The spread over the corners is 0.59 ns for tisra_comp_n and 0.35 ns for tisra_comp_p. Every run used the 4 ns maximum step.

The remaining figures are given in the table below.

| figure | tisra_comp_n | tisra_comp_p |
|--------|--------------|--------------|
| offset sigma, 10 samples, tt | 2.25 mV | 1.89 mV |
| offset without mismatch, tt | +1.46 mV | +0.77 mV |
| power-down current, EN low, fast | 38 nA | 32 nA |

Each load copy draws 10.3 uA at tt (9.2 uA at slow, 11.2 uA at fast), set by the two copied tails. Its input capacitance at 1 MHz is 47 fF at 0.2 V, 87 fF at 0.4 V, 91 fF at 0.6 V and 122 fF at 0.8 V at tt. In power-down at fast it draws 57 nA, and tisra_bias draws 26 nA.

## 5 Open

The delay is about twice the architecture's 5 ns. The remaining delay is the first stage's group delay (about 4 ns at a gain of 5) and the output stage's (about 5 ns), and both scale with capacitance over gm at 2 uA a side.

The offset sigma misses 0.8 mV by a factor of 2.4 to 2.8. Short loads at a low first-stage gain let the load units and the output stage enter the input-referred offset. Longer devices bring the offset down but the delay back up, so the two can only be traded against each other within the 24 uA budget.

The power-down currents are above the 10 nA aimed for each block, and the load copy, which has no enable switch, draws the most.
