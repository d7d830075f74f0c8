* ============================================================================
* logic_cosim.inc : SystemVerilog logic joined through d_cosim
* ============================================================================
* The logic runs in Icarus from build/rtl/tisra_cosim.vvp (make rtl). Its
* inputs are read at VDDD/2, 1 ns after the crossing, and its outputs are
* driven to VDDD with 0.2 ns edges, the drive of a small standard cell.
* SAMPLE_CLK, RST_N, PD, ACC_LOAD, ACC_IN, CODE, ACC and LOCKED are the IP's
* pins, so they join the logic here without a cell of their own. Ports that
* end in _PIN differ from the logic's node names on purpose, because ngspice
* would join an analog port and an event node of the same name.
.subckt tisra_logic_cosim
+ VDDD VSS L_REF_CLK SAMPLE_PIN L_DCO_CLK RST_PIN PD_PIN LOAD_PIN
+ ACC_IN9 ACC_IN8 ACC_IN7 ACC_IN6 ACC_IN5 ACC_IN4 ACC_IN3 ACC_IN2
+ ACC_IN1 ACC_IN0 L_DCO_SEL31 L_DCO_SEL30 L_DCO_SEL29 L_DCO_SEL28 L_DCO_SEL27 L_DCO_SEL26
+ L_DCO_SEL25 L_DCO_SEL24 L_DCO_SEL23 L_DCO_SEL22 L_DCO_SEL21 L_DCO_SEL20 L_DCO_SEL19 L_DCO_SEL18
+ L_DCO_SEL17 L_DCO_SEL16 L_DCO_SEL15 L_DCO_SEL14 L_DCO_SEL13 L_DCO_SEL12 L_DCO_SEL11 L_DCO_SEL10
+ L_DCO_SEL9 L_DCO_SEL8 L_DCO_SEL7 L_DCO_SEL6 L_DCO_SEL5 L_DCO_SEL4 L_DCO_SEL3 L_DCO_SEL2
+ L_DCO_SEL1 L_DCO_SEL0 L_FILT_SEL31 L_FILT_SEL30 L_FILT_SEL29 L_FILT_SEL28 L_FILT_SEL27 L_FILT_SEL26
+ L_FILT_SEL25 L_FILT_SEL24 L_FILT_SEL23 L_FILT_SEL22 L_FILT_SEL21 L_FILT_SEL20 L_FILT_SEL19 L_FILT_SEL18
+ L_FILT_SEL17 L_FILT_SEL16 L_FILT_SEL15 L_FILT_SEL14 L_FILT_SEL13 L_FILT_SEL12 L_FILT_SEL11 L_FILT_SEL10
+ L_FILT_SEL9 L_FILT_SEL8 L_FILT_SEL7 L_FILT_SEL6 L_FILT_SEL5 L_FILT_SEL4 L_FILT_SEL3 L_FILT_SEL2
+ L_FILT_SEL1 L_FILT_SEL0 L_DCO_EN L_ANA_EN CODE4 CODE3 CODE2 CODE1
+ CODE0 ACC9 ACC8 ACC7 ACC6 ACC5 ACC4 ACC3
+ ACC2 ACC1 ACC0 LOCKED_PIN REP_STEP DONE

ABIN [L_REF_CLK SAMPLE_PIN L_DCO_CLK RST_PIN PD_PIN LOAD_PIN ACC_IN9 ACC_IN8
+ ACC_IN7 ACC_IN6 ACC_IN5 ACC_IN4 ACC_IN3 ACC_IN2 ACC_IN1 ACC_IN0]
+ [ref_clk sample_clk dco_clk rst_n pd acc_load ai9 ai8 ai7 ai6 ai5 ai4 ai3 ai2 ai1 ai0] logic_in

