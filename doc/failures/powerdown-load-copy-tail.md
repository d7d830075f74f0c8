# Load copy tail in power-down

## 1 Failure

Each of the three load copies drew 29.0 nA at the fast corner in power-down, 87 nA in all. VREFP stays at 0.78 V in power-down, so the NMOS input pair conducts, and the whole current flows through the two 2u/2u NMOS tail units with BIAS_N clamped to VSS.

## 2 Cause

BIAS_N sits only 0.29 V above VSS at tt, 0.35 V at slow and 0.22 V at fast, because the 1 uA units run in weak inversion. A device or a stack of devices gated by BIAS_N alone therefore keeps the on to off ratio of about exp(BIAS_N/nVt), whatever its geometry, and cannot cut the leakage without cutting the tail current by the same factor. A short foot device in series with the tail, gated by BIAS_N, gave the results below at the fast corner.

| foot device | copy current | leakage in power-down |
|-------------|--------------|-----------------------|
| none | 5.66 uA | 29.0 nA |
| 1 um | 3.07 uA | 1.5 nA |
| 16 um | 4.51 uA | 11.8 nA |

## 3 Fix

The copy now derives its own enable from the bias. A 0.5u/4u PMOS on BIAS_P pulls the node ENABLE up against a 0.15u/12u NMOS on BIAS_N, which sinks a third as much, so ENABLE sits within 35 mV of VDDA while the bias runs and at VSS in power-down. ENABLE gates two 4u/0.13u NMOS in series above the tail units. Above the tail their drop changes the tail current only through its drain voltage, which still lowered it by 0.8 % at slow. The comparators' short enable switch also raised their own tail current by up to 2.5 %. The copy's units are therefore 2.06 um wide, so that every load_match figure is equal to or better than before at tt and slow. At fast the figures at 0.2 V, 0.5 V, 0.6 V and 0.7 V are 0.0003, 0.0002, 0.006 and 0.026 points lower, the others better. The copy draws 5.32 uA at tt (5.20 uA before) and 2.8 nA at the fast corner in power-down.
