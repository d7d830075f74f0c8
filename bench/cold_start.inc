* ============================================================================
* cold_start.inc : reset release with PD low and IBIAS on
* ============================================================================
* reset released after 200 ns
VRST RST_SRC 0 PWL(0 0 200n 0 200.5n {vddd})
RRST RST_SRC RST_N 50
* static pins through 1 kOhm
VPD  PD_SRC 0 0
RPD  PD_SRC PD 1k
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
VBON BIAS_ON  0 1

