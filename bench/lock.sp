TISRA-LOCK cold lock from mid-code with the replica step
* ============================================================================
* lock.sp : cold lock, lock time and replica pole
* ============================================================================
.param vdd=1.2 vddd=1.2
.include logic_cosim.inc
.include tisra_lock_dut.inc

* cold start, reset released after 200 ns
VRST RST_SRC 0 PWL(0 0 200n 0 200.5n {vddd})
RRST RST_SRC RST_N 50
VPD  PD       0 0
VLD  ACC_LOAD 0 0
VAI0 ACC_IN0  0 0
VAI1 ACC_IN1  0 0
VAI2 ACC_IN2  0 0
VAI3 ACC_IN3  0 0
VAI4 ACC_IN4  0 0
VAI5 ACC_IN5  0 0
VAI6 ACC_IN6  0 0
VAI7 ACC_IN7  0 0
VAI8 ACC_IN8  0 0
VAI9 ACC_IN9  0 0
VBON BIAS_ON  0 1

.control
save v(rep_outp) v(rep_outn) v(done)
stop when v(done) > 0.6
tran 5n 76u 0 10n
eprvcd xlogic.ref_clk xlogic.dco_clk xlogic.step_d xlogic.locked
+ xlogic.c0 xlogic.c1 xlogic.c2 xlogic.c3 xlogic.c4
+ xlogic.a0 xlogic.a1 xlogic.a2 xlogic.a3 xlogic.a4 xlogic.a5 xlogic.a6 xlogic.a7 xlogic.a8 xlogic.a9 > logic.vcd
wrdata replica.txt v(rep_outp) v(rep_outn)
rusage totcputime
.endc
.end
