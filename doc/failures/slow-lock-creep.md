# Slow cold lock creeping to its lock point

## Failure

At slow the cold lock had not raised LOCKED after 77 reference periods (38.6 us), and its run then stopped with "Timestep too small". The code reached 9 by period 37, but A kept falling by 1/32 LSB a period with e at -1 for over 40 periods. The fast corner needed 27 cycles and tt 17.

## Cause

At slow the DCO starts 25 % to 30 % slow at code 16, about 12.5 codes from its lock point. With e of -10 to -15 counts, A + Kp e drove the DCO code past its bottom rail, so the anti-windup held A in every other period of the 8-period acquisition gear. Acquisition ended with A about 1.3 LSB above its lock value and the phase one count late. Kp then held the frequency near the reference while the tracking integrator (Ki = 1/32) removed the offset, a time constant of Kp/Ki = 32 periods.

A model of the DCO (period T16 x 1.0179^(code - 16)) run with the logic in Icarus gave the same picture: LOCKED at period 68 for T16 = 624 ns, and 127 for 650 ns.

## Fix

A cold start now measures the last two DCO periods of warm-up at code 16 in sampling cycles and presets A by ln(64/sum)/ln(1.0179) codes, to second order, before the first release. The loop then acquires from within about one code at every corner. In the model LOCKED rose at period 24 to 34 for T16 from 400 ns to 650 ns (29 at 517 ns, the tt value), against 32 to 127 before.
