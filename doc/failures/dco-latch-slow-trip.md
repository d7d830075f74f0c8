# DCO latch fed by a slow comparator edge

## Failure

With the two-stage comparators in place, the lock bench at tt stopped with "Timestep too small" 1.32 us into the run, at the first falling trip of the DCO, with a 4 ns maximum step and Gear integration at reltol 1e-3. A 1 ns maximum step failed the same way at 1.87 us. Trapezoidal integration ran past that trip but failed at 5.99 us, and reltol 1e-4 ran through at twice the CPU time.

## Cause

The output of tisra_comp_p rose from 10 mV to 0.55 V over about 12 ns. It drove an input of the cross-coupled NOR pair of the direction latch directly, so the latch regenerated while its input was still moving slowly through the gate threshold. The flip and the bridge's reversal then happened within one solver step that no source announced.

## Fix

Each comparator output now enters the latch through a kit buffer (sg13g2_buf_1) in tisra_dco_ctl. The buffer sharpens the edge before the latch. The same 6 us cut of the lock deck then ran through with Gear at reltol 1e-3 in 95 CPU seconds.
