# Drive regulator: ripple at the trips with 20 pF

## 1 Failure

With the decoupling cut from 200 pF to 20 pF, VH at the ends of the DCO half periods lies 2.1 mV (tt), 2.7 mV (slow) and 3.4 mV (fast) above its mean in the drive_settle bench, against about 1 mV. The ripple is 15 to 18 mV peak to peak.

## 2 Cause

Each reversal of the DCO bridge charges the far array end and its taps, wires and switch junctions from VSS to VH within a few nanoseconds. On 200 pF this was a step of 1.7 mV, so about 0.34 pC per reversal. On 20 pF the step is about 17 mV, and the regulator must restore it long before the next trip: the mean lies below the level at the trip by roughly the charge divided by the regulator's transconductance and the half period. Holding that within 1 mV needs about 1.4 mS at VH up to several MHz, besides what the sawtooth of the array current needs.

## 3 Fix

The regulator is a flipped voltage follower with a small PMOS pass device, gain-limited at its gate, under a slow error amplifier that sets the level. The loop crosses over at 5 to 7 MHz with 52 to 64 degrees of margin, and the output impedance at 3.77 MHz is 0.95 to 1.27 kOhm against 2.1 kOhm for the capacitor alone. VH now settles within 1 mV at the trips 1.6 to 1.9 us after EN.

## 4 Still open

The trip ripple is 2 to 3.5 times the target. The pass device cannot be made wider (see the note on the fast loop at the fast corner) and the sink current is at the budget. Sharing charge between DP and DN before each reversal in the bridge would remove most of the step at its source. The settled level also lies 1.2 mV (slow) to 7.5 mV (fast) above 1.000 V in drive_settle, from the error amplifier's systematic offset (at fast its output and its mirror differ by 0.16 V, and its gain is near 50).
