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
* Solver and sweep
* ----------------------------------------------------------------------------
* Trapezoidal integration in this bench only. At the 4 ns step Gear misplaced
* the trips, and the periods came out 0.7 to 1.0 % short of a 1 ns run
* with up to 3.5 ns of scatter, against at most 0.4 % and 2.1 ns here.
.option method=trap

* 1 fF from every node to ground. Without it the sweep stopped with "Timestep
* too small" at tt after 3 us to 16 us, at reltol 1e-3 and 1e-4 and with Gear
* or trapezoidal integration, while the stacked nodes of the bridge's kit
* cells drifted to 2.5 V to 3.5 V between reversals. With it the whole sweep
* ran at tt in both methods, while slow and fast still stop part way.
.option cshunt=1e-15

* Code 0 runs from EN until settle, so that the drive regulator can bring VH
* within 1 mV of its final level before the sweep, which the measurement
* checks. The even codes are then swept up and the odd codes down, so that VH
* never sees a load step of more than two codes, and code 0 returns from
* code 1 for a closing window that gives the settled VH. Each window is three
* slow-corner periods of its code plus margin, so at least two whole periods
* follow every change.
.param settle=3u first=1.9u growth=1.018
.func width(code) {first * pow(growth, code)}
.param start0={settle}
.param start2={start0 + width(0)}
.param start4={start2 + width(2)}
.param start6={start4 + width(4)}
.param start8={start6 + width(6)}
.param start10={start8 + width(8)}
.param start12={start10 + width(10)}
.param start14={start12 + width(12)}
.param start16={start14 + width(14)}
.param start18={start16 + width(16)}
.param start20={start18 + width(18)}
.param start22={start20 + width(20)}
.param start24={start22 + width(22)}
.param start26={start24 + width(24)}
.param start28={start26 + width(26)}
.param start30={start28 + width(28)}
.param start31={start30 + width(30)}
.param start29={start31 + width(31)}
.param start27={start29 + width(29)}
.param start25={start27 + width(27)}
.param start23={start25 + width(25)}
.param start21={start23 + width(23)}
.param start19={start21 + width(21)}
.param start17={start19 + width(19)}
.param start15={start17 + width(17)}
.param start13={start15 + width(15)}
.param start11={start13 + width(13)}
.param start9={start11 + width(11)}
.param start7={start9 + width(9)}
.param start5={start7 + width(7)}
.param start3={start5 + width(5)}
.param start1={start3 + width(3)}
.param closing={start1 + width(1)}
.csparam settle={settle}
.csparam first={first}
.csparam growth={growth}
.csparam stop={closing + first}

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

