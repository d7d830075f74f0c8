# Lock range on the extracted core

## Failure

With the drawn core extracted, the cold lock at tt settled at A = 279 (DCO code 8.7) instead of about 450, fast at 622, and the slow run drove A to 11 with e at -5, on its bottom rail. The pole error at tt and fast came out +4.8 % and +5.5 % with OFFSET at 198/32.

## Cause

The drawn wiring adds about 110 fF to each capacitor plate and about 100 fF to each drive end, and the trip buffers and direction latch drawn for low power-down leakage switch later than the kit cells did. The DCO period grew by about 9 %, six codes of the array, so the loop asked for less resistance than the slow corner's lowest code gives. The replica carries the same wiring, so its pole follows the code, but the fixed part of the DCO period (comparator, control and bridge delays) grew as well, which moved the filter code that matches the pole by about three codes against the DCO code.

## Fix

The array units are 10 % shorter (six codes), which puts the DCO code of the slow corner near 6 and of tt near 16 at the cold preset. OFFSET, the distance between the DCO code and the filter code, is set again from a completed lock on the extracted core at tt. The fast corner's filter code then sits on its top rail of 31: the 32 codes of 1.8 % cover the corner spread of the DCO code (about 19 codes) and that offset (about 8 codes) with no room left at fast. This stands in the pending list.

## Second fix: capacitor ratio

The replica's capacitor pair is now larger than the DCO's by the fixed part of the DCO's period, 2 x 1.150 pF against 2 x 1.000 pF, drawn as a cross-quad whose plates are centred in equal cells, so that the filter code falls onto the DCO's code and OFFSET shrinks to the remainder. With OFFSET at 16/32, single lock runs on the extracted core (`signoff sim signoff/tisra_lock.toml lock --corner C --samples 0`) gave:

| corner | A | DCO code | filter code | pole error |
|--------|---|----------|-------------|------------|
| tt | 504 | 15.75 | 16 | +0.74 % |
| slow | 163 | 5.09 | 5 | +2.73 % |
| fast | 846 | 26.44 | 27 | +0.14 % |

The filter code that would put the pole exactly at 500 kHz lies 0.68 codes above the DCO code at tt, 0.64 at fast and 1.43 at slow. That spread is the spread of the trip delay over the corners, which the capacitor ratio does not remove.
