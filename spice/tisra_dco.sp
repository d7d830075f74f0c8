* ============================================================================
* tisra_dco.sp : relaxation DCO control around the drawn core
* ============================================================================
.subckt tisra_dco VH EN DCO_EN DCO_CLK
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+ S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31
+ SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15
+ SB16 SB17 SB18 SB19 SB20 SB21 SB22 SB23 SB24 SB25 SB26 SB27 SB28 SB29 SB30 SB31
+ DP DN UP_TRIP DOWN_TRIP VDDS VDDA VSS

* tap selects
XG
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+ S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31
+ SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15
+ SB16 SB17 SB18 SB19 SB20 SB21 SB22 SB23 SB24 SB25 SB26 SB27 SB28 SB29 SB30 SB31
+ VDDS VSS tisra_gates

XB  DIR DRIVE_EN EN DP DN VH VDDA VSS tisra_bridge

* control on VDDA
* The latch regenerates at every reversal. Fed from VDDS through the header,
* it stopped ngspice with a time step too small about once every 20 us, with
* or without decoupling on VDDS, so it sits on VDDA with the bridge logic.
XCTL UP_TRIP DOWN_TRIP DCO_EN EN DIR DRIVE_EN DCO_CLK VDDA VSS tisra_dco_ctl

* wire loads, comparator outputs to the control
XW1 UP_TRIP   VSS cparasitic c=5f
XW2 DOWN_TRIP VSS cparasitic c=5f
.ends tisra_dco
