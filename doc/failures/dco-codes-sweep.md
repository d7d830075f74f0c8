# DCO code sweep: drifting start and integration error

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

## Fix

Code 0 runs for 3 us after EN before the sweep starts (12 us with the first drive regulator, which took 9 us to 11 us to settle). The even codes are then swept up and the odd codes down, so that no step exceeds two codes, and code 0 returns from code 1 for a closing window. The measurement takes VH as a mean over one whole DCO period, once just before the sweep and once at the end of the closing window, and fails if the two differ by more than 1 mV. Each window lasts three slow-corner periods of its code plus margin (1.9 us at code 0, growing by 1.8 % a code), the measurement uses only whole periods that start at least 10 ns after the code change and requires two of them, and each code's period is their mean. The bench integrates with the trapezoidal method.

## Still open

At the 4 ns step the bench still stops with "Timestep too small" at vrefp, at a drive reversal after a falling trip, at times that move with every change of options or circuit (between 9 us and 60 us at tt and slow). Gear at a 1 ns step stopped as well. A larger itl4 or trtol, gmin, rshunt, xmu 0.4 and reltol 1e-4 did not remove the stop, nor did separate reference sources for the load copy or the drive regulator. The fast corner runs through: the smallest step is 3.15 ns (code 1 to 2), VH is 0.27 mV from its settled level when the sweep starts, and with taps 5 and 6 swapped the step from code 5 to 6 reads -6.0 ns. The run takes 290 CPU seconds, above the 3 minutes planned, because the 4 ns step sets about 270 time points per microsecond over 95 us.
