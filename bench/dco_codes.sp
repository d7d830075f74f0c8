TISRA-LOCK DCO period at each of the 32 codes
* ============================================================================
* dco_codes.sp : DCO period against code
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
* Solver
* ----------------------------------------------------------------------------
* Gear integration, as in the configuration. With the trapezoidal method the
* sweep on the drawn core's configuration stopped at 1.65 us at tt and at
* 1.07 us at slow, while Gear ran through at tt and read every period within
* 0.15 ns of a trapezoidal run that completed.

* 1 fF from every node to ground. Without it the sweep stopped with "Timestep
* too small" at tt after 3 us to 16 us, at reltol 1e-3 and 1e-4 and with Gear
* or trapezoidal integration, while the stacked nodes of the bridge's kit
* cells drifted to 2.5 V to 3.5 V between reversals.
.option cshunt=1e-15

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
* Code 0 runs from EN until settle, so that the drive regulator can bring VH
* within 1 mV of its final level, which the measurement checks against the
* closing window. The counter then holds each code for five DCO_CLK edges,
* even codes up, odd codes down and code 0 last, and raises SWEEP_DONE,
* which ends the run. The ceiling allows 1.2 us a period, far beyond the
* slowest code at the slow corner.
.param settle=3u edges=5 windows=33
.param ceiling={settle + windows * edges / 2 * 1.2u}
.csparam settle={settle}
.csparam edges={edges}
.csparam ceiling={ceiling}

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
* Enables, raised after 50 ns from a clean operating point
* ----------------------------------------------------------------------------
VEN    EN_SRC   0        PWL(0 0 50n 0 50.5n {vddd})
REN    EN_SRC   EN       50
VDEN   DEN_SRC  0        PWL(0 0 50n 0 50.5n {vddd})
RDEN   DEN_SRC  DCO_EN   50
VSTART START    0        PWL(0 0 {settle} 0 {settle+0.5n} {vddd})

* ----------------------------------------------------------------------------
* Code counter on DCO_CLK
* ----------------------------------------------------------------------------
* The counter takes DCO_CLK behind the logic's input cell, as the lock bench
* does, and drives the one-hot code through 50 Ohm into the core, whose gate
* inverters pass it to the taps.
ABIN   [START DCO_CLK_L] [d_start d_clk] sweep_in
ASWEEP [d_start d_clk]
+ [d_sel31 d_sel30 d_sel29 d_sel28 d_sel27 d_sel26 d_sel25 d_sel24 d_sel23 d_sel22 d_sel21 d_sel20 d_sel19 d_sel18 d_sel17 d_sel16
+ d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_done] dco_sweep_vvp
ABOUT  [d_sel31 d_sel30 d_sel29 d_sel28 d_sel27 d_sel26 d_sel25 d_sel24 d_sel23 d_sel22 d_sel21 d_sel20 d_sel19 d_sel18 d_sel17 d_sel16
+ d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_done]
+ [DS31 DS30 DS29 DS28 DS27 DS26 DS25 DS24 DS23 DS22 DS21 DS20 DS19 DS18 DS17 DS16
+ DS15 DS14 DS13 DS12 DS11 DS10 DS9 DS8 DS7 DS6 DS5 DS4 DS3 DS2 DS1 DS0 SWEEP_DONE] sweep_out
RD0    DS0     D0      50
RD1    DS1     D1      50
RD2    DS2     D2      50
RD3    DS3     D3      50
RD4    DS4     D4      50
RD5    DS5     D5      50
RD6    DS6     D6      50
RD7    DS7     D7      50
RD8    DS8     D8      50
RD9    DS9     D9      50
RD10   DS10    D10     50
RD11   DS11    D11     50
RD12   DS12    D12     50
RD13   DS13    D13     50
RD14   DS14    D14     50
RD15   DS15    D15     50
RD16   DS16    D16     50
RD17   DS17    D17     50
RD18   DS18    D18     50
RD19   DS19    D19     50
RD20   DS20    D20     50
RD21   DS21    D21     50
RD22   DS22    D22     50
RD23   DS23    D23     50
RD24   DS24    D24     50
RD25   DS25    D25     50
RD26   DS26    D26     50
RD27   DS27    D27     50
RD28   DS28    D28     50
RD29   DS29    D29     50
RD30   DS30    D30     50
RD31   DS31    D31     50

.model sweep_in  adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n
.model sweep_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.2n t_fall=0.2n
* The output delay exceeds the 4 ns maximum step, so that d_cosim posts
* every change directly, as in the logic's co-simulation.
.model dco_sweep_vvp d_cosim simulation="ivlng" delay=5n sim_args=["$ROOT/build/rtl/dco_sweep.vvp"]

* ----------------------------------------------------------------------------
* Analog core, the replica held at code 16
* ----------------------------------------------------------------------------
XCORE  VREFP VREFN IBIAS 0 REP_OUTP REP_OUTN DCO_EN EN DCO_CLK
+      D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+      D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      VDDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      VDDA 0 tisra_core

* the logic's input cell on DCO_CLK
XLOAD  DCO_CLK_L DCO_CLK VDDD 0 sg13g2_buf_1

.control
set num_threads=1
save v(xcore.vh) v(dco_clk) v(sweep_done)
stop when v(sweep_done) > 0.6
tran 5n $&ceiling 0 4n
wrdata dco_codes.txt v(xcore.vh) v(dco_clk)
echo "settle $&settle edges $&edges codes 32 order interleaved" > dco_codes_sweep.txt
rusage time
.endc
.end
