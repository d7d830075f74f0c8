* ============================================================================
* tisra_load.sp : unused copy of both comparator input stages
* ============================================================================
.subckt tisra_load IN REFP REFN BIAS_N BIAS_P VDDA VSS

* NMOS input stage, as in tisra_comp_n
XNT1  NTAIL BIAS_N VSS   VSS   sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XNT2  NTAIL BIAS_N VSS   VSS   sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XNT3  NTAIL BIAS_N VSS   VSS   sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XNT4  NTAIL BIAS_N VSS   VSS   sg13_lv_nmos w=2u  l=2u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XN1   NX    IN     NTAIL VSS   sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XN2   ND    REFP   NTAIL VSS   sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XNL1  NX    ND     VDDA  VDDA  sg13_lv_pmos w=1u  l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XNL2  NX    ND     VDDA  VDDA  sg13_lv_pmos w=1u  l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XNL3  NX    ND     VDDA  VDDA  sg13_lv_pmos w=1u  l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XNLX  NX    NX     VDDA  VDDA  sg13_lv_pmos w=1u  l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XNLD1 ND    ND     VDDA  VDDA  sg13_lv_pmos w=1u  l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XNLD2 ND    ND     VDDA  VDDA  sg13_lv_pmos w=1u  l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XNLD3 ND    ND     VDDA  VDDA  sg13_lv_pmos w=1u  l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XNLD4 ND    ND     VDDA  VDDA  sg13_lv_pmos w=1u  l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* PMOS input stage, as in tisra_comp_p
XPT1  PTAIL BIAS_P VDDA  VDDA  sg13_lv_pmos w=4u  l=2u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XPT2  PTAIL BIAS_P VDDA  VDDA  sg13_lv_pmos w=4u  l=2u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XPT3  PTAIL BIAS_P VDDA  VDDA  sg13_lv_pmos w=4u  l=2u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XPT4  PTAIL BIAS_P VDDA  VDDA  sg13_lv_pmos w=4u  l=2u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XP1   PD    IN     PTAIL PTAIL sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XP2   PX    REFN   PTAIL PTAIL sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XPL1  PX    PD     VSS   VSS   sg13_lv_nmos w=1u  l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XPL2  PX    PD     VSS   VSS   sg13_lv_nmos w=1u  l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XPL3  PX    PD     VSS   VSS   sg13_lv_nmos w=1u  l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XPL4  PX    PD     VSS   VSS   sg13_lv_nmos w=1u  l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XPLX  PX    PX     VSS   VSS   sg13_lv_nmos w=1u  l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XPLD1 PD    PD     VSS   VSS   sg13_lv_nmos w=1u  l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XPLD2 PD    PD     VSS   VSS   sg13_lv_nmos w=1u  l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XPLD3 PD    PD     VSS   VSS   sg13_lv_nmos w=1u  l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XPLD4 PD    PD     VSS   VSS   sg13_lv_nmos w=1u  l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XPLD5 PD    PD     VSS   VSS   sg13_lv_nmos w=1u  l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
.ends tisra_load
