# h3: drive regulator phase margin and settling

## 1 Failure

The gate of the pass device is compensated by a resistor and a cap_cmim in series to VDDA. With the decoupling raised to 200 pF, the first values (300 kOhm, 4 pF) left 47 degrees of phase margin at fast without load. Raising them to 450 kOhm and 8 pF gave 71 degrees, but VH then took about 10 us to settle within 1 mV after both bridges started, because of a slow pole-zero pair at the gate, and power-up was slew limited to about 3 us, because the 1 uA tail had to discharge the 8 pF.

## 2 Fix

The compensation is now 600 kOhm in series with 4 pF. The phase margin is 66 to 75 degrees without load and 52 to 56 degrees with 15 uA of load. VH settles within 1 mV 6 to 7 us after both bridges start, and 9 to 11 us after EN rises.

## 3 Still open

The settling is longer than the four reference periods of warm-up, so the first acquisition periods see VH up to about 20 mV low. Faster settling needs more tail current than the 10 uA budget allows.
