# Filter code toggling after lock

## Failure

A lock run at tt with OFFSET 146 and plain rounding gave no pole figure, because the measurement found the filter code moving from 18 to 17 while the replica settled after LOCKED.

## Cause

The PFD counts at 64 MHz, so a phase error within about -11.7 ns to +3.9 ns reads as zero. Inside that dead zone the loop is a slow limit cycle, and A wanders by up to 20/32 LSB over 40 periods (in one tt run from 12.38 to 13.00 LSB and back). Whenever A + OFFSET sat near a rounding edge, the filter code toggled, so the filters would have jumped by 1.8 % while the loop was locked.

## Fix

The filter code now moves only when A + OFFSET leaves the present code by more than 20/32 LSB, and then to round(A + OFFSET). The quantisation error of the filter code is at most 0.625 LSB (1.1 % of pole). The next tt run held code 18 from LOCKED to the end and gave -1.41 %.
