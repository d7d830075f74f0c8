# LOCKED with the filter code held on its rail

## Failure

In every fast-corner lock run on the first drawn core, A settled at 852 (DCO code 26.6), so A + OFFSET asked for a filter code near 35. The filter code sat on its rail of 31 with the replica pole 5.9 % to 6.2 % high, and LOCKED still rose at period 31. The chip's filters would have been told that they were calibrated.

## Cause

The lock flag checked that A was off its own rails, but not that A + OFFSET was inside the filter code's 32 codes. Saturation of the filter code looks like a steady code to the 1 LSB test.

## Fix

The loop filter flags A + OFFSET outside -0.5 to 31.5 codes, and a period with the flag set restarts the lock window. The bench monitor also ends a run whose DCO code or filter code stays on a rail for 16 periods after acquisition, so such a run costs 16 periods instead of 144. tests/test_logic_cases.py runs the logic in Icarus around a stand-in DCO that locks at code 26.6: with the old OFFSET of 264/32 LOCKED stays low over 90 periods and the filter code stays at 31, and with the product's OFFSET the same DCO locks.
