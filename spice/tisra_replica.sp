* ============================================================================
* tisra_replica.sp : replica of the DCO timing network
* ============================================================================
.subckt tisra_replica REP_IN REP_OUTP REP_OUTN
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31
+ VH VREFP VREFN BIAS_N BIAS_P EN VDDS VDDA VSS

* ----------------------------------------------------------------------------
* direction and bridge
* ----------------------------------------------------------------------------
XDIR   dir REP_IN VDDA VSS sg13g2_buf_1
XBR    dir EN EN dp dn VH VDDA VSS tisra_bridge

* ----------------------------------------------------------------------------
* timing network
* ----------------------------------------------------------------------------
XGATES
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15
+ sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23 sb24 sb25 sb26 sb27 sb28 sb29 sb30 sb31
+ VDDS VSS tisra_gates
XARRP  dp REP_OUTP
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15
+ sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23 sb24 sb25 sb26 sb27 sb28 sb29 sb30 sb31
+ VDDA VSS tisra_array
XARRN  dn REP_OUTN
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15
+ sb16 sb17 sb18 sb19 sb20 sb21 sb22 sb23 sb24 sb25 sb26 sb27 sb28 sb29 sb30 sb31
+ VDDA VSS tisra_array
XCAP   REP_OUTP REP_OUTN tisra_cap

* ----------------------------------------------------------------------------
* comparator input loads
* ----------------------------------------------------------------------------
* The DCO carries both comparators on P and one load copy on N. Here both
* outputs get a load copy, so the two plates match as they do in the DCO.
XLDP   REP_OUTP VREFP VREFN BIAS_N BIAS_P VDDA VSS tisra_load
XLDN   REP_OUTN VREFP VREFN BIAS_N BIAS_P VDDA VSS tisra_load
.ends tisra_replica
