# Time-step stops that follow one failed Newton solve

## 1 Failure

Long DCO transients stop with "Timestep too small" at comparator trips, with the comparator output rising slowly through 0.3 V to 0.55 V into its trip input, Newton failing at every step down to 5e-21 s and hundreds of r3_cmc vmax warnings in the last iterations. The trip_delay bench with a 4 ns maximum step is a short case of it. On the landed circuit at reltol 1e-4 it stopped at 1.77532 us at tt (56.7 CPU s) and at 2.97858 us at slow, and the dco_tau bench, which holds the same circuit until its replica step, stopped at exactly 1.77532 us at tt.

## 2 Attempts

The tt case was rerun from its folder with every node saved over the last 75 ns. It stopped at the same time, with UP_TRIP at 0.50 V rising at about 50 mV/ns, the step at 2.2 ns, no node outside -0.05 V to 1.25 V and the stacked nodes of the bridge's nand3 cells at 0.93 V to 0.95 V. The attempts are listed below.

| attempt | change | result |
|---------|--------|--------|
| 1 | gate capacitance of lv_nmos against Vg from -1.4 V to 1.4 V, by an AC run at 1 MHz at each point: 10u/0.5u with source, drain and bulk at 0, and 1u/0.13u with source and drain at 1.0 V (the off NMOS of a tap switch), at tt (5 mV steps), ff at 85 C and ss at -20 C (2 mV steps) | smooth at every corner; the largest second difference lies at the threshold and none near -0.9 V, so the capacitance glitch reported against the kit's PSP 103.6 ("Glitch in capacitance evaluation") is not in this copy |
| 2 | the rppd's thermal node tied to ground in a copy of the kit's subcircuit | ran to 4.6 us (121 CPU s); whole lock runs with the same change stopped earlier (Tool notes, section 3) |
| 3 | the run restarted at 1775.32 ns, the last accepted point, from every node voltage of that point as an initial condition, with the enables as DC sources | ran through the trip with steps of 50 ps to 100 ps around the DIR edge (40 ns in 6.5 CPU s) |
| 4 | two early versions of the new trip inputs and NAND latch (dco-trip-delay-spread), with a weak PMOS and with a weak NMOS | the first stopped at 1.959 us (tt, DOWN_TRIP at 0.35 V) and 4.518 us (slow), the second at 1.821 us (tt), 1.775 us (slow) and 2.025 us (fast) |
| 5 | the same deck with a 1 ns maximum step | the landed and the new control ran to 4.6 us at all three corners |
| 6 | the tt case with chgtol = 1e-16 instead of the default 1e-14 | ran to 4.6 us (308 CPU s) |
| 7 | the cold lock at tt at reltol 1e-3 with the new control | stopped at 7.89 us with no node named |

Attempt 3 shows that the circuit's state at the stop is solvable and that the stop depends on the path into it. The published ngspice source points to that path. Its OSDI interface (src/osdi/osdiload.c) evaluates every compiled model (PSP and r3_cmc here) at the previous Newton iterate (CKTrhsOld) and does no predictor step for them, and after a failed Newton solve the transient loop (dctran.c) cuts the step by 8 without restoring that iterate. The kit's PSP 103.6 source holds no voltage limiting ($limit), so one Newton solve that diverges at a large step, which is an ordinary event when a high-gain stage flips inside a 2 ns to 4 ns step, leaves an iterate far outside the rails, and every retry at a smaller step starts from it. Each r3_cmc instance warns about vmax once a run, and in the stopped runs those warnings first appear in the failing step. The default charge tolerance (1e-14 C) is larger than the charge of any trip node (a few fF at 1 V), so the truncation error control allows those nodes an error scaled to chgtol instead of to their own charge, and the step stays at several ns while they switch. Attempt 6 fits that reading. That accounts for the failure at every step size, for stops only where a trip meets a step that is still large, for the help given by reltol 1e-4 and a smaller maximum step, and for the earlier changes that only moved the stop (rshunt, gmin, itl4, the references' impedance).

## 3 Status

No circuit change has removed the stop. A cure has to keep the first Newton solve at a trip from diverging, either by a circuit whose trip edges force short steps before the latch flips or by a smaller maximum step around the trips. The trip_delay bench runs with a 1 ns maximum step, which also places its edges to about 0.1 ns.

## 4 Whole runs with a tighter charge tolerance

The cold lock with reltol = 1e-3 and chgtol = 1e-16, with the new DCO control and the larger replica capacitor (`signoff sim signoff/tisra_lock.toml lock --corner C --samples 0` on a copy of the configuration), stopped at 0.606 us at slow. At tt and fast it had run 9.6 us and 10.1 us in the same wall time as the reltol 1e-4 run beside it had run 10.6 us, so it saved no time, and the two were ended there. The configurations stay at reltol 1e-4.
