# Co-simulation outputs that cut the time step back

## Failure

Lock runs at tt printed "Error: time reversal (...) in Icarus Shim VPI!" four to six times, each about 37 ns after a reference edge, where the logic updates the DCO code. Since signoff reads every "Error:" line of a run's log as a failed run, a tt lock that had locked and measured its pole (cycles 16, pole +1.31 %) gave no figure. Long runs also stopped with "Timestep too small" and no node named, several of them a few ns after a reference edge.

## Cause

d_cosim posts an output change of the logic directly only if the analog time point lies within its output delay of the moment Icarus produced the change. Its default delay is 1 ns, while the maximum step is 4 ns, so most code updates arrived more than 1 ns late. d_cosim then set a breakpoint just after the change and cut the analog step back to it, behind the time that Icarus had already reached. When that breakpoint could not be set, it stepped forward by a thousandth of the step at a time until one could, which can drive the step towards zero.

## Fix

The d_cosim model in the co-simulation bench has an output delay of 5 ns, longer than the maximum step, so every output change is posted directly, 5 ns after Icarus produced it. The code update moves from about 37 ns to about 42 ns after the reference edge, and DCO_EN rises about 6 ns after the reference edge instead of 1 ns. Lock runs at tt, slow and fast then printed no time reversal.
