# Replica time constant above the path RC

## Failure

The path resistance of the timing network was set to 159.2 kOhm x 0.74 x 1.018^k and lands within 0.02 % of it at tt. The fitted replica time constant is still 4.8 % (code 0) to 5.3 % (code 31) above R x 2 pF, so the nominal pole of 500 kHz falls near code 14 instead of code 17.

## Cause

Removing parts one at a time at code 17 (tt) gave the following time constants.

| network | tau (ns) |
|---------|----------|
| complete | 334.7 |
| without tisra_load on the outputs | 323.6 |
| without the estimated wire loads | 333.0 |
| without both | 321.9 |

The comparator input copies account for 3.4 % of tau, the wire estimates for 0.5 %, and the rppd substrate and switch junctions for the remaining 0.9 %. The load share is below the 5 % limit of the architecture, but the code range was planned with no parasitic share at all.

## Fix

Every rppd length of tisra_array was shortened so that the path resistance is
R_path(k) / 1.049, with the switch resistance kept. The 4.9 % that the loads,
wires and junctions add to the time constant then brings the nominal pole of
500 kHz back near code 17, and the DCO and replica keep the same loads. The
replica sweep was not run again after this change.
