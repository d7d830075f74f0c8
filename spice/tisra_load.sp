* ============================================================================
* tisra_load.sp : input stages of both comparators at half current
* ============================================================================
.subckt tisra_load IN REFP REFN BIAS_N BIAS_P VDDA VSS

* ----------------------------------------------------------------------------
* NMOS input stage
* ----------------------------------------------------------------------------
* tail, two of the comparator's four units
XNT1  NTAIL BIAS_N VSS   VSS   sg13_lv_nmos w=2u   l=2u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XNT2  NTAIL BIAS_N VSS   VSS   sg13_lv_nmos w=2u   l=2u as=0.68p ad=0.68p ps=4.68u  pd=4.68u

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
.ends tisra_load
