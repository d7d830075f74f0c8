TISRA-LOCK DCO period at each of the 32 codes
* ============================================================================
* dco_codes.sp : DCO period against code
* ============================================================================
.param vdd=1.2 vddd=1.2 window=2.6u

* supplies, references and bias
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VRP  REFP_SRC 0 0.78
RRP  REFP_SRC VREFP 20k
CRP  VREFP 0 2p
VRN  REFN_SRC 0 0.42
RRN  REFN_SRC VREFN 20k
CRN  VREFN 0 2p
IBIAS VDDA IBIAS 1u
RBIAS VDDA IBIAS 10meg

* enables from the logic, powered up after 50 ns from a clean operating point
VEN  EN_SRC 0 PWL(0 0 50n 0 50.5n {vddd})
REN  EN_SRC EN 50
VDEN DEN_SRC 0 PWL(0 0 50n 0 50.5n {vddd})
RDEN DEN_SRC DCO_EN 50

* one-hot code, each held for one window, 50 Ohm with 0.5 ns edges
VD0 DS0 0 PWL(0 {vddd} {window} {vddd} {window+0.5n} 0)
RD0 DS0 D0 50
VD1 DS1 0 PWL(0 0 {1*window} 0 {1*window+0.5n} {vddd} {2*window} {vddd} {2*window+0.5n} 0)
RD1 DS1 D1 50
VD2 DS2 0 PWL(0 0 {2*window} 0 {2*window+0.5n} {vddd} {3*window} {vddd} {3*window+0.5n} 0)
RD2 DS2 D2 50
VD3 DS3 0 PWL(0 0 {3*window} 0 {3*window+0.5n} {vddd} {4*window} {vddd} {4*window+0.5n} 0)
RD3 DS3 D3 50
VD4 DS4 0 PWL(0 0 {4*window} 0 {4*window+0.5n} {vddd} {5*window} {vddd} {5*window+0.5n} 0)
RD4 DS4 D4 50
VD5 DS5 0 PWL(0 0 {5*window} 0 {5*window+0.5n} {vddd} {6*window} {vddd} {6*window+0.5n} 0)
RD5 DS5 D5 50
VD6 DS6 0 PWL(0 0 {6*window} 0 {6*window+0.5n} {vddd} {7*window} {vddd} {7*window+0.5n} 0)
RD6 DS6 D6 50
VD7 DS7 0 PWL(0 0 {7*window} 0 {7*window+0.5n} {vddd} {8*window} {vddd} {8*window+0.5n} 0)
RD7 DS7 D7 50
VD8 DS8 0 PWL(0 0 {8*window} 0 {8*window+0.5n} {vddd} {9*window} {vddd} {9*window+0.5n} 0)
RD8 DS8 D8 50
VD9 DS9 0 PWL(0 0 {9*window} 0 {9*window+0.5n} {vddd} {10*window} {vddd} {10*window+0.5n} 0)
RD9 DS9 D9 50
VD10 DS10 0 PWL(0 0 {10*window} 0 {10*window+0.5n} {vddd} {11*window} {vddd} {11*window+0.5n} 0)
RD10 DS10 D10 50
VD11 DS11 0 PWL(0 0 {11*window} 0 {11*window+0.5n} {vddd} {12*window} {vddd} {12*window+0.5n} 0)
RD11 DS11 D11 50
VD12 DS12 0 PWL(0 0 {12*window} 0 {12*window+0.5n} {vddd} {13*window} {vddd} {13*window+0.5n} 0)
RD12 DS12 D12 50
VD13 DS13 0 PWL(0 0 {13*window} 0 {13*window+0.5n} {vddd} {14*window} {vddd} {14*window+0.5n} 0)
RD13 DS13 D13 50
VD14 DS14 0 PWL(0 0 {14*window} 0 {14*window+0.5n} {vddd} {15*window} {vddd} {15*window+0.5n} 0)
RD14 DS14 D14 50
VD15 DS15 0 PWL(0 0 {15*window} 0 {15*window+0.5n} {vddd} {16*window} {vddd} {16*window+0.5n} 0)
RD15 DS15 D15 50
VD16 DS16 0 PWL(0 0 {16*window} 0 {16*window+0.5n} {vddd} {17*window} {vddd} {17*window+0.5n} 0)
RD16 DS16 D16 50
VD17 DS17 0 PWL(0 0 {17*window} 0 {17*window+0.5n} {vddd} {18*window} {vddd} {18*window+0.5n} 0)
RD17 DS17 D17 50
VD18 DS18 0 PWL(0 0 {18*window} 0 {18*window+0.5n} {vddd} {19*window} {vddd} {19*window+0.5n} 0)
RD18 DS18 D18 50
VD19 DS19 0 PWL(0 0 {19*window} 0 {19*window+0.5n} {vddd} {20*window} {vddd} {20*window+0.5n} 0)
RD19 DS19 D19 50
VD20 DS20 0 PWL(0 0 {20*window} 0 {20*window+0.5n} {vddd} {21*window} {vddd} {21*window+0.5n} 0)
RD20 DS20 D20 50
VD21 DS21 0 PWL(0 0 {21*window} 0 {21*window+0.5n} {vddd} {22*window} {vddd} {22*window+0.5n} 0)
RD21 DS21 D21 50
VD22 DS22 0 PWL(0 0 {22*window} 0 {22*window+0.5n} {vddd} {23*window} {vddd} {23*window+0.5n} 0)
RD22 DS22 D22 50
VD23 DS23 0 PWL(0 0 {23*window} 0 {23*window+0.5n} {vddd} {24*window} {vddd} {24*window+0.5n} 0)
RD23 DS23 D23 50
VD24 DS24 0 PWL(0 0 {24*window} 0 {24*window+0.5n} {vddd} {25*window} {vddd} {25*window+0.5n} 0)
RD24 DS24 D24 50
VD25 DS25 0 PWL(0 0 {25*window} 0 {25*window+0.5n} {vddd} {26*window} {vddd} {26*window+0.5n} 0)
RD25 DS25 D25 50
VD26 DS26 0 PWL(0 0 {26*window} 0 {26*window+0.5n} {vddd} {27*window} {vddd} {27*window+0.5n} 0)
RD26 DS26 D26 50
VD27 DS27 0 PWL(0 0 {27*window} 0 {27*window+0.5n} {vddd} {28*window} {vddd} {28*window+0.5n} 0)
RD27 DS27 D27 50
VD28 DS28 0 PWL(0 0 {28*window} 0 {28*window+0.5n} {vddd} {29*window} {vddd} {29*window+0.5n} 0)
RD28 DS28 D28 50
VD29 DS29 0 PWL(0 0 {29*window} 0 {29*window+0.5n} {vddd} {30*window} {vddd} {30*window+0.5n} 0)
RD29 DS29 D29 50
VD30 DS30 0 PWL(0 0 {30*window} 0 {30*window+0.5n} {vddd} {31*window} {vddd} {31*window+0.5n} 0)
RD30 DS30 D30 50
VD31 DS31 0 PWL(0 0 {31*window} 0 {31*window+0.5n} {vddd} {32*window} {vddd} {32*window+0.5n} 0)
RD31 DS31 D31 50

* core blocks that the DCO needs
XBIAS IBIAS BIAS_N BIAS_P EN VDDA 0 tisra_bias
XHDR  EN VDDA VDDS 0 tisra_header
XDRV  VREFP VH BIAS_N EN VDDA 0 tisra_drive
XDCO VH VREFP VREFN BIAS_N BIAS_P EN DCO_EN DCO_CLK
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31
+ VDDS VDDA 0 tisra_dco

* the logic's input cell on DCO_CLK, and the replica's bridge on VH
XLOAD DCO_CLK_L DCO_CLK VDDD 0 sg13g2_buf_1
XREPB 0 EN EN REP_DP REP_DN VH VDDA 0 tisra_bridge
XREPC REP_DP REP_DN tisra_cap

.control
save v(dco_clk)
tran 5n 83.2u 0 10n
wrdata dco_clk.txt v(dco_clk)
rusage totcputime
.endc
.end
