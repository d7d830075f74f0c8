* ============================================================================
* lock_run.inc : transient until the bench monitor is done
* ============================================================================
* The monitor steps the replica at the first reference edge after LOCKED
* rises (after 144 periods at most) and ends the run 6 periods later. The
* 4 ns maximum step lets the logic see every level of the 7.8 ns half period
* of SAMPLE_CLK, each edge late by the bridge's 1 ns and at most one step.
.control
save v(rep_outp) v(rep_outn) v(vrefp) v(vrefn) v(done)
stop when v(done) > 0.6
tran 5n 76u 0 4n
eprvcd xlogic.ref_clk xlogic.dco_clk xlogic.step_d xlogic.locked
+ xlogic.c0 xlogic.c1 xlogic.c2 xlogic.c3 xlogic.c4
+ xlogic.a0 xlogic.a1 xlogic.a2 xlogic.a3 xlogic.a4 xlogic.a5 xlogic.a6 xlogic.a7 xlogic.a8 xlogic.a9 > logic.vcd
wrdata replica.txt v(rep_outp) v(rep_outn)
wrdata references.txt v(vrefp) v(vrefn)
rusage time
.endc
