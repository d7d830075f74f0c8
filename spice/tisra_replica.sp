* ============================================================================
* tisra_replica.sp : replica drive around the drawn core
* ============================================================================
.subckt tisra_replica REP_IN
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31
+ RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 RS8 RS9 RS10 RS11 RS12 RS13 RS14 RS15
+ RS16 RS17 RS18 RS19 RS20 RS21 RS22 RS23 RS24 RS25 RS26 RS27 RS28 RS29 RS30 RS31
+ RSB0 RSB1 RSB2 RSB3 RSB4 RSB5 RSB6 RSB7 RSB8 RSB9 RSB10 RSB11 RSB12 RSB13 RSB14 RSB15
+ RSB16 RSB17 RSB18 RSB19 RSB20 RSB21 RSB22 RSB23 RSB24 RSB25 RSB26 RSB27 RSB28 RSB29 RSB30 RSB31
+ RDP RDN VH EN VDDS VDDA VSS

* direction and bridge
XDIR   dir REP_IN VDDA VSS sg13g2_buf_1
XBR    dir EN EN RDP RDN VH VDDA VSS tisra_bridge

* tap selects
XGATES
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31
+ RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 RS8 RS9 RS10 RS11 RS12 RS13 RS14 RS15
+ RS16 RS17 RS18 RS19 RS20 RS21 RS22 RS23 RS24 RS25 RS26 RS27 RS28 RS29 RS30 RS31
+ RSB0 RSB1 RSB2 RSB3 RSB4 RSB5 RSB6 RSB7 RSB8 RSB9 RSB10 RSB11 RSB12 RSB13 RSB14 RSB15
+ RSB16 RSB17 RSB18 RSB19 RSB20 RSB21 RSB22 RSB23 RSB24 RSB25 RSB26 RSB27 RSB28 RSB29 RSB30 RSB31
+ VDDS VSS tisra_gates
.ends tisra_replica
