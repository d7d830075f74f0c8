TISRA-LOCK analog current in power-down
* ============================================================================
* powerdown.sp : VDDA and IBIAS current with PD high
* ============================================================================
.param vdd=1.2 vddd=1.2
.include logic_cosim.inc
.include tisra_lock_dut.inc

* reset released after 200 ns
VRST RST_SRC 0 PWL(0 0 200n 0 200.5n {vddd})
RRST RST_SRC RST_N 50
* PD high from the start, IBIAS switched off with it
VPD  PD_SRC 0 {vddd}
RPD  PD_SRC PD 1k
* static pins through 1 kOhm
VLD  LD_SRC 0 0
RLD  LD_SRC ACC_LOAD 1k
RAI0 ACC_IN0 0 1k
RAI1 ACC_IN1 0 1k
RAI2 ACC_IN2 0 1k
RAI3 ACC_IN3 0 1k
RAI4 ACC_IN4 0 1k
RAI5 ACC_IN5 0 1k
RAI6 ACC_IN6 0 1k
RAI7 ACC_IN7 0 1k
RAI8 ACC_IN8 0 1k
RAI9 ACC_IN9 0 1k
VBON BIAS_ON  0 0

* direction latch state
* Both trips are held low in power-down, so the latch keeps whatever state it
* had, and an operating point found from nothing can leave it balanced at
* mid-rail with 0.2 mA through the control and bridge cells. It starts high,
* the state in which a halted DCO enters power-down.
.ic v(xdut.xcore.xdco.dir)={vdd}

.control
save i(vdda) i(vddd) i(vibias)
+ v(xdut.xcore.p) v(xdut.xcore.n) v(xdut.xcore.dp) v(xdut.xcore.dn)
+ v(rep_outp) v(rep_outn) v(xdut.xcore.rdp) v(xdut.xcore.rdn) v(xdut.xcore.vh)
tran 5n 3u 0 10n

* supply currents over the last microsecond
meas tran idda avg i(vdda) from=2u to=3u
meas tran iddd avg i(vddd) from=2u to=3u
meas tran ipin avg i(vibias) from=2u to=3u
let vdda_na = -idda * 1e9
let vddd_na = -iddd * 1e9
let ibias_pin_na = ipin * 1e9
print vdda_na vddd_na ibias_pin_na

* clamped nodes at the end of the run
meas tran dco_p   find v(xdut.xcore.p)  at=3u
meas tran dco_n   find v(xdut.xcore.n)  at=3u
meas tran dco_dp  find v(xdut.xcore.dp) at=3u
meas tran dco_dn  find v(xdut.xcore.dn) at=3u
meas tran rep_p   find v(rep_outp)           at=3u
meas tran rep_n   find v(rep_outn)           at=3u
meas tran rep_dp  find v(xdut.xcore.rdp) at=3u
meas tran rep_dn  find v(xdut.xcore.rdn) at=3u
meas tran vh      find v(xdut.xcore.vh)      at=3u
let dco_p_mv  = dco_p * 1e3
let dco_n_mv  = dco_n * 1e3
let dco_dp_mv = dco_dp * 1e3
let dco_dn_mv = dco_dn * 1e3
let rep_p_mv  = rep_p * 1e3
let rep_n_mv  = rep_n * 1e3
let rep_dp_mv = rep_dp * 1e3
let rep_dn_mv = rep_dn * 1e3
let vh_mv     = vh * 1e3
print dco_p_mv dco_n_mv dco_dp_mv dco_dn_mv rep_p_mv rep_n_mv rep_dp_mv rep_dn_mv vh_mv
rusage time
.endc
.end