ALOGIC [ref_clk sample_clk dco_clk rst_n pd acc_load ai9 ai8 ai7 ai6 ai5 ai4 ai3 ai2 ai1 ai0]
+ [ds31 ds30 ds29 ds28 ds27 ds26 ds25 ds24 ds23 ds22 ds21 ds20 ds19 ds18 ds17 ds16
+ ds15 ds14 ds13 ds12 ds11 ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0
+ fs31 fs30 fs29 fs28 fs27 fs26 fs25 fs24 fs23 fs22 fs21 fs20 fs19 fs18 fs17 fs16
+ fs15 fs14 fs13 fs12 fs11 fs10 fs9 fs8 fs7 fs6 fs5 fs4 fs3 fs2 fs1 fs0
+ dco_en ana_en c4 c3 c2 c1 c0 a9 a8 a7 a6 a5 a4 a3 a2 a1
+ a0 locked step_d done_d] tisra_logic_vvp

ABOUT [ds31 ds30 ds29 ds28 ds27 ds26 ds25 ds24 ds23 ds22 ds21 ds20 ds19 ds18 ds17 ds16
+ ds15 ds14 ds13 ds12 ds11 ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0
+ fs31 fs30 fs29 fs28 fs27 fs26 fs25 fs24 fs23 fs22 fs21 fs20 fs19 fs18 fs17 fs16
+ fs15 fs14 fs13 fs12 fs11 fs10 fs9 fs8 fs7 fs6 fs5 fs4 fs3 fs2 fs1 fs0
+ dco_en ana_en c4 c3 c2 c1 c0 a9 a8 a7 a6 a5 a4 a3 a2 a1
+ a0 locked step_d done_d]
+ [L_DCO_SEL31 L_DCO_SEL30 L_DCO_SEL29 L_DCO_SEL28 L_DCO_SEL27 L_DCO_SEL26 L_DCO_SEL25 L_DCO_SEL24
+ L_DCO_SEL23 L_DCO_SEL22 L_DCO_SEL21 L_DCO_SEL20 L_DCO_SEL19 L_DCO_SEL18 L_DCO_SEL17 L_DCO_SEL16
+ L_DCO_SEL15 L_DCO_SEL14 L_DCO_SEL13 L_DCO_SEL12 L_DCO_SEL11 L_DCO_SEL10 L_DCO_SEL9 L_DCO_SEL8
+ L_DCO_SEL7 L_DCO_SEL6 L_DCO_SEL5 L_DCO_SEL4 L_DCO_SEL3 L_DCO_SEL2 L_DCO_SEL1 L_DCO_SEL0
+ L_FILT_SEL31 L_FILT_SEL30 L_FILT_SEL29 L_FILT_SEL28 L_FILT_SEL27 L_FILT_SEL26 L_FILT_SEL25 L_FILT_SEL24
+ L_FILT_SEL23 L_FILT_SEL22 L_FILT_SEL21 L_FILT_SEL20 L_FILT_SEL19 L_FILT_SEL18 L_FILT_SEL17 L_FILT_SEL16
+ L_FILT_SEL15 L_FILT_SEL14 L_FILT_SEL13 L_FILT_SEL12 L_FILT_SEL11 L_FILT_SEL10 L_FILT_SEL9 L_FILT_SEL8
+ L_FILT_SEL7 L_FILT_SEL6 L_FILT_SEL5 L_FILT_SEL4 L_FILT_SEL3 L_FILT_SEL2 L_FILT_SEL1 L_FILT_SEL0
+ L_DCO_EN L_ANA_EN CODE4 CODE3 CODE2 CODE1 CODE0 ACC9
+ ACC8 ACC7 ACC6 ACC5 ACC4 ACC3 ACC2 ACC1
+ ACC0 LOCKED_PIN REP_STEP DONE] logic_out

.model logic_in  adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.2n t_fall=0.2n
* The output delay exceeds the 4 ns maximum step, so every change of the
* logic's outputs is posted directly. With the default 1 ns, d_cosim cut the
* step back to an output that Icarus had already passed, which printed a
* "time reversal" error and could shrink the step without limit.
.model tisra_logic_vvp d_cosim simulation="ivlng" delay=5n sim_args=["$ROOT/build/rtl/tisra_cosim.vvp"]
.ends tisra_logic_cosim
