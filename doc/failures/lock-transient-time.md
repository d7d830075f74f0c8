# Whole-loop lock transient too slow and numerically fragile

## What was seen

The lock bench at tt (`signoff sim signoff/tisra_lock.toml lock --corner tt`)
reached its 40-minute limit without ending. A 3 us cut of the same deck took
409 s of CPU (324 s with KLU): 10490 time points, a third of them rejected, and
six Newton iterations a point, so about 2300 accepted points per microsecond.
The logic co-simulation alone, with the same smooth clock sources, takes 160
points per microsecond, and the DCO alone about 143.

The dco_codes bench at tt stops with "Timestep too small" after 1.3 to 67 us,
depending on the options. Every variant tried failed: reltol 1e-3 and 1e-4,
Gear and trapezoidal integration, cshunt of 0.1 and 1 fF, rshunt, gmin, itl4,
trtol, pivrel, KLU, a 2 ns maximum step, ideal resistors in place of rppd, and
ideal stand-ins for the drive regulator, the header and either comparator. The
node that ngspice names (vrefp, once ibias) is not the cause, because it
stays named when every device on it is replaced.

## Cause

Not found yet. At the failure the NMOS-input comparator is tripping and its
output node alternates in sign from one time point to the next, which points to
a stiff node at the comparator output or in the direction latch that follows
it. The many rejected points of the lock bench are likely the same effect.

## Fix

Open. The next steps are a block bench of the comparator driving the direction
latch and the bridge, and a first stage without the cross-coupled loads.
