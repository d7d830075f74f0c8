# Drive regulator: power-down current through the sense device

## 1 Failure

In the first cut of the flipped-follower regulator, drive_loop drew 82 uA from VDDA at tt with EN low, and VH sat at 61 mV instead of VSS.

## 2 Cause

In power-down X is pulled to VDDA to turn the pass device off, and VG is clamped to VSS. The PMOS sense device then conducts backwards from X into VH, against the clamp of VH to VSS.

## 3 Fix

A switch in series with the sense device opens while EN is low. The power-down current is now 1.1 nA at tt and 31 nA at fast, with VH at VSS.
