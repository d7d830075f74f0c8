# DCO code sweep: drifting start, integration error and window length

## Cause

The first dco_codes bench switched code 0 on together with EN. The design review (section 3, L4) found VH still 23 mV low at 2.6 us and 7 mV low at 5.2 us, which stretched code 0 by about 4 % and made the step from code 0 to code 1 read about -4 ns, a false failure of dco_monotonic.

Two simpler cures failed in the first runs with the two-stage comparators at tt. A closing window of code 0 straight after code 31 cannot serve as the settled reference: the load step from code 31 back to code 0 left VH at 999.0 mV, and 1.9 us later it had only reached 1000.3 mV, against 1001.6 mV just before the sweep. A window of fixed length cannot hold the three periods that each code needs at the slow corner either, where the periods run from 611 ns (code 0) to about 1010 ns (code 31), well above the 400 to 650 ns first assumed.

At the 4 ns maximum step the default Gear integration also misplaces the trips. The comparator's trip and the whole reversal fall within one time step, so each DCO_CLK edge lands up to a step late or early. Held at code 20 at the slow corner, the period came out as follows.

| integration, maximum step | mean period | scatter (one sigma) |
|---------------------------|-------------|---------------------|
| trapezoidal, 1 ns (reference) | 684.0 ns | 1.0 ns |
| trapezoidal, 4 ns | 681.5 ns | 2.1 ns |
| Gear, 4 ns | 677.1 ns | 3.5 ns |

At tt and code 23 Gear at 4 ns gave 699.7 ns and 2.2 ns (with rshunt, without which it stopped after 6.2 us) against 704.6 ns at a 1 ns step. A code step is 7 to 10 ns, so the scatter of single periods under Gear could itself produce a negative step.

Fixed windows sized for the slowest corner then made the sweep 85 us long at every corner, about 80 CPU minutes a run at reltol 1e-4. A counter stepped by DCO_CLK itself avoids the margin, but it changes the code 1 ns to 5 ns after the edge that it counts, inside the next ramp, so the period that begins at that edge mixes two codes.

## Fix

Code 0 runs for 3 us after EN before the sweep starts. A counter in the bench (tb/dco_sweep.sv, co-simulated in Icarus) then takes DCO_CLK behind the logic's input cell and counts both of its edges. Every fifth edge it selects the next code, so the code changes alternately at a falling and at a rising edge, 2.5 periods apart. The even codes are swept up and the odd codes down, so that no step exceeds two codes, and code 0 returns from code 1 for a closing window. The counter logs each change with the edge it followed, and the run ends when the counter finishes.

The measurement reads every code's period from the two whole periods between like edges that follow its change (rising to rising after a change at a falling edge, falling to falling after one at a rising edge). It fails unless each change follows an edge of the logged kind within 20 ns and each window holds exactly three like and two other edges, so a lost or false DCO_CLK edge cannot pass as a period. It takes VH as a mean over one whole period, once just before the sweep and once at the end of the closing window, and fails if the two differ by more than 1 mV. The bench integrates with the trapezoidal method.

The sweep ran through at tt and fast on the extracted core in the models configuration. The figures are given in the table below (CPU time from the run's rusage, sweep length from the first change to the counter's finish, after the 3 us of settling).

| corner | sweep | CPU | periods, code 0 to 31 | smallest step | closing window against code 0 | VH at the start |
|--------|-------|-----|-----------------------|---------------|-------------------------------|-----------------|
| tt | 41.5 us | 1538 s | 386.1 to 655.7 ns | 6.31 ns (code 0 to 1) | +0.02 ns | +0.16 mV |
| fast | 34.5 us | 1534 s | 322.1 to 544.1 ns | 5.16 ns (code 0 to 1) | +0.01 ns | +0.16 mV |

The counter's changes followed their edges by 1.08 ns at tt. With the select lines of codes 5 and 6 swapped at the core's pins, the code 6 window read 418.998 ns, the period of tap 5 (418.983 ns in the run above), and the codes before it agreed with that run within 0.02 ns, but the run stopped at 14.3 us before it reached code 5.

## Still open

In the drawn core's configuration (signoff/tisra_matched.toml), which includes the blocks outside the core without their estimated wire loads, the bench stopped at tt at 1.65 us. The same deck with Gear integration in place of the trapezoidal method ran through (41.5 us, 2107 CPU s, smallest step 6.32 ns at code 0 to 1, VH +0.16 mV), and its periods lay 0.12 ns to 0.15 ns below those of the tt run above at every code.

The bench also stops with "Timestep too small" (node vrefp) at the slow corner: at 1.07 us with the trapezoidal method, before the sweep begins, and at 29.1 us with Gear integration (reltol 1e-4 and the 1 fF shunts in both), in the window of code 31. Up to that stop the Gear run read the even codes from 462.1 ns (code 0) to 769.1 ns (code 30), rising at every code. At slow the whole sweep needs about 53 us. The cause of the stops is not yet found (design review M7).