* ----------------------------------------------------------------------------
* One-hot code, 50 Ohm with 0.5 ns edges
* ----------------------------------------------------------------------------
VD0    DS0    0        PWL(0 {vddd} {start0+width(0)} {vddd} {start0+width(0)+0.5n} 0 {closing} 0 {closing+0.5n} {vddd})
RD0    DS0    D0       50
VD1    DS1    0        PWL(0 0 {start1} 0 {start1+0.5n} {vddd} {start1+width(1)} {vddd} {start1+width(1)+0.5n} 0)
RD1    DS1    D1       50
VD2    DS2    0        PWL(0 0 {start2} 0 {start2+0.5n} {vddd} {start2+width(2)} {vddd} {start2+width(2)+0.5n} 0)
RD2    DS2    D2       50
VD3    DS3    0        PWL(0 0 {start3} 0 {start3+0.5n} {vddd} {start3+width(3)} {vddd} {start3+width(3)+0.5n} 0)
RD3    DS3    D3       50
VD4    DS4    0        PWL(0 0 {start4} 0 {start4+0.5n} {vddd} {start4+width(4)} {vddd} {start4+width(4)+0.5n} 0)
RD4    DS4    D4       50
VD5    DS5    0        PWL(0 0 {start5} 0 {start5+0.5n} {vddd} {start5+width(5)} {vddd} {start5+width(5)+0.5n} 0)
RD5    DS5    D5       50
VD6    DS6    0        PWL(0 0 {start6} 0 {start6+0.5n} {vddd} {start6+width(6)} {vddd} {start6+width(6)+0.5n} 0)
RD6    DS6    D6       50
VD7    DS7    0        PWL(0 0 {start7} 0 {start7+0.5n} {vddd} {start7+width(7)} {vddd} {start7+width(7)+0.5n} 0)
RD7    DS7    D7       50
VD8    DS8    0        PWL(0 0 {start8} 0 {start8+0.5n} {vddd} {start8+width(8)} {vddd} {start8+width(8)+0.5n} 0)
RD8    DS8    D8       50
VD9    DS9    0        PWL(0 0 {start9} 0 {start9+0.5n} {vddd} {start9+width(9)} {vddd} {start9+width(9)+0.5n} 0)
RD9    DS9    D9       50
VD10   DS10   0        PWL(0 0 {start10} 0 {start10+0.5n} {vddd} {start10+width(10)} {vddd} {start10+width(10)+0.5n} 0)
RD10   DS10   D10      50
VD11   DS11   0        PWL(0 0 {start11} 0 {start11+0.5n} {vddd} {start11+width(11)} {vddd} {start11+width(11)+0.5n} 0)
RD11   DS11   D11      50
VD12   DS12   0        PWL(0 0 {start12} 0 {start12+0.5n} {vddd} {start12+width(12)} {vddd} {start12+width(12)+0.5n} 0)
RD12   DS12   D12      50
VD13   DS13   0        PWL(0 0 {start13} 0 {start13+0.5n} {vddd} {start13+width(13)} {vddd} {start13+width(13)+0.5n} 0)
RD13   DS13   D13      50
VD14   DS14   0        PWL(0 0 {start14} 0 {start14+0.5n} {vddd} {start14+width(14)} {vddd} {start14+width(14)+0.5n} 0)
RD14   DS14   D14      50
VD15   DS15   0        PWL(0 0 {start15} 0 {start15+0.5n} {vddd} {start15+width(15)} {vddd} {start15+width(15)+0.5n} 0)
RD15   DS15   D15      50
VD16   DS16   0        PWL(0 0 {start16} 0 {start16+0.5n} {vddd} {start16+width(16)} {vddd} {start16+width(16)+0.5n} 0)
RD16   DS16   D16      50
VD17   DS17   0        PWL(0 0 {start17} 0 {start17+0.5n} {vddd} {start17+width(17)} {vddd} {start17+width(17)+0.5n} 0)
RD17   DS17   D17      50
VD18   DS18   0        PWL(0 0 {start18} 0 {start18+0.5n} {vddd} {start18+width(18)} {vddd} {start18+width(18)+0.5n} 0)
RD18   DS18   D18      50
VD19   DS19   0        PWL(0 0 {start19} 0 {start19+0.5n} {vddd} {start19+width(19)} {vddd} {start19+width(19)+0.5n} 0)
RD19   DS19   D19      50
VD20   DS20   0        PWL(0 0 {start20} 0 {start20+0.5n} {vddd} {start20+width(20)} {vddd} {start20+width(20)+0.5n} 0)
RD20   DS20   D20      50
VD21   DS21   0        PWL(0 0 {start21} 0 {start21+0.5n} {vddd} {start21+width(21)} {vddd} {start21+width(21)+0.5n} 0)
RD21   DS21   D21      50
VD22   DS22   0        PWL(0 0 {start22} 0 {start22+0.5n} {vddd} {start22+width(22)} {vddd} {start22+width(22)+0.5n} 0)
RD22   DS22   D22      50
VD23   DS23   0        PWL(0 0 {start23} 0 {start23+0.5n} {vddd} {start23+width(23)} {vddd} {start23+width(23)+0.5n} 0)
RD23   DS23   D23      50
VD24   DS24   0        PWL(0 0 {start24} 0 {start24+0.5n} {vddd} {start24+width(24)} {vddd} {start24+width(24)+0.5n} 0)
RD24   DS24   D24      50
VD25   DS25   0        PWL(0 0 {start25} 0 {start25+0.5n} {vddd} {start25+width(25)} {vddd} {start25+width(25)+0.5n} 0)
RD25   DS25   D25      50
VD26   DS26   0        PWL(0 0 {start26} 0 {start26+0.5n} {vddd} {start26+width(26)} {vddd} {start26+width(26)+0.5n} 0)
RD26   DS26   D26      50
VD27   DS27   0        PWL(0 0 {start27} 0 {start27+0.5n} {vddd} {start27+width(27)} {vddd} {start27+width(27)+0.5n} 0)
RD27   DS27   D27      50
VD28   DS28   0        PWL(0 0 {start28} 0 {start28+0.5n} {vddd} {start28+width(28)} {vddd} {start28+width(28)+0.5n} 0)
RD28   DS28   D28      50
VD29   DS29   0        PWL(0 0 {start29} 0 {start29+0.5n} {vddd} {start29+width(29)} {vddd} {start29+width(29)+0.5n} 0)
RD29   DS29   D29      50
VD30   DS30   0        PWL(0 0 {start30} 0 {start30+0.5n} {vddd} {start30+width(30)} {vddd} {start30+width(30)+0.5n} 0)
RD30   DS30   D30      50
VD31   DS31   0        PWL(0 0 {start31} 0 {start31+0.5n} {vddd} {start31+width(31)} {vddd} {start31+width(31)+0.5n} 0)
RD31   DS31   D31      50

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
save v(xcore.vh) v(dco_clk)
tran 5n $&stop 0 4n
wrdata dco_codes.txt v(xcore.vh) v(dco_clk)
echo "settle $&settle first $&first growth $&growth codes 32 order interleaved" > dco_codes_sweep.txt
rusage time
.endc
.end
