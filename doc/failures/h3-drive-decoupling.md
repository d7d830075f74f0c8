# h3: drive regulator decoupling too small

## 1 Failure

The first cut of tisra_drive had 100 pF of cap_cmim on VH. With both H-bridges switching in phase at 2 MHz (bridge paths of 160 kOhm into 2 pF), VH dipped after every reversal and recovered by the next one. At tt the ripple was 3.4 mV peak to peak, and VH at the threshold crossings sat 2.0 mV above its mean, against about 1 mV allowed.

## 2 Cause

The regulator loop crosses over below 1.3 MHz, so it cannot follow the 4 MHz reversals. The decoupling capacitor alone carries the charge that the bridges draw above their mean after each reversal, about 0.2 pC for two bridges.

## 3 Fix

The decoupling was raised to 200 pF (eight cap_cmim of 129 um square). VH at the crossings is now 0.67 to 1.34 mV above its mean over the three corners. The compensation was retuned for the larger capacitor (see h3-drive-settling.md).
