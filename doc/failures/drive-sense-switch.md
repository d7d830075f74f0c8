# Drive regulator: sense switch too weak

## 1 Failure

The switch in series with the sense device was first a single PMOS with its gate on EN_B, then a single NMOS with its gate on EN. With the NMOS and a pass device four units wide, VH settled at 1.053 V at tt instead of 1.00 V.

## 2 Cause

The switch joins X, which lies between 0.43 V (slow) and 0.85 V (fast), to the sense device's drain, which can rise close to VH. A PMOS with its gate at VSS has little gate drive at the low end, and an NMOS with its gate at VDDA has almost none at the high end. The NMOS carried the 2 uA sink current with 0.34 V across it, and the fast loop lost its range.

## 3 Fix

The switch is a transmission gate of two 1 um devices.
