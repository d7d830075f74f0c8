* ============================================================================
* tisra_array.sp : tapped rppd half array with drive-end switches
* ============================================================================
.subckt tisra_array A B
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+ S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31
+ SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15
+ SB16 SB17 SB18 SB19 SB20 SB21 SB22 SB23 SB24 SB25 SB26 SB27 SB28 SB29 SB30 SB31
+ VDDA VSS

* ----------------------------------------------------------------------------
* resistor string
* ----------------------------------------------------------------------------
* Every unit is 1 um wide. At code 17 the whole path holds about 540 um2 of
* rppd, so the kit figure of 1.5 %um gives a path sigma near 0.08 %, and the
* DCO against replica difference stays under 0.35 % at 3 sigma. Wider units
* would add substrate capacitance along the path for little gain.
* Lengths include the 2 x 35 Ohm heads of each unit. They are 10 % shorter
* than the schematic alone would need, because the drawn core adds about
* 110 fF of wiring to each plate and 100 fF to each drive end. On the
* extracted core the slow corner, whose DCO needs the least resistance, then
* locks above the bottom rail, and the fast corner's filter code stays below 31.
XRB1   B     base1 VSS rppd w=1u l=46.67u
XRB2   base1 base2 VSS rppd w=1u l=46.67u
XRB3   base2 base3 VSS rppd w=1u l=46.67u
XRB4   base3 T0    VSS rppd w=1u l=46.67u
XR0    T0    T1    VSS rppd w=1u l=3.20u
XR1    T1    T2    VSS rppd w=1u l=3.25u
XR2    T2    T3    VSS rppd w=1u l=3.32u
XR3    T3    T4    VSS rppd w=1u l=3.39u
XR4    T4    T5    VSS rppd w=1u l=3.45u
XR5    T5    T6    VSS rppd w=1u l=3.52u
XR6    T6    T7    VSS rppd w=1u l=3.58u
XR7    T7    T8    VSS rppd w=1u l=3.65u
XR8    T8    T9    VSS rppd w=1u l=3.72u
XR9    T9    T10   VSS rppd w=1u l=3.80u
XR10   T10   T11   VSS rppd w=1u l=3.87u
XR11   T11   T12   VSS rppd w=1u l=3.94u
XR12   T12   T13   VSS rppd w=1u l=4.02u
XR13   T13   T14   VSS rppd w=1u l=4.10u
XR14   T14   T15   VSS rppd w=1u l=4.18u
XR15   T15   T16   VSS rppd w=1u l=4.25u
XR16   T16   T17   VSS rppd w=1u l=4.33u
XR17   T17   T18   VSS rppd w=1u l=4.41u
XR18   T18   T19   VSS rppd w=1u l=4.50u
XR19   T19   T20   VSS rppd w=1u l=4.58u
XR20   T20   T21   VSS rppd w=1u l=4.67u
XR21   T21   T22   VSS rppd w=1u l=4.76u
XR22   T22   T23   VSS rppd w=1u l=4.85u
XR23   T23   T24   VSS rppd w=1u l=4.94u
XR24   T24   T25   VSS rppd w=1u l=5.03u
XR25   T25   T26   VSS rppd w=1u l=5.13u
XR26   T26   T27   VSS rppd w=1u l=5.22u
XR27   T27   T28   VSS rppd w=1u l=5.33u
XR28   T28   T29   VSS rppd w=1u l=5.43u
XR29   T29   T30   VSS rppd w=1u l=5.53u
XR30   T30   T31   VSS rppd w=1u l=5.63u

* ----------------------------------------------------------------------------
* tap switches
* ----------------------------------------------------------------------------
* The PMOS carries the current when A is at VH and the NMOS when A is at VSS,
* so both see a full gate drive. About 1.4 kOhm per path pair at tt.
XN0    A    S0    T0   VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP0    A    SB0   T0   VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN1    A    S1    T1   VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP1    A    SB1   T1   VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN2    A    S2    T2   VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP2    A    SB2   T2   VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN3    A    S3    T3   VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP3    A    SB3   T3   VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN4    A    S4    T4   VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP4    A    SB4   T4   VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN5    A    S5    T5   VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP5    A    SB5   T5   VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN6    A    S6    T6   VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP6    A    SB6   T6   VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN7    A    S7    T7   VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP7    A    SB7   T7   VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN8    A    S8    T8   VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP8    A    SB8   T8   VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN9    A    S9    T9   VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP9    A    SB9   T9   VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN10   A    S10   T10  VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP10   A    SB10  T10  VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN11   A    S11   T11  VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP11   A    SB11  T11  VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN12   A    S12   T12  VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP12   A    SB12  T12  VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN13   A    S13   T13  VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP13   A    SB13  T13  VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN14   A    S14   T14  VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP14   A    SB14  T14  VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN15   A    S15   T15  VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP15   A    SB15  T15  VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN16   A    S16   T16  VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP16   A    SB16  T16  VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN17   A    S17   T17  VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP17   A    SB17  T17  VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN18   A    S18   T18  VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP18   A    SB18  T18  VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN19   A    S19   T19  VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP19   A    SB19  T19  VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN20   A    S20   T20  VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP20   A    SB20  T20  VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN21   A    S21   T21  VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP21   A    SB21  T21  VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN22   A    S22   T22  VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP22   A    SB22  T22  VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN23   A    S23   T23  VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP23   A    SB23  T23  VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN24   A    S24   T24  VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP24   A    SB24  T24  VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN25   A    S25   T25  VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP25   A    SB25  T25  VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN26   A    S26   T26  VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP26   A    SB26  T26  VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN27   A    S27   T27  VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP27   A    SB27  T27  VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN28   A    S28   T28  VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP28   A    SB28  T28  VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN29   A    S29   T29  VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP29   A    SB29  T29  VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN30   A    S30   T30  VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP30   A    SB30  T30  VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN31   A    S31   T31  VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP31   A    SB31  T31  VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends tisra_array
