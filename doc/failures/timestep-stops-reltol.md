# Time-step stops at the slow corner and in the code sweep

## Failure

After the cold-start preset, every slow lock run stopped with "Timestep too small" (cause unrecorded) between 2 us and 11 us, and one tt run at 16.1 us. The code sweep (dco_codes) stopped at tt after 3.1 us once the replica had joined the DCO in the core. Each stop was deterministic for its deck and moved when any option moved.

## Cause

The last accepted points before the stops fell inside fast digital events: a comparator output crossing the threshold of its trip buffer at slow, and a bridge reversal in the sweep. In the sweep the stacked internal nodes of the bridge's kit cells, which only off devices touch between reversals, drifted to 2.5 V to 3.5 V at reltol 1e-3, far beyond anything a real node of those cells can reach, and the solver then failed at every time step from the next reversal on. Options that were tried and did not remove the stops: itl4 = 100, trtol = 1, chgtol = 1e-13, gmin = 1e-10, rshunt of 1e9 and 1e10, vntol and abstol relaxed, a 2 ns maximum step, reltol 2e-3 and 3e-4, reltol 1e-4 with trtol 70 (not run to the end), and an ideal VREFP source. chgtol = 1e-12 ran fast but let the DCO miss a whole period at slow.

## Fix

The sign-off configuration runs at reltol 1e-4: the lock at slow, tt and fast then ran to the end (slow, 18 cycles), at 1.55 times the CPU time of reltol 1e-3. Backward Euler also ran through, at 2.4 times, and moved the lock code by one. The code sweep still stopped at 1e-4 with either method, and ran to the end at tt only with 1 fF from every node to ground (cshunt), which its deck sets for itself.
