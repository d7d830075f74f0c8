# Cold-start preset turning back at slow counts

## Failure

The preset 512 + 28.25 d + d^2/4 in 1/32 code (d = 64 less the sum of the last two warm-up periods in sampling cycles) is a parabola with its minimum at d = -56. Read as written, a DCO slower than about half its nominal frequency at code 16 would be preset towards the top rail instead of the bottom one, and the loop would start on the wrong side of its range.

## Cause

The second-order fit holds for sums of 44 to 84 and was applied to every sum that the 8-bit sum can hold. The product d * d was also left to the tools to size, and Icarus gave a monotonic result where the same expression, sized to d, would not have.

## Fix

d is clipped to -32 to 31 before the fit, where the preset is already beyond both rails and the parabola still rises, and every term is 14 bits wide. tests/test_logic_cases.py checks the preset at every sum from 0 to 255 for a fall with the count, 512 at 64, and the rails at both ends, and runs the whole logic around a stand-in DCO whose warm-up count is 200, which must preset A to 0.
