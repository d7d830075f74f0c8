TISRA-LOCK supply current while locked, synthesised logic on transistors
* ============================================================================
* locked_current.sp : VDDA, VDDD and IBIAS current while tracking
* ============================================================================
.include ../build/synth/tisra_logic_gates.sp

.param acc = 450

* ----------------------------------------------------------------------------
* Supplies, clocks and references
* ----------------------------------------------------------------------------
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VSS  VSS  0 0

* The clocks are pulses with 0.5 ns edges, centred as the smooth tanh
* clocks of the other benches. Those stop here with a timestep too small at
* the first sampling edges, once some 6000 logic transistors load them.
* SAMPLE_CLK is exactly 32 times REF_CLK, 3.9 ns after it.
VREF  REF_SRC  0 PULSE(0 {vddd} 99.75n  0.5n 0.5n 249.5n  500n)
RREF  REF_SRC  REF_CLK 50
VSMP  SMP_SRC  0 PULSE(0 {vddd} 9.9n    0.5n 0.5n 7.3125n 15.625n)
RSMP  SMP_SRC  SAMPLE_CLK 50

VRP  REFP_SRC 0 0.78
RRP  REFP_SRC VREFP 20k
CRP  VREFP 0 2p
VRN  REFN_SRC 0 0.42
RRN  REFN_SRC VREFN 20k
CRN  VREFN 0 2p

* IBIAS from VDDA, switched off with PD as the chip's bias block does
BBIAS  VDDA IBIAS_SRC I={1u * v(BIAS_ON)}
RBIAS  VDDA IBIAS_SRC 10meg
VIBIAS IBIAS_SRC IBIAS 0
VBON   BIAS_ON 0 PWL(0 0 800n 0 800.5n 1)

* ----------------------------------------------------------------------------
* Reset, then restore of a locked accumulator in power-down
* ----------------------------------------------------------------------------
VRST RST_SRC 0 PWL(0 0 200n 0 200.5n {vddd})
RRST RST_SRC RST_N 50
VPD  PD_SRC  0 PWL(0 {vddd} 800n {vddd} 800.5n 0)
RPD  PD_SRC  PD 1k
VLD  LD_SRC  0 PWL(0 0 400n 0 400.5n {vddd} 500n {vddd} 500.5n 0)
RLD  LD_SRC  ACC_LOAD 1k

VAI0 AI0_SRC 0 {vddd*(floor(acc/1)   - 2*floor(acc/2))}
VAI1 AI1_SRC 0 {vddd*(floor(acc/2)   - 2*floor(acc/4))}
VAI2 AI2_SRC 0 {vddd*(floor(acc/4)   - 2*floor(acc/8))}
VAI3 AI3_SRC 0 {vddd*(floor(acc/8)   - 2*floor(acc/16))}
VAI4 AI4_SRC 0 {vddd*(floor(acc/16)  - 2*floor(acc/32))}
VAI5 AI5_SRC 0 {vddd*(floor(acc/32)  - 2*floor(acc/64))}
VAI6 AI6_SRC 0 {vddd*(floor(acc/64)  - 2*floor(acc/128))}
VAI7 AI7_SRC 0 {vddd*(floor(acc/128) - 2*floor(acc/256))}
VAI8 AI8_SRC 0 {vddd*(floor(acc/256) - 2*floor(acc/512))}
VAI9 AI9_SRC 0 {vddd*(floor(acc/512) - 2*floor(acc/1024))}
RAI0 AI0_SRC ACC_IN0 1k
RAI1 AI1_SRC ACC_IN1 1k
RAI2 AI2_SRC ACC_IN2 1k
RAI3 AI3_SRC ACC_IN3 1k
RAI4 AI4_SRC ACC_IN4 1k
RAI5 AI5_SRC ACC_IN5 1k
RAI6 AI6_SRC ACC_IN6 1k
RAI7 AI7_SRC ACC_IN7 1k
RAI8 AI8_SRC ACC_IN8 1k
RAI9 AI9_SRC ACC_IN9 1k

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
RSTEP  REP_IN 0 50
CREPP  REP_OUTP 0 50f
CREPN  REP_OUTN 0 50f
CCODE0 CODE0 0 10f
CCODE1 CODE1 0 10f
CCODE2 CODE2 0 10f
CCODE3 CODE3 0 10f
CCODE4 CODE4 0 10f
CACC0  ACC0 0 10f
CACC1  ACC1 0 10f
CACC2  ACC2 0 10f
CACC3  ACC3 0 10f
CACC4  ACC4 0 10f
CACC5  ACC5 0 10f
CACC6  ACC6 0 10f
CACC7  ACC7 0 10f
CACC8  ACC8 0 10f
CACC9  ACC9 0 10f
CLOCK  LOCKED 0 10f

