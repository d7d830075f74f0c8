# Comparators: offset against delay and input capacitance

## 1 Failure

The committed two-stage comparators (16u/1u input pairs, 1u/1u mirror loads, a diode on X) trip within 10 ns to 11.5 ns on the DCO ramps, but their offset sigma is far above the 0.8 mV of the architecture's budget (TISRA-LOCK architecture, section 6). Their figures from the comp_delay and comp_offset testbenches, with the reference taken directly, are given below.

| figure | tt | slow | fast |
|--------|----|------|------|
| td_n (ns) | 9.92 | 10.53 | 10.52 |
| td_p (ns) | 11.07 | 11.46 | 11.05 |
| idd, both comparators and bias (uA) | 15.39 | 12.45 | 18.73 |
| idd of one load copy (uA) | 10.28 | 9.11 | 11.27 |
| reference kick at the trip, VREFP (mV) | +0.19 | +0.19 | +0.20 |
| reference kick at the trip, VREFN (mV) | -1.16 | -1.09 | -1.22 |

Over the ten fixed mismatch samples at tt the offset sigma is 2.68 mV for tisra_comp_n and 2.57 mV for tisra_comp_p. The input capacitance on P rises from 47 fF at 0.2 V to 100 fF at 0.5 V, 121 fF at 0.8 V and 219 fF at 1.0 V at tt, and the load copy follows it within 3 % at tt (within 6 % at fast, worst at 0.9 V).

## 2 Cause

The kit gives a threshold mismatch of 3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos, so an NMOS pair needs about 80 um2 a device for 0.6 mV. Two effects of that area set the delay.

- In weak inversion the lag of an input pair on a ramp grows with its gate area over its current, not with its length alone. With a minimal second stage, the group delay at 1 MHz from IN to the first-stage output was 4.6 ns for a 20u/4u pair, 4.9 ns for 40u/2u and 7.3 ns for 80u/1u, each at 2.5 uA a side into 120 kOhm.
- The reference side carries the same area, and the tail follows IN for tens of ns before the trip, so the kick into the 20 kOhm reference source grows with the pair. It reached 3 mV to 4 mV with 32 um2 to 80 um2 pairs on a direct reference.

The loads and the second stage must also reach the offset, and every device that does so adds capacitance to a node that the input pair drives.

## 3 First attempt, not adopted

The input pair of tisra_comp_n was 40u/2u, with 2u/2u mirror load units and no diode on X, a 1u/0.5u output pair and six 1 uA tail units. Each comparator took its reference through 50 kOhm and 2 pF. The figures below are from the comp_delay and comp_offset testbenches.

| figure | tt | slow | fast |
|--------|----|------|------|
| td_n (ns) | 22.7 | 25.1 | 23.2 |
| offset sigma of tisra_comp_n, 10 samples (mV) | 0.75 | | |

Sized for offset alone, tisra_comp_p reached 0.9 mV over 20 samples with a 48u/1u pair and 2u/4u loads, at a delay near 60 ns. The reference filter did not stop the kick: the reference at the device moved by 2 mV to 5 mV at the trip. The input capacitance on P was 145 fF to 200 fF below 0.7 V and 920 fF at 1.0 V, where the 40u/2u device leaves saturation. The design was not adopted, because it was two to five times slower than the committed one.

## 4 Second attempt, not adopted

The mirror loads of the first stage were replaced by rppd resistors (100 kOhm to 150 kOhm at w = 0.5 um), which add no threshold mismatch. Three further findings ruled out a plain two-stage circuit.

- A 120 kOhm rppd alone adds 11 fF and 1.3 ns to its node.
- A mirror-loaded second pair puts its Cgd, multiplied by its own gain, on the resistor node. With an 8u/1u second pair the time constant of the first stage at the balance rose from 4.1 ns to 16 ns, and with a 1u/8u pair (its gate area in strong inversion) to 10 ns.
- Behind resistor loads to VDDA, the output of an NMOS second pair cannot fall below the tail of that pair (about 0.7 V at tt), because the steered first-stage node rests at VDDA.

The version built therefore had three stages: the resistor-loaded input pair, a second pair whose mirror load on the output side is three mirror units and one diode unit (gain about 4, bounded on the side where the output rests), and a common-source stage whose current source equals the output device's current at the balance. A 0.25 uA bleed on each second-stage node kept the diode side from switching off between trips. The results from the same testbenches in a plain ngspice run, over 20 mismatch seeds of its own at tt, are given below for the two sizings tried.

| figure | short loads (20u/4u NMOS, 8u/4u PMOS pair, 1u/1u units) | large loads (20u/4u NMOS, 32u/1u PMOS pair, 2u/2u units) |
|--------|------|------|
| td_n at tt, slow, fast (ns) | 16.1, 18.3, 17.0 | 35.1, 38.3, 36.1 |
| td_p at tt, slow, fast (ns) | 22.0, 21.1, 22.6 | 30.4, 29.4, 33.1 |
| idd at tt, slow, fast (uA) | 27.0, 23.0, 29.6 | 27.2, 24.0, 29.8 |
| offset sigma n, p (mV) | 0.94, 1.82 | 0.85, 0.55 |
| offset without mismatch n, p (mV) | -2.35, -1.40 | -2.02, -0.78 |
| reference kick at tt, VREFP, VREFN (mV) | +2.9, -3.1 | +4.3, -3.6 |

Neither sizing beat the committed comparators on delay, and both exceed the 24 uA budget, so the committed netlists were kept. The delay of the first stage alone, about 9 ns to 10 ns at 3 uA a side including the kick, already exceeds the 5 ns budget.

## 5 Open

At the kit's mismatch an input pair with 0.8 mV of offset lags its ramp by several ns at 2 uA to 3 uA a side, and the reference kick adds 2 ns to 4 ns more. Meeting both figures within 24 uA needs a larger share of the current in the input pair than either attempt gave it, or a delay budget that accepts a longer td.
