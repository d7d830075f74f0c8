* ============================================================================
* tisra_lock_dut.inc : whole IP with its logic, clocks, supplies and loads
* ============================================================================
* The deck gives .param vdd and vddd, and the node BIAS_ON (1 V turns IBIAS
* on), because the chip's bias block switches IBIAS off in power-down.

* supplies, powered apart from the references
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VSS  VSS  0 0

* clocks through 50 Ohm with 0.5 ns edges
* The clocks are smooth waveforms with no corners, so that they set no
* breakpoints. SAMPLE_CLK is exactly 32 times REF_CLK, 3.9 ns after it, and
* its pin carries nothing but the logic's input bridge: any capacitance there
* costs about 15 time points at every 64 MHz edge.
BREF  REF_SRC  0 V={vddd/2 + vddd/2*tanh(352*sin(2*pi*2e6*(time - 100n)))}
RREF  REF_SRC  REF_CLK 50
BSMP  SMP_SRC  0 V={vddd/2 + vddd/2*tanh(11*sin(2*pi*64e6*(time - 103.9n)))}
RSMP  SMP_SRC  SAMPLE_CLK 50

* thresholds, 20 kOhm with 2 pF at the pins
VRP  REFP_SRC 0 0.78
RRP  REFP_SRC VREFP 20k
CRP  VREFP 0 2p
VRN  REFN_SRC 0 0.42
RRN  REFN_SRC VREFN 20k
CRN  VREFN 0 2p

* IBIAS, 1 uA from VDDA with 10 MOhm in parallel, switched by the bench
BBIAS VDDA IBIAS_SRC I={1u * v(BIAS_ON)}
RBIAS VDDA IBIAS_SRC 10meg
VIBIAS IBIAS_SRC IBIAS 0

* replica step from the bench monitor
RSTEP REP_STEP REP_IN 50

* loads of the logic's output pins
CCODE0 CODE0 0 10f
CCODE1 CODE1 0 10f
CCODE2 CODE2 0 10f
CCODE3 CODE3 0 10f
CCODE4 CODE4 0 10f
CACC0 ACC0 0 10f
CACC1 ACC1 0 10f
CACC2 ACC2 0 10f
CACC3 ACC3 0 10f
CACC4 ACC4 0 10f
CACC5 ACC5 0 10f
CACC6 ACC6 0 10f
CACC7 ACC7 0 10f
CACC8 ACC8 0 10f
CACC9 ACC9 0 10f
CLOCK LOCKED 0 10f

* levels above the drawn core, which the configuration does not list, so that
* its extraction stands in for its schematic
.include $ROOT/spice/tisra_core.sp
.include $ROOT/spice/tisra_lock.sp

* the IP and its logic
XDUT
+ VDDA VDDD VSS REF_CLK VREFP VREFN IBIAS REP_IN REP_OUTP REP_OUTN
+ L_REF_CLK L_DCO_CLK L_DCO_SEL0 L_DCO_SEL1 L_DCO_SEL2 L_DCO_SEL3 L_DCO_SEL4 L_DCO_SEL5 L_DCO_SEL6 L_DCO_SEL7
+ L_DCO_SEL8 L_DCO_SEL9 L_DCO_SEL10 L_DCO_SEL11 L_DCO_SEL12 L_DCO_SEL13 L_DCO_SEL14 L_DCO_SEL15 L_DCO_SEL16 L_DCO_SEL17
+ L_DCO_SEL18 L_DCO_SEL19 L_DCO_SEL20 L_DCO_SEL21 L_DCO_SEL22 L_DCO_SEL23 L_DCO_SEL24 L_DCO_SEL25 L_DCO_SEL26 L_DCO_SEL27
+ L_DCO_SEL28 L_DCO_SEL29 L_DCO_SEL30 L_DCO_SEL31 L_FILT_SEL0 L_FILT_SEL1 L_FILT_SEL2 L_FILT_SEL3 L_FILT_SEL4 L_FILT_SEL5
+ L_FILT_SEL6 L_FILT_SEL7 L_FILT_SEL8 L_FILT_SEL9 L_FILT_SEL10 L_FILT_SEL11 L_FILT_SEL12 L_FILT_SEL13 L_FILT_SEL14 L_FILT_SEL15
+ L_FILT_SEL16 L_FILT_SEL17 L_FILT_SEL18 L_FILT_SEL19 L_FILT_SEL20 L_FILT_SEL21 L_FILT_SEL22 L_FILT_SEL23 L_FILT_SEL24 L_FILT_SEL25
+ L_FILT_SEL26 L_FILT_SEL27 L_FILT_SEL28 L_FILT_SEL29 L_FILT_SEL30 L_FILT_SEL31 L_DCO_EN L_ANA_EN
+ tisra_lock

XLOGIC
+ VDDD VSS L_REF_CLK SAMPLE_CLK L_DCO_CLK RST_N PD ACC_LOAD ACC_IN9 ACC_IN8
+ ACC_IN7 ACC_IN6 ACC_IN5 ACC_IN4 ACC_IN3 ACC_IN2 ACC_IN1 ACC_IN0 L_DCO_SEL31 L_DCO_SEL30
+ L_DCO_SEL29 L_DCO_SEL28 L_DCO_SEL27 L_DCO_SEL26 L_DCO_SEL25 L_DCO_SEL24 L_DCO_SEL23 L_DCO_SEL22 L_DCO_SEL21 L_DCO_SEL20
+ L_DCO_SEL19 L_DCO_SEL18 L_DCO_SEL17 L_DCO_SEL16 L_DCO_SEL15 L_DCO_SEL14 L_DCO_SEL13 L_DCO_SEL12 L_DCO_SEL11 L_DCO_SEL10
+ L_DCO_SEL9 L_DCO_SEL8 L_DCO_SEL7 L_DCO_SEL6 L_DCO_SEL5 L_DCO_SEL4 L_DCO_SEL3 L_DCO_SEL2 L_DCO_SEL1 L_DCO_SEL0
+ L_FILT_SEL31 L_FILT_SEL30 L_FILT_SEL29 L_FILT_SEL28 L_FILT_SEL27 L_FILT_SEL26 L_FILT_SEL25 L_FILT_SEL24 L_FILT_SEL23 L_FILT_SEL22
+ L_FILT_SEL21 L_FILT_SEL20 L_FILT_SEL19 L_FILT_SEL18 L_FILT_SEL17 L_FILT_SEL16 L_FILT_SEL15 L_FILT_SEL14 L_FILT_SEL13 L_FILT_SEL12
+ L_FILT_SEL11 L_FILT_SEL10 L_FILT_SEL9 L_FILT_SEL8 L_FILT_SEL7 L_FILT_SEL6 L_FILT_SEL5 L_FILT_SEL4 L_FILT_SEL3 L_FILT_SEL2
+ L_FILT_SEL1 L_FILT_SEL0 L_DCO_EN L_ANA_EN CODE4 CODE3 CODE2 CODE1 CODE0 ACC9
+ ACC8 ACC7 ACC6 ACC5 ACC4 ACC3 ACC2 ACC1 ACC0 LOCKED
+ REP_STEP DONE
+ tisra_logic_cosim
