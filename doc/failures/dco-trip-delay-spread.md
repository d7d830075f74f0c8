# DCO trip delay set by the comparator's slow edge

## 1 Failure

The DCO's period holds a fixed part k td, with td the delay from P crossing a threshold to the reversal of the drive. Its spread over the corners moves the pole one for one, and on the first drawn core it put the pole 1.76 % high at slow against 0.41 % low at tt, while the budget books 0.5 % for it. The trip buffers, the direction latch and the bridge were thought to take about half of td.

## 2 Cause

The trip_delay bench runs the DCO free at code 16 and times every trip from P's threshold crossing to the comparator output at 0.3 V, to DIR at VDDA/2 and to the crossing of DP and DN. With the landed control it measured the figures below, in ns, as means over four to six trips of each direction with a 1 ns maximum step.

| corner | comparator, up / down | DIR, up / down | bridge, up / down | td, up / down | td |
|--------|-----------------------|----------------|-------------------|---------------|-------|
| tt     | 9.64 / 12.38          | 16.22 / 18.94  | 0.60 / 0.63       | 16.81 / 19.57 | 18.19 |
| slow   | 11.40 / 13.91         | 18.89 / 21.30  | 0.94 / 1.00       | 19.83 / 22.30 | 21.06 |
| fast   | 8.73 / 11.93          | 14.98 / 18.14  | 0.43 / 0.45       | 15.41 / 18.59 | 17.00 |

The bridge takes at most 1.1 ns, and DIR follows the comparator output's passage through VDDA/2 by 0.9 ns to 1.1 ns at tt, 2.4 ns to 2.5 ns at slow and under 0.2 ns at fast. The rest is the comparator's output edge, which rises at about 50 mV/ns at slow, 55 mV/ns at tt and 80 mV/ns at fast through mid-rail, so every 0.1 V of trip input threshold costs about 2 ns. The landed trip buffers switched at 0.56 V to 0.62 V at every corner, and td came out 2.9 ns longer at slow than at tt and 1.2 ns shorter at fast. A threshold cannot be moved far below 0.5 V at slow, because the NMOS threshold is highest at ss and -20 C, so td at slow cannot reach 7 ns from outside the comparator. A low threshold set by a weak PMOS (0.15u/2u) cut td by about 1.6 ns at tt, 0.6 ns at slow and 2.7 ns at fast (read with a 4 ns maximum step), which widened the spread over the corners.

## 3 Fix

Each trip input is an inverter with a weak 0.15u/0.5u NMOS and a 1u/0.13u PMOS, so its threshold sits near VDDA - |Vtp|, which falls with the supply and rises with the PMOS drive: about 0.54 V at slow, 0.66 V at tt and 0.80 V at fast. The long NMOS also has the lower threshold of the two lengths at slow. The second buffer stage and the NOR latch were replaced by a NAND latch with active-low inputs, strong input PMOS and weak feedback PMOS, so each half flips on a small dip of its input. The results with the trip_delay bench are the following.

| corner | comparator, up / down | DIR, up / down | bridge, up / down | td, up / down | td |
|--------|-----------------------|----------------|-------------------|---------------|-------|
| tt     | 9.35 / 12.10          | 16.87 / 19.37  | 0.60 / 0.66       | 17.46 / 20.03 | 18.74 |
| slow   | 11.01 / 13.58         | 18.26 / 20.53  | 0.95 / 1.07       | 19.21 / 21.60 | 20.41 |
| fast   | 8.53 / 11.68          | 17.10 / 19.98  | 0.43 / 0.46       | 17.53 / 20.44 | 18.99 |

td at slow is 0.65 ns shorter and 1.67 ns above tt instead of 2.87 ns, and the range over the three corners fell from 4.1 ns to 1.7 ns. td at tt is 0.55 ns longer. The dco_tau deck at tt, run with a 1 ns maximum step because it stops at a trip with its 4 ns step, gives a period of 1.8166 tau against 1.8151 tau before.

The cold lock at reltol 1e-4 without mismatch samples gave the figures below, with A in 1/32 code. A moved by -0.19 code at tt, +0.25 at slow and -0.63 at fast, as the change of k td predicts at 7.8 ns a code, so the DCO's codes over the corners draw 0.9 code closer together. The pole errors barely move, because a 0.3 code shift at slow is below the filter code's step and hysteresis, and fast still sits on the filter code's rail (the capacitor ratio of TISRA-LOCK architecture, section 4, is not yet in).

| corner | cycles, before / after | filter code | A, before / after | pole error %, before / after |
|--------|------------------------|-------------|-------------------|------------------------------|
| tt     | 16 / 16                | 24 / 24     | 504 / 498         | -0.41 / -0.40                |
| slow   | 18 / 16                | 13 / 13     | 163 / 171         | +1.76 / +1.78                |
| fast   | 16 / 15                | 31 / 31     | 846 / 826         | +6.22 / +6.16                |

Run side by side on the same machine, the tt lock took 1083 CPU s against 1189 s (27,558 accepted time points against 30,040), and the slow lock 1069 CPU s for 19.6 us against 1176 s for 20.6 us.

The long NMOS leaks 5.5 nA at the fast corner with VDDA across it (the minimum-length 0.55u device 1.0 nA), and without a guard the power-down current rose to 102.5 nA. A 0.5u/0.13u footer under each input, opened by EN, brought it to 91.9 nA at fast (96.7 nA before).
