# Drive regulator: error amplifier input pair in triode

## 1 Failure

With an input pair of 12 um by 8 um and a 4 um sense device, VH settled 26 mV high at tt with a DC loop gain of 32 dB.

## 2 Cause

VG, the amplifier output, sits one VSG of the sense device below VH, about 0.58 V at tt. The wide input pair ran in weak inversion with its common source at 0.54 V, so the output device of the pair had 40 mV across it.

## 3 Fix

The input pair is 4 um by 20 um, which lowers the common source to 0.40 to 0.48 V over the corners, and the sense device is 12 um wide, which lowers its VSG and raises VG to 0.56 to 0.73 V. In drive_loop VH now lies within 4.2 mV of its ideal level at every corner. The remaining error is the amplifier's systematic offset (see the note on ripple at the trips).