* ----------------------------------------------------------------------------
* The IP and its synthesised logic
* ----------------------------------------------------------------------------
XDUT
+ VDDA VDDD VSS REF_CLK SAMPLE_CLK RST_N PD ACC_LOAD ACC_IN0 ACC_IN1
+ ACC_IN2 ACC_IN3 ACC_IN4 ACC_IN5 ACC_IN6 ACC_IN7 ACC_IN8 ACC_IN9 CODE0 CODE1
+ CODE2 CODE3 CODE4 ACC0 ACC1 ACC2 ACC3 ACC4 ACC5 ACC6
+ ACC7 ACC8 ACC9 LOCKED VREFP VREFN IBIAS REP_IN REP_OUTP REP_OUTN
+ L_REF_CLK L_SAMPLE_CLK L_RST_N L_PD L_ACC_LOAD L_ACC_IN0 L_ACC_IN1 L_ACC_IN2 L_ACC_IN3 L_ACC_IN4
+ L_ACC_IN5 L_ACC_IN6 L_ACC_IN7 L_ACC_IN8 L_ACC_IN9 L_DCO_CLK L_DCO_SEL0 L_DCO_SEL1 L_DCO_SEL2 L_DCO_SEL3
+ L_DCO_SEL4 L_DCO_SEL5 L_DCO_SEL6 L_DCO_SEL7 L_DCO_SEL8 L_DCO_SEL9 L_DCO_SEL10 L_DCO_SEL11 L_DCO_SEL12 L_DCO_SEL13
+ L_DCO_SEL14 L_DCO_SEL15 L_DCO_SEL16 L_DCO_SEL17 L_DCO_SEL18 L_DCO_SEL19 L_DCO_SEL20 L_DCO_SEL21 L_DCO_SEL22 L_DCO_SEL23
+ L_DCO_SEL24 L_DCO_SEL25 L_DCO_SEL26 L_DCO_SEL27 L_DCO_SEL28 L_DCO_SEL29 L_DCO_SEL30 L_DCO_SEL31 L_FILT_SEL0 L_FILT_SEL1
+ L_FILT_SEL2 L_FILT_SEL3 L_FILT_SEL4 L_FILT_SEL5 L_FILT_SEL6 L_FILT_SEL7 L_FILT_SEL8 L_FILT_SEL9 L_FILT_SEL10 L_FILT_SEL11
+ L_FILT_SEL12 L_FILT_SEL13 L_FILT_SEL14 L_FILT_SEL15 L_FILT_SEL16 L_FILT_SEL17 L_FILT_SEL18 L_FILT_SEL19 L_FILT_SEL20 L_FILT_SEL21
+ L_FILT_SEL22 L_FILT_SEL23 L_FILT_SEL24 L_FILT_SEL25 L_FILT_SEL26 L_FILT_SEL27 L_FILT_SEL28 L_FILT_SEL29 L_FILT_SEL30 L_FILT_SEL31
+ L_DCO_EN L_ANA_EN L_CODE0 L_CODE1 L_CODE2 L_CODE3 L_CODE4 L_ACC0 L_ACC1 L_ACC2
+ L_ACC3 L_ACC4 L_ACC5 L_ACC6 L_ACC7 L_ACC8 L_ACC9 L_LOCKED
+ tisra_lock

