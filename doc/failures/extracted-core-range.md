# Lock range on the extracted core

## Failure

With the drawn core extracted, the cold lock at tt settled at A = 279 (DCO code 8.7) instead of about 450, fast at 622, and the slow run drove A to 11 with e at -5, on its bottom rail. The pole error at tt and fast came out +4.8 % and +5.5 % with OFFSET at 198/32.

## Cause

The drawn wiring adds about 110 fF to each capacitor plate and about 100 fF to each drive end, and the trip buffers and direction latch drawn for low power-down leakage switch later than the kit cells did. The DCO period grew by about 9 %, six codes of the array, so the loop asked for less resistance than the slow corner's lowest code gives. The replica carries the same wiring, so its pole follows the code, but the fixed part of the DCO period (comparator, control and bridge delays) grew as well, which moved the filter code that matches the pole by about three codes against the DCO code.

## Fix

The array units are 10 % shorter (six codes), which puts the DCO code of the slow corner near 6 and of tt near 16 at the cold preset. OFFSET, the distance between the DCO code and the filter code, is set again from a completed lock on the extracted core at tt. The fast corner's filter code then sits on its top rail of 31: the 32 codes of 1.8 % cover the corner spread of the DCO code (about 19 codes) and that offset (about 8 codes) with no room left at fast. This stands in the pending list.
