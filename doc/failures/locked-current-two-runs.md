# Locked-current bench split into two runs

## Cause

The first locked-current bench simulated the whole IP together with the synthesised logic on the kit's transistor cells (779 kit cells with 7136 MOS from the current RTL), and ran at about 1300 CPU s per simulated microsecond. The logic alone sets the cost. Each Newton iteration loads every PSP device, about 40 ms for the logic at tt, and the SAMPLE_CLK edges need about 10 iterations per nanosecond. A bench that carries the transistor logic through the restore, the 8 or 9 periods up to the loop's release and then 16 tracked periods would need several CPU hours.

## Fix

The bench runs twice. The IP runs with its co-simulated logic from a restored accumulator until it has tracked for 16 reference periods, and gives the VDDA and IBIAS current. The synthesised logic then runs alone on transistors for the latest 2 of those periods in which |e| stayed at most 2, with REF_CLK and SAMPLE_CLK from pulse sources at the first run's phases and DCO_CLK replayed from the first run, and gives the VDDD current. The kit cells that the IP itself places on VDDD are counted from the first run.

The logic cannot reach its tracking state in the second run, because the loop is released only 8 or 9 reference edges after PD falls. The gate netlist is therefore replayed in Icarus on every event that the co-simulated logic saw in the first run. The replay must drive the same outputs as the co-simulated logic at every settled sampling instant (364 instants from PD to the start in the run at tt), and its flip-flop states at the start are set as initial conditions on the slave latches of the transistor flip-flops. The start lies in a low half of SAMPLE_CLK with REF_CLK and DCO_CLK low, so every master latch and both clock gates are transparent and follow from the operating point. The bench then checks that every slave latch and every output of the transistor logic starts at its replayed level.

The second run needed the settings below to stay within its CPU budget.

| setting | reason |
|---------|--------|
| KLU | halves the CPU time, with the same VDDD current to 7 digits |
| DCO_CLK thinned to the corners of its edges | every PWL point is a breakpoint, and a point every 4 ns tripled the time points |
| .ic on one node of each slave latch only | each .ic slows every iteration of the operating point, 56 s with both latch nodes against 42 s with one |

A nodeset in place of the initial conditions costs less, but 26 of the 90 flip-flops left the operating point in the wrong state.

The second run also stops now and then with 'timestep too small', at one of the first SAMPLE_CLK edges after a DCO_CLK edge, and names REF_CLK, RST_N, SAMPLE_CLK, an inner net or an output. Of 25 runs of a 2-period logic window, 10 ran through. Runs stopped with each of these settings: reltol 1e-4, a 1.5 ns, 2 ns, 3 ns or 4 ns maximum step, chgtol from 1e-14 to 1e-12, Sparse, backward Euler, rshunt, cshunt, ideal sources on the static pins instead of 1 kOhm, and 50 Ohm in series with DCO_CLK. The time points decide where a run stops: one window that stopped at 551 ns with a 2 ns step ran through with 1.5 ns, and the window of the current logic stopped at 567 ns with 1.5 ns and at 68 ns with 2 ns, and ran through with 1 ns. The bench therefore runs the logic with chgtol 1e-12 and a 1 ns maximum step, repeats a stopped run with 1.5 ns, then 2 ns, and prints the number of attempts. The cause is still to be found, and until it is, a stopped run can double the bench's CPU time. At tt the two runs took 273 s and 520 s of CPU, 13 minutes against the plan's 10.

The looser chgtol does not move the figure. Over the same 2 periods the logic drew 64.19 uA with chgtol 1e-12 and a 2 ns step, 64.00 uA with a 4 ns step, 64.09 uA with chgtol 1e-13, and 64.28 uA with the default chgtol, a 4 ns step and DCO_CLK at every point of the first run.