XLOGIC
+ VDDD VSS L_REF_CLK L_SAMPLE_CLK L_DCO_CLK L_RST_N L_PD L_ACC_LOAD L_ACC_IN9 L_ACC_IN8
+ L_ACC_IN7 L_ACC_IN6 L_ACC_IN5 L_ACC_IN4 L_ACC_IN3 L_ACC_IN2 L_ACC_IN1 L_ACC_IN0 L_DCO_SEL31 L_DCO_SEL30
+ L_DCO_SEL29 L_DCO_SEL28 L_DCO_SEL27 L_DCO_SEL26 L_DCO_SEL25 L_DCO_SEL24 L_DCO_SEL23 L_DCO_SEL22 L_DCO_SEL21 L_DCO_SEL20
+ L_DCO_SEL19 L_DCO_SEL18 L_DCO_SEL17 L_DCO_SEL16 L_DCO_SEL15 L_DCO_SEL14 L_DCO_SEL13 L_DCO_SEL12 L_DCO_SEL11 L_DCO_SEL10
+ L_DCO_SEL9 L_DCO_SEL8 L_DCO_SEL7 L_DCO_SEL6 L_DCO_SEL5 L_DCO_SEL4 L_DCO_SEL3 L_DCO_SEL2 L_DCO_SEL1 L_DCO_SEL0
+ L_FILT_SEL31 L_FILT_SEL30 L_FILT_SEL29 L_FILT_SEL28 L_FILT_SEL27 L_FILT_SEL26 L_FILT_SEL25 L_FILT_SEL24 L_FILT_SEL23 L_FILT_SEL22
+ L_FILT_SEL21 L_FILT_SEL20 L_FILT_SEL19 L_FILT_SEL18 L_FILT_SEL17 L_FILT_SEL16 L_FILT_SEL15 L_FILT_SEL14 L_FILT_SEL13 L_FILT_SEL12
+ L_FILT_SEL11 L_FILT_SEL10 L_FILT_SEL9 L_FILT_SEL8 L_FILT_SEL7 L_FILT_SEL6 L_FILT_SEL5 L_FILT_SEL4 L_FILT_SEL3 L_FILT_SEL2
+ L_FILT_SEL1 L_FILT_SEL0 L_DCO_EN L_ANA_EN L_CODE4 L_CODE3 L_CODE2 L_CODE1 L_CODE0 L_ACC9
+ L_ACC8 L_ACC7 L_ACC6 L_ACC5 L_ACC4 L_ACC3 L_ACC2 L_ACC1 L_ACC0 L_LOCKED
+ tisra_logic_gates

* ----------------------------------------------------------------------------
* Transient and figures
* ----------------------------------------------------------------------------
* PD falls at 0.8 us. The window holds the 16 reference periods from the
* rising REF_CLK edge at 7.1 us, 12.6 periods later. VDDA's own figure
* leaves out the IBIAS branch, which hangs from VDDA, so that the total
* counts it once. Comparisons are written gt and le because nutmeg takes
* a bare > for an output redirect.
.control
save i(vdda) i(vddd) i(vibias) v(l_dco_clk) v(vddd)
tran 5n 15.1u 0 10n
meas tran idda avg i(vdda)   from=7.1u to=15.1u
meas tran iddd avg i(vddd)   from=7.1u to=15.1u
meas tran ipin avg i(vibias) from=7.1u to=15.1u
let vdda_ua  = (-idda - ipin) * 1e6
let vddd_ua  = -iddd * 1e6
let ibias_ua = ipin * 1e6
let total_ua = vdda_ua + vddd_ua + ibias_ua

let high  = v(l_dco_clk) gt 0.5 * v(vddd)
let last  = length(high) - 1
let rises = (high[1,last] gt high[0,last - 1]) * (time[1,last] gt 7.1u) * (time[1,last] le 15.1u)
let dco_edges = mean(rises) * length(rises)
print total_ua vdda_ua vddd_ua ibias_ua dco_edges
rusage totcputime
.endc
.end
