# Drive regulator: slow tail with a 2 MOhm divider

## 1 Failure

With the divider raised from 1 MOhm to 2 MOhm (narrower units) to save 0.5 uA, VH needed 3.4 us (tt) to 4.1 us (slow) after EN to settle within 1 mV at the trips, against 1.6 to 1.9 us with 1 MOhm.

## 2 Cause

The speed-up capacitor across the top string was sized for the 1 MOhm string. With twice the resistance it no longer balances the bottom string against the amplifier input, which leaves a slow pole and zero pair in the outer loop. The capacitor was not retuned.

## 3 Fix

The divider stays at 1 MOhm (units of 1 um by 77 um). The regulator and divider then draw 4.5 uA at tt instead of 4.0 uA.
