* ============================================================================
* tisra_comp_p.sp : continuous-time comparator, PMOS input pair
* ============================================================================
.subckt tisra_comp_p IN REF OUT BIAS_P EN VDDA VSS

* enable inverter
XMEP ENB EN VDDA VDDA sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEN ENB EN VSS  VSS  sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tails, 1 uA units behind the enable switch
XMS  HEAD  ENB    VDDA VDDA sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMT1 TAIL1 BIAS_P HEAD VDDA sg13_lv_pmos w=4u l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMT2 TAIL1 BIAS_P HEAD VDDA sg13_lv_pmos w=4u l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMT3 TAIL2 BIAS_P HEAD VDDA sg13_lv_pmos w=4u l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMT4 TAIL2 BIAS_P HEAD VDDA sg13_lv_pmos w=4u l=2u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* input pair
* 15 um2 per device holds the offset sigma near 0.8 mV. The pair sits in its
* own well tied to TAIL1, which removes the body effect from the headroom at
* 1.08 V and -20 C and bootstraps the well capacitance off IN.
XM1 LEFT1  IN  TAIL1 TAIL1 sg13_lv_pmos w=5u l=3u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM2 RIGHT1 REF TAIL1 TAIL1 sg13_lv_pmos w=5u l=3u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMD1 LEFT1  LEFT1  VSS VSS sg13_lv_nmos w=0.3u  l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD2 RIGHT1 RIGHT1 VSS VSS sg13_lv_nmos w=0.3u  l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMX1 LEFT1  RIGHT1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMX2 RIGHT1 LEFT1  VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* second stage
XM3 LEFT2  RIGHT1 TAIL2 VDDA sg13_lv_pmos w=1u    l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XM4 RIGHT2 LEFT1  TAIL2 VDDA sg13_lv_pmos w=1u    l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMD3 LEFT2  LEFT2  VSS  VSS  sg13_lv_nmos w=0.3u  l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD4 RIGHT2 RIGHT2 VSS  VSS  sg13_lv_nmos w=0.3u  l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMX3 LEFT2  RIGHT2 VSS  VSS  sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMX4 RIGHT2 LEFT2  VSS  VSS  sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output stage
XM5 MIRROR LEFT2  VSS  VSS  sg13_lv_nmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM6 OUT    RIGHT2 VSS  VSS  sg13_lv_nmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM7 MIRROR MIRROR VDDA VDDA sg13_lv_pmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XM8 OUT    MIRROR VDDA VDDA sg13_lv_pmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* output low when disabled
XMO OUT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends tisra_comp_p
