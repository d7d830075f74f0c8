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

At the failure the second stage of tisra_comp_n regenerates: its node LEFT2
falls by 0.27 V within a single 9 ns step that the solver took at the 10 ns
maximum, because the comparator's trip is an autonomous event that no source
announces. The cross-coupled loads of its first two stages make that edge far
faster than the step the solver arrives with, and Newton then fails at every
smaller step. The many rejected points of the lock bench are likely the same
effect at every trip and clock edge.

With a maximum step of 0.5 ns the dco_codes deck at tt ran 20 us without a
failure, in 387 CPU seconds. With 1 ns it failed after 6.3 us, and with 2 ns
after 46 us. The whole deck at 0.5 ns would take about 27 CPU minutes a
corner, too long for CI as it stands.

## Fix

The comparators became two-stage circuits without cross-coupled loads, the SAMPLE_CLK pin lost its kit buffer, and the maximum step became 4 ns. That was not enough on its own. The remaining stops came from the direction latch on the switched rail (see the note "DCO control on the switched rail") and from slow comparator edges into the latch (see the note "DCO latch fed by a slow comparator edge"). With both mended, the lock bench at tt ran to the end in 447 CPU seconds. At the slow corner the DCO and lock transients still stop with "Timestep too small" after 12 us to 29 us, and that case is open.
