* ============================================================================
* tisra_load.sp : input stages of both comparators at half current
* ============================================================================
.subckt tisra_load IN REFP REFN BIAS_N BIAS_P VDDA VSS

* ----------------------------------------------------------------------------
* NMOS input stage
* ----------------------------------------------------------------------------
* tail, two of the comparator's four units
* The units are 3 % wider than the comparator's. That makes up for the drop
* across the switches above them, and for the comparators' short enable
* switch, which raised their tail current by up to 2.5 %. The copy then
* matches them at least as well as before at tt and slow.
XNT1  NSINK BIAS_N VSS   VSS   sg13_lv_nmos w=2.06u l=2u as=0.7p  ad=0.7p  ps=4.8u   pd=4.8u
XNT2  NSINK BIAS_N VSS   VSS   sg13_lv_nmos w=2.06u l=2u as=0.7p  ad=0.7p  ps=4.8u   pd=4.8u

* tail switches, open in power-down
* BIAS_N sits only 0.2 V to 0.35 V above VSS, so the tail leaked 28 nA at the
* fast corner with its gate clamped. The switches sit above the tail, where
* their drop changes its current least. Two 4 um devices in series cost 0.8 %
* of it at slow, and the copy then draws 2.8 nA at fast in power-down.
XNS1  NTAIL ENABLE NMID  VSS   sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNS2  NMID  ENABLE NSINK VSS   sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair, as in tisra_comp_n
* Kept at full size, because the gate's overlap and depletion charge set the
* capacitance below the trip and do not scale with the current.
XN1   NX    IN     NTAIL VSS   sg13_lv_nmos w=16u  l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XN2   ND    REFP   NTAIL VSS   sg13_lv_nmos w=16u  l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* mirror load, 0.5u/1u units
* Half-width units at half the current hold NX and ND at the comparator's
* levels, so the Miller and triode charge on IN above VREFP stay alike.
XNL1  NX    ND     VDDA  VDDA  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XNL2  NX    ND     VDDA  VDDA  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XNL3  NX    ND     VDDA  VDDA  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XNLX  NX    NX     VDDA  VDDA  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XNLD1 ND    ND     VDDA  VDDA  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XNLD2 ND    ND     VDDA  VDDA  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XNLD3 ND    ND     VDDA  VDDA  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XNLD4 ND    ND     VDDA  VDDA  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* ----------------------------------------------------------------------------
* PMOS input stage
* ----------------------------------------------------------------------------
* tail, two of the comparator's four units
XPT1  PTAIL BIAS_P VDDA  VDDA  sg13_lv_pmos w=4u   l=2u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XPT2  PTAIL BIAS_P VDDA  VDDA  sg13_lv_pmos w=4u   l=2u as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* input pair, as in tisra_comp_p
* The pair's channel charge below VREFN follows its current, so this stage
* reads low there by about 3 fF to 5 fF.
XP1   PD    IN     PTAIL PTAIL sg13_lv_pmos w=16u  l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XP2   PX    REFN   PTAIL PTAIL sg13_lv_pmos w=16u  l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* mirror load, 0.5u/1u units
XPL1  PX    PD     VSS   VSS   sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XPL2  PX    PD     VSS   VSS   sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XPL3  PX    PD     VSS   VSS   sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XPL4  PX    PD     VSS   VSS   sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XPLX  PX    PX     VSS   VSS   sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XPLD1 PD    PD     VSS   VSS   sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XPLD2 PD    PD     VSS   VSS   sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XPLD3 PD    PD     VSS   VSS   sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XPLD4 PD    PD     VSS   VSS   sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XPLD5 PD    PD     VSS   VSS   sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* ----------------------------------------------------------------------------
* Local enable
* ----------------------------------------------------------------------------
* The copy has no enable pin, so ENABLE is taken from the bias itself. While
* the bias runs, the PMOS sources three times what the NMOS sinks and holds
* ENABLE within 35 mV of VDDA. With BIAS_P at VDDA in power-down the NMOS holds
* it at VSS. The pair draws 23 nA at slow and 49 nA at fast.
XENP  ENABLE BIAS_P VDDA VDDA  sg13_lv_pmos w=0.5u  l=4u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XENN  ENABLE BIAS_N VSS  VSS   sg13_lv_nmos w=0.15u l=12u as=0.05p ad=0.05p ps=0.98u pd=0.98u
.ends tisra_load
