* ============================================================================
* tisra_load.sp : unused copy of both comparator input stages
* ============================================================================
.subckt tisra_load IN REFP REFN BIAS_N BIAS_P VDDA VSS

* NMOS input stage
XNT1 NTAIL  BIAS_N VSS   VSS  sg13_lv_nmos w=2u   l=2u   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XNT2 NTAIL  BIAS_N VSS   VSS  sg13_lv_nmos w=2u   l=2u   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XN1  NLEFT  IN     NTAIL VSS  sg13_lv_nmos w=12u  l=4u   as=4.08p  ad=4.08p  ps=24.68u pd=24.68u
XN2  NRIGHT REFP   NTAIL VSS  sg13_lv_nmos w=12u  l=4u   as=4.08p  ad=4.08p  ps=24.68u pd=24.68u
XND1 NLEFT  NLEFT  VDDA  VDDA sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u  pd=1.88u
XND2 NRIGHT NRIGHT VDDA  VDDA sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u  pd=1.88u
XNX1 NLEFT  NRIGHT VDDA  VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XNX2 NRIGHT NLEFT  VDDA  VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* PMOS input stage
XPT1 PTAIL  BIAS_P VDDA  VDDA  sg13_lv_pmos w=4u    l=2u   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XPT2 PTAIL  BIAS_P VDDA  VDDA  sg13_lv_pmos w=4u    l=2u   as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XP1  PLEFT  IN     PTAIL PTAIL sg13_lv_pmos w=5u    l=3u   as=1.7p   ad=1.7p   ps=10.68u pd=10.68u
XP2  PRIGHT REFN   PTAIL PTAIL sg13_lv_pmos w=5u    l=3u   as=1.7p   ad=1.7p   ps=10.68u pd=10.68u
XPD1 PLEFT  PLEFT  VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XPD2 PRIGHT PRIGHT VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XPX1 PLEFT  PRIGHT VSS   VSS   sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u  pd=0.98u
XPX2 PRIGHT PLEFT  VSS   VSS   sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u  pd=0.98u
.ends tisra_load
