* ============================================================================
* tisra_comp_p.sp : two-stage comparator, PMOS input pair
* ============================================================================
.subckt tisra_comp_p IN REF OUT BIAS_P EN VDDA VSS

* enable inverter
* A minimum NMOS leaks 0.3 nA at the fast corner with ENB high, a 0.5u/1u
* device 7 nA.
XMEP  ENS   EN     VDDA VDDA sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XMEN  ENB   EN     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u  pd=0.98u

* tail, four 1 uA units behind the enable switch
XMS   HEAD  ENB    VDDA VDDA sg13_lv_pmos w=8u   l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMT1  TAIL  BIAS_P HEAD VDDA sg13_lv_pmos w=4u   l=2u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMT2  TAIL  BIAS_P HEAD VDDA sg13_lv_pmos w=4u   l=2u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMT3  TAIL  BIAS_P HEAD VDDA sg13_lv_pmos w=4u   l=2u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMT4  TAIL  BIAS_P HEAD VDDA sg13_lv_pmos w=4u   l=2u as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* input pair
* L = 1 um for the channel transit time, as in tisra_comp_n. The pair sits in
* its own well tied to TAIL, which removes the body effect from the headroom
* at 1.08 V and -20 C.
XM1   D     IN     TAIL TAIL sg13_lv_pmos w=16u  l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XM2   X     REF    TAIL TAIL sg13_lv_pmos w=16u  l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* mirror load, 1u/1u units
* Four mirror units and one diode unit on X against five diode units on D
* limit the first-stage gain to about 4 without positive feedback.
XML1  X     D      VSS  VSS  sg13_lv_nmos w=1u   l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XML2  X     D      VSS  VSS  sg13_lv_nmos w=1u   l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XML3  X     D      VSS  VSS  sg13_lv_nmos w=1u   l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XML4  X     D      VSS  VSS  sg13_lv_nmos w=1u   l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMLX  X     X      VSS  VSS  sg13_lv_nmos w=1u   l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMLD1 D     D      VSS  VSS  sg13_lv_nmos w=1u   l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMLD2 D     D      VSS  VSS  sg13_lv_nmos w=1u   l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMLD3 D     D      VSS  VSS  sg13_lv_nmos w=1u   l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMLD4 D     D      VSS  VSS  sg13_lv_nmos w=1u   l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMLD5 D     D      VSS  VSS  sg13_lv_nmos w=1u   l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* output stage, current source set by a replica on D
* M5 is four load units and the replica one, so the output current is a fixed
* multiple of the first stage's at every corner.
XM51  OUT   X      VSS  VSS  sg13_lv_nmos w=1u   l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XM52  OUT   X      VSS  VSS  sg13_lv_nmos w=1u   l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XM53  OUT   X      VSS  VSS  sg13_lv_nmos w=1u   l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XM54  OUT   X      VSS  VSS  sg13_lv_nmos w=1u   l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMR   PR    D      VSS  VSS  sg13_lv_nmos w=1u   l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMRP  PR    PR     VDDA VDDA sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XM61  OUT   PR     VDDA VDDA sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XM62  OUT   PR     VDDA VDDA sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XM63  OUT   PR     VDDA VDDA sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XM64  OUT   PR     VDDA VDDA sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* power-down clamps, output low
XMCD  D     ENB    VSS  VSS  sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XMCX  X     ENB    VSS  VSS  sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XMCR  PR    EN     VDDA VDDA sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XMO   OUT   ENB    VSS  VSS  sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* enable level diodes
* ENB holds the gates of three clamps in power-down, whose gate current at the
* fast corner falls from 2.7 nA each at 1.32 V to 0.6 nA at 1.0 V. Two diodes
* between the pull-up and ENB set that level. At the slow corner ENB reaches
* only 0.59 V, which still turns the clamps on and leaves XMS partly on below
* tail units that are off. The diodes are placed last, so that the mismatch
* draws of the devices above stay as they were.
XMED1 END   END    ENS  VDDA sg13_lv_pmos w=0.15u l=1u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMED2 ENB   ENB    END  VDDA sg13_lv_pmos w=0.15u l=1u as=0.05p ad=0.05p ps=0.98u pd=0.98u
.ends tisra_comp_p
