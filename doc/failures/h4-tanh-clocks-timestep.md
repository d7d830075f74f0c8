# Smooth clocks stop the transistor-level logic

## Cause

The locked-current bench first used the smooth clocks of the other benches, tanh(352 sin) for REF_CLK and tanh(11 sin) for SAMPLE_CLK through 50 Ohm. With the synthesised logic on the kit's transistor cells (652 cells, 6196 MOS) ngspice stopped with "Timestep too small" at the first SAMPLE_CLK edges, at 41 ns to 56 ns in a deck of the logic alone (with and without cshunt=1e-16) and at 414 ns in the whole bench. A smooth source sets no breakpoint, so the solver meets each 0.2 ns edge with the long step taken while the clock was flat, and about 80 flip-flops switch on that one step.

The same logic deck with PULSE clocks of 0.5 ns edges, at the same phases, ran through its 300 ns with 439 time points in 186 s. The tanh clocks also pass with a maximum step of 0.5 ns, but took 234 s of CPU for 150 ns, about 2.5 times the cost of the pulses.

## Fix

The locked-current bench drives REF_CLK and SAMPLE_CLK from PULSE sources with 0.5 ns edges through 50 Ohm, centred on the tanh clocks' crossings (REF_CLK rises at 100 ns plus whole periods, SAMPLE_CLK 3.9 ns after it, 32 times as fast). The benches whose logic runs in d_cosim keep the smooth clocks.
