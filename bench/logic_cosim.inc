* ============================================================================
* logic_cosim.inc : SystemVerilog logic joined to tisra_lock through d_cosim
* ============================================================================
* The logic runs in Icarus from build/rtl/tisra_cosim.vvp (make rtl). Its
* inputs are read at VDDD/2 and its outputs are driven to VDDD with 0.2 ns
* edges, the drive of a small standard cell.
.subckt tisra_logic_cosim VDDD VSS
+ L_REF_CLK L_SAMPLE_CLK L_DCO_CLK L_RST_N L_PD L_ACC_LOAD
+ L_ACC_IN9 L_ACC_IN8 L_ACC_IN7 L_ACC_IN6 L_ACC_IN5 L_ACC_IN4 L_ACC_IN3 L_ACC_IN2 L_ACC_IN1 L_ACC_IN0
+ L_DCO_SEL31 L_DCO_SEL30 L_DCO_SEL29 L_DCO_SEL28 L_DCO_SEL27 L_DCO_SEL26 L_DCO_SEL25 L_DCO_SEL24
+ L_DCO_SEL23 L_DCO_SEL22 L_DCO_SEL21 L_DCO_SEL20 L_DCO_SEL19 L_DCO_SEL18 L_DCO_SEL17 L_DCO_SEL16
+ L_DCO_SEL15 L_DCO_SEL14 L_DCO_SEL13 L_DCO_SEL12 L_DCO_SEL11 L_DCO_SEL10 L_DCO_SEL9 L_DCO_SEL8
+ L_DCO_SEL7 L_DCO_SEL6 L_DCO_SEL5 L_DCO_SEL4 L_DCO_SEL3 L_DCO_SEL2 L_DCO_SEL1 L_DCO_SEL0
+ L_FILT_SEL31 L_FILT_SEL30 L_FILT_SEL29 L_FILT_SEL28 L_FILT_SEL27 L_FILT_SEL26 L_FILT_SEL25 L_FILT_SEL24
+ L_FILT_SEL23 L_FILT_SEL22 L_FILT_SEL21 L_FILT_SEL20 L_FILT_SEL19 L_FILT_SEL18 L_FILT_SEL17 L_FILT_SEL16
+ L_FILT_SEL15 L_FILT_SEL14 L_FILT_SEL13 L_FILT_SEL12 L_FILT_SEL11 L_FILT_SEL10 L_FILT_SEL9 L_FILT_SEL8
+ L_FILT_SEL7 L_FILT_SEL6 L_FILT_SEL5 L_FILT_SEL4 L_FILT_SEL3 L_FILT_SEL2 L_FILT_SEL1 L_FILT_SEL0
+ L_DCO_EN L_ANA_EN L_CODE4 L_CODE3 L_CODE2 L_CODE1 L_CODE0
+ L_ACC9 L_ACC8 L_ACC7 L_ACC6 L_ACC5 L_ACC4 L_ACC3 L_ACC2 L_ACC1 L_ACC0 L_LOCKED REP_STEP DONE

ABIN [L_REF_CLK L_SAMPLE_CLK L_DCO_CLK L_RST_N L_PD L_ACC_LOAD
+ L_ACC_IN9 L_ACC_IN8 L_ACC_IN7 L_ACC_IN6 L_ACC_IN5 L_ACC_IN4 L_ACC_IN3 L_ACC_IN2 L_ACC_IN1 L_ACC_IN0]
+ [ref_clk sample_clk dco_clk rst_n pd acc_load ai9 ai8 ai7 ai6 ai5 ai4 ai3 ai2 ai1 ai0] logic_in

ALOGIC [ref_clk sample_clk dco_clk rst_n pd acc_load ai9 ai8 ai7 ai6 ai5 ai4 ai3 ai2 ai1 ai0]
+ [ds31 ds30 ds29 ds28 ds27 ds26 ds25 ds24 ds23 ds22 ds21 ds20 ds19 ds18 ds17 ds16
+ ds15 ds14 ds13 ds12 ds11 ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0
+ fs31 fs30 fs29 fs28 fs27 fs26 fs25 fs24 fs23 fs22 fs21 fs20 fs19 fs18 fs17 fs16
+ fs15 fs14 fs13 fs12 fs11 fs10 fs9 fs8 fs7 fs6 fs5 fs4 fs3 fs2 fs1 fs0
+ dco_en ana_en c4 c3 c2 c1 c0 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 locked step_d done_d] tisra_logic_vvp

ABOUT [ds31 ds30 ds29 ds28 ds27 ds26 ds25 ds24 ds23 ds22 ds21 ds20 ds19 ds18 ds17 ds16
+ ds15 ds14 ds13 ds12 ds11 ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0
+ fs31 fs30 fs29 fs28 fs27 fs26 fs25 fs24 fs23 fs22 fs21 fs20 fs19 fs18 fs17 fs16
+ fs15 fs14 fs13 fs12 fs11 fs10 fs9 fs8 fs7 fs6 fs5 fs4 fs3 fs2 fs1 fs0
+ dco_en ana_en c4 c3 c2 c1 c0 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 locked step_d done_d]
+ [L_DCO_SEL31 L_DCO_SEL30 L_DCO_SEL29 L_DCO_SEL28 L_DCO_SEL27 L_DCO_SEL26 L_DCO_SEL25 L_DCO_SEL24
+ L_DCO_SEL23 L_DCO_SEL22 L_DCO_SEL21 L_DCO_SEL20 L_DCO_SEL19 L_DCO_SEL18 L_DCO_SEL17 L_DCO_SEL16
+ L_DCO_SEL15 L_DCO_SEL14 L_DCO_SEL13 L_DCO_SEL12 L_DCO_SEL11 L_DCO_SEL10 L_DCO_SEL9 L_DCO_SEL8
+ L_DCO_SEL7 L_DCO_SEL6 L_DCO_SEL5 L_DCO_SEL4 L_DCO_SEL3 L_DCO_SEL2 L_DCO_SEL1 L_DCO_SEL0
+ L_FILT_SEL31 L_FILT_SEL30 L_FILT_SEL29 L_FILT_SEL28 L_FILT_SEL27 L_FILT_SEL26 L_FILT_SEL25 L_FILT_SEL24
+ L_FILT_SEL23 L_FILT_SEL22 L_FILT_SEL21 L_FILT_SEL20 L_FILT_SEL19 L_FILT_SEL18 L_FILT_SEL17 L_FILT_SEL16
+ L_FILT_SEL15 L_FILT_SEL14 L_FILT_SEL13 L_FILT_SEL12 L_FILT_SEL11 L_FILT_SEL10 L_FILT_SEL9 L_FILT_SEL8
+ L_FILT_SEL7 L_FILT_SEL6 L_FILT_SEL5 L_FILT_SEL4 L_FILT_SEL3 L_FILT_SEL2 L_FILT_SEL1 L_FILT_SEL0
+ L_DCO_EN L_ANA_EN L_CODE4 L_CODE3 L_CODE2 L_CODE1 L_CODE0
+ L_ACC9 L_ACC8 L_ACC7 L_ACC6 L_ACC5 L_ACC4 L_ACC3 L_ACC2 L_ACC1 L_ACC0 L_LOCKED REP_STEP DONE] logic_out

.model logic_in  adc_bridge in_low={vddd/2} in_high={vddd/2}
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.2n t_fall=0.2n
.model tisra_logic_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tisra_cosim.vvp"]
.ends tisra_logic_cosim
