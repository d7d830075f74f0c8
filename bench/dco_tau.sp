TISRA-LOCK DCO period against the replica's tau at one code
* ============================================================================
* dco_tau.sp : DCO period and replica pole at code 16
* ============================================================================
.include spice/tisra_gates.sp
.include spice/tisra_bridge.sp
.include spice/tisra_dco_ctl.sp
.include spice/tisra_dco.sp
.include spice/tisra_replica.sp
.include spice/tisra_bias.sp
.include spice/tisra_header.sp
.include spice/tisra_drive.sp
.include spice/tisra_array.sp
.include spice/tisra_cap.sp
.include spice/tisra_comp_n.sp
.include spice/tisra_comp_p.sp
.include spice/tisra_load.sp
.include spice/tisra_matched.sp
.include spice/tisra_core.sp

.param vdd=1.2 vddd=1.2

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
VDDA   VDDA     0        {vdd}
VDDD   VDDD     0        {vddd}
VRP    REFP_SRC 0        0.78
RRP    REFP_SRC VREFP    20k
CRP    VREFP    0        2p
VRN    REFN_SRC 0        0.42
RRN    REFN_SRC VREFN    20k
CRN    VREFN    0        2p
IBIAS  VDDA     IBIAS    1u
RBIAS  VDDA     IBIAS    10meg

* ----------------------------------------------------------------------------
* Enables after 50 ns, replica step at 7.2 us
* ----------------------------------------------------------------------------
* The DCO runs from 3 us, once VH has settled, for at least four periods at
* the slow corner before the replica steps.
VEN    EN_SRC   0        PWL(0 0 50n 0 50.5n {vddd})
REN    EN_SRC   EN       50
VDEN   DEN_SRC  0        PWL(0 0 50n 0 50.5n {vddd})
RDEN   DEN_SRC  DCO_EN   50
VSTEP  STEP_SRC 0        PWL(0 0 7.2u 0 7.2005u {vddd})
RSTEP  STEP_SRC REP_IN   50

* both networks at code 16
VD16   D16_SRC  0        {vddd}
RD16   D16_SRC  D16      50
VF16   F16_SRC  0        {vddd}
RF16   F16_SRC  F16      50

* ----------------------------------------------------------------------------
* Analog core and the logic's input cell on DCO_CLK
* ----------------------------------------------------------------------------
XCORE  VREFP VREFN IBIAS REP_IN REP_OUTP REP_OUTN DCO_EN EN DCO_CLK
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      D16 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      F16 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      VDDA 0 tisra_core
XLOAD  DCO_CLK_L DCO_CLK VDDD 0 sg13g2_buf_1

.control
set num_threads=1
save v(dco_clk) v(rep_outp) v(rep_outn)
* A 4 ns maximum step stopped at a trip at tt (doc/failures, time-step stops
* after one failed Newton solve); 1 ns runs through at every corner.
tran 5n 10.5u 0 1n
wrdata dco_clock.txt v(dco_clk)
wrdata replica.txt v(rep_outp) v(rep_outn)
rusage time
.endc
.end
