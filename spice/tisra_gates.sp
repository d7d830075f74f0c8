* ============================================================================
* tisra_gates.sp : tap switch gate drivers
* ============================================================================
.subckt tisra_gates
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+ S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31
+ SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15
+ SB16 SB17 SB18 SB19 SB20 SB21 SB22 SB23 SB24 SB25 SB26 SB27 SB28 SB29 SB30 SB31
+ VDDS VSS
XIB0   SB0   D0   VDDS VSS sg13g2_inv_1
XIS0   S0    SB0   VDDS VSS sg13g2_inv_1
XIB1   SB1   D1   VDDS VSS sg13g2_inv_1
XIS1   S1    SB1   VDDS VSS sg13g2_inv_1
XIB2   SB2   D2   VDDS VSS sg13g2_inv_1
XIS2   S2    SB2   VDDS VSS sg13g2_inv_1
XIB3   SB3   D3   VDDS VSS sg13g2_inv_1
XIS3   S3    SB3   VDDS VSS sg13g2_inv_1
XIB4   SB4   D4   VDDS VSS sg13g2_inv_1
XIS4   S4    SB4   VDDS VSS sg13g2_inv_1
XIB5   SB5   D5   VDDS VSS sg13g2_inv_1
XIS5   S5    SB5   VDDS VSS sg13g2_inv_1
XIB6   SB6   D6   VDDS VSS sg13g2_inv_1
XIS6   S6    SB6   VDDS VSS sg13g2_inv_1
XIB7   SB7   D7   VDDS VSS sg13g2_inv_1
XIS7   S7    SB7   VDDS VSS sg13g2_inv_1
XIB8   SB8   D8   VDDS VSS sg13g2_inv_1
XIS8   S8    SB8   VDDS VSS sg13g2_inv_1
XIB9   SB9   D9   VDDS VSS sg13g2_inv_1
XIS9   S9    SB9   VDDS VSS sg13g2_inv_1
XIB10  SB10  D10  VDDS VSS sg13g2_inv_1
XIS10  S10   SB10  VDDS VSS sg13g2_inv_1
XIB11  SB11  D11  VDDS VSS sg13g2_inv_1
XIS11  S11   SB11  VDDS VSS sg13g2_inv_1
XIB12  SB12  D12  VDDS VSS sg13g2_inv_1
XIS12  S12   SB12  VDDS VSS sg13g2_inv_1
XIB13  SB13  D13  VDDS VSS sg13g2_inv_1
XIS13  S13   SB13  VDDS VSS sg13g2_inv_1
XIB14  SB14  D14  VDDS VSS sg13g2_inv_1
XIS14  S14   SB14  VDDS VSS sg13g2_inv_1
XIB15  SB15  D15  VDDS VSS sg13g2_inv_1
XIS15  S15   SB15  VDDS VSS sg13g2_inv_1
XIB16  SB16  D16  VDDS VSS sg13g2_inv_1
XIS16  S16   SB16  VDDS VSS sg13g2_inv_1
XIB17  SB17  D17  VDDS VSS sg13g2_inv_1
XIS17  S17   SB17  VDDS VSS sg13g2_inv_1
XIB18  SB18  D18  VDDS VSS sg13g2_inv_1
XIS18  S18   SB18  VDDS VSS sg13g2_inv_1
XIB19  SB19  D19  VDDS VSS sg13g2_inv_1
XIS19  S19   SB19  VDDS VSS sg13g2_inv_1
XIB20  SB20  D20  VDDS VSS sg13g2_inv_1
XIS20  S20   SB20  VDDS VSS sg13g2_inv_1
XIB21  SB21  D21  VDDS VSS sg13g2_inv_1
XIS21  S21   SB21  VDDS VSS sg13g2_inv_1
XIB22  SB22  D22  VDDS VSS sg13g2_inv_1
XIS22  S22   SB22  VDDS VSS sg13g2_inv_1
XIB23  SB23  D23  VDDS VSS sg13g2_inv_1
XIS23  S23   SB23  VDDS VSS sg13g2_inv_1
XIB24  SB24  D24  VDDS VSS sg13g2_inv_1
XIS24  S24   SB24  VDDS VSS sg13g2_inv_1
XIB25  SB25  D25  VDDS VSS sg13g2_inv_1
XIS25  S25   SB25  VDDS VSS sg13g2_inv_1
XIB26  SB26  D26  VDDS VSS sg13g2_inv_1
XIS26  S26   SB26  VDDS VSS sg13g2_inv_1
XIB27  SB27  D27  VDDS VSS sg13g2_inv_1
XIS27  S27   SB27  VDDS VSS sg13g2_inv_1
XIB28  SB28  D28  VDDS VSS sg13g2_inv_1
XIS28  S28   SB28  VDDS VSS sg13g2_inv_1
XIB29  SB29  D29  VDDS VSS sg13g2_inv_1
XIS29  S29   SB29  VDDS VSS sg13g2_inv_1
XIB30  SB30  D30  VDDS VSS sg13g2_inv_1
XIS30  S30   SB30  VDDS VSS sg13g2_inv_1
XIB31  SB31  D31  VDDS VSS sg13g2_inv_1
XIS31  S31   SB31  VDDS VSS sg13g2_inv_1
.ends tisra_gates
