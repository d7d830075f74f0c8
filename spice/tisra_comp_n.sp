* ============================================================================
* tisra_comp_n.sp : continuous-time comparator, NMOS input pair
* ============================================================================
.subckt tisra_comp_n IN REF OUT BIAS_N EN VDDA VSS

* enable inverter
XMEP ENB EN VDDA VDDA sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEN ENB EN VSS  VSS  sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tails, 1 uA units behind the enable switch
XMS  FOOT  EN     VSS  VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT1 TAIL1 BIAS_N FOOT VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT2 TAIL1 BIAS_N FOOT VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT3 TAIL2 BIAS_N FOOT VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT4 TAIL2 BIAS_N FOOT VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair
* 48 um2 per device holds the offset sigma near 0.8 mV
XM1 LEFT1  IN  TAIL1 VSS sg13_lv_nmos w=12u l=4u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XM2 RIGHT1 REF TAIL1 VSS sg13_lv_nmos w=12u l=4u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMD1 LEFT1  LEFT1  VDDA VDDA sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD2 RIGHT1 RIGHT1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMX1 LEFT1  RIGHT1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMX2 RIGHT1 LEFT1  VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* second stage
XM3 LEFT2  RIGHT1 TAIL2 VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 RIGHT2 LEFT1  TAIL2 VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD3 LEFT2  LEFT2  VDDA VDDA sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMD4 RIGHT2 RIGHT2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMX3 LEFT2  RIGHT2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMX4 RIGHT2 LEFT2  VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output stage
XM5 OUT    LEFT2  VDDA VDDA sg13_lv_pmos w=1.2u l=0.3u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM6 MIRROR RIGHT2 VDDA VDDA sg13_lv_pmos w=1.2u l=0.3u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM7 MIRROR MIRROR VSS  VSS  sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8 OUT    MIRROR VSS  VSS  sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output low when disabled
XMO OUT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends tisra_comp_n
