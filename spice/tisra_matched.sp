* ============================================================================
* tisra_matched.sp : drawn core, every device that sets the pole
* ============================================================================
.subckt tisra_matched DP DN P N UP_TRIP DOWN_TRIP
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+ S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31
+ SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15
+ SB16 SB17 SB18 SB19 SB20 SB21 SB22 SB23 SB24 SB25 SB26 SB27 SB28 SB29 SB30 SB31
+ RDP RDN REP_OUTP REP_OUTN
+ RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 RS8 RS9 RS10 RS11 RS12 RS13 RS14 RS15
+ RS16 RS17 RS18 RS19 RS20 RS21 RS22 RS23 RS24 RS25 RS26 RS27 RS28 RS29 RS30 RS31
+ RSB0 RSB1 RSB2 RSB3 RSB4 RSB5 RSB6 RSB7 RSB8 RSB9 RSB10 RSB11 RSB12 RSB13 RSB14 RSB15
+ RSB16 RSB17 RSB18 RSB19 RSB20 RSB21 RSB22 RSB23 RSB24 RSB25 RSB26 RSB27 RSB28 RSB29 RSB30 RSB31
+ VREFP VREFN BIAS_N BIAS_P EN VDDA VSS

* ----------------------------------------------------------------------------
* DCO timing network
* ----------------------------------------------------------------------------
XAP DP P
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+ S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31
+ SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15
+ SB16 SB17 SB18 SB19 SB20 SB21 SB22 SB23 SB24 SB25 SB26 SB27 SB28 SB29 SB30 SB31
+ VDDA VSS tisra_array
XAN DN N
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+ S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31
+ SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15
+ SB16 SB17 SB18 SB19 SB20 SB21 SB22 SB23 SB24 SB25 SB26 SB27 SB28 SB29 SB30 SB31
+ VDDA VSS tisra_array
XC  P N tisra_cap

* both thresholds sense P, node N carries the same input devices unused
XCN P VREFP UP_TRIP   BIAS_N EN VDDA VSS tisra_comp_n
XCP P VREFN DOWN_TRIP BIAS_P EN VDDA VSS tisra_comp_p
XL  N VREFP VREFN BIAS_N BIAS_P VDDA VSS tisra_load

* ----------------------------------------------------------------------------
* replica timing network
* ----------------------------------------------------------------------------
XRAP RDP REP_OUTP
+ RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 RS8 RS9 RS10 RS11 RS12 RS13 RS14 RS15
+ RS16 RS17 RS18 RS19 RS20 RS21 RS22 RS23 RS24 RS25 RS26 RS27 RS28 RS29 RS30 RS31
+ RSB0 RSB1 RSB2 RSB3 RSB4 RSB5 RSB6 RSB7 RSB8 RSB9 RSB10 RSB11 RSB12 RSB13 RSB14 RSB15
+ RSB16 RSB17 RSB18 RSB19 RSB20 RSB21 RSB22 RSB23 RSB24 RSB25 RSB26 RSB27 RSB28 RSB29 RSB30 RSB31
+ VDDA VSS tisra_array
XRAN RDN REP_OUTN
+ RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 RS8 RS9 RS10 RS11 RS12 RS13 RS14 RS15
+ RS16 RS17 RS18 RS19 RS20 RS21 RS22 RS23 RS24 RS25 RS26 RS27 RS28 RS29 RS30 RS31
+ RSB0 RSB1 RSB2 RSB3 RSB4 RSB5 RSB6 RSB7 RSB8 RSB9 RSB10 RSB11 RSB12 RSB13 RSB14 RSB15
+ RSB16 RSB17 RSB18 RSB19 RSB20 RSB21 RSB22 RSB23 RSB24 RSB25 RSB26 RSB27 RSB28 RSB29 RSB30 RSB31
+ VDDA VSS tisra_array
XRC  REP_OUTP REP_OUTN tisra_cap_replica

* The DCO carries both comparators on P and one load copy on N. The replica
* gives each plate a load copy, so its two plates match as the DCO's do.
XRLP REP_OUTP VREFP VREFN BIAS_N BIAS_P VDDA VSS tisra_load
XRLN REP_OUTN VREFP VREFN BIAS_N BIAS_P VDDA VSS tisra_load
.ends tisra_matched
