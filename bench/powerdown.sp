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

.control
save i(vdda) i(vddd) i(vibias)
tran 5n 3u 0 10n
meas tran idda avg i(vdda) from=2u to=3u
meas tran iddd avg i(vddd) from=2u to=3u
meas tran ipin avg i(vibias) from=2u to=3u
let vdda_na = -idda * 1e9
let vddd_na = -iddd * 1e9
let ibias_pin_na = ipin * 1e9
print vdda_na vddd_na ibias_pin_na
.endc
.end
