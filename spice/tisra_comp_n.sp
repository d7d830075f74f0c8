* ============================================================================
* tisra_comp_n.sp : two-stage comparator, NMOS input pair
* ============================================================================
.subckt tisra_comp_n IN REF OUT BIAS_N EN VDDA VSS

* enable inverter
* A minimum NMOS leaks 0.3 nA at the fast corner with ENB high, a 0.5u/1u
* device 7 nA.
XMEP  ENB   EN     VDDA VDDA sg13_lv_pmos w=0.5u l=1u    as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XMEN  ENB   EN     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u  pd=0.98u

* tail, four 1 uA units behind the enable switch
* The switch is a short device, because a long one below the off tail leaked
* 18 nA at the fast corner. At 1.2 um it holds FOOT between 2.7 mV and 3.0 mV
* in operation, which keeps the tail current at slow.
XMS   FOOT  EN     VSS  VSS  sg13_lv_nmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u  pd=3.08u
XMT1  TAIL  BIAS_N FOOT VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMT2  TAIL  BIAS_N FOOT VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMT3  TAIL  BIAS_N FOOT VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMT4  TAIL  BIAS_N FOOT VSS  sg13_lv_nmos w=2u   l=2u    as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* input pair
* Kept at L = 1 um because the channel transit time of a long device in weak
* inversion (about 8 ns at L = 6 um) adds directly to the delay on the ramp.
XM1   X     IN     TAIL VSS  sg13_lv_nmos w=16u  l=1u    as=5.44p ad=5.44p ps=32.68u pd=32.68u
XM2   D     REF    TAIL VSS  sg13_lv_nmos w=16u  l=1u    as=5.44p ad=5.44p ps=32.68u pd=32.68u

* mirror load, 1u/1u units
* X takes three mirror units and one diode unit against four diode units on D.
* The diode on X limits the first-stage gain to about 5, so X stays within
* tens of mV of D between trips. It carries a quarter of the X current at the
* balance, so it adds no systematic offset, and nothing in it regenerates.
XML1  X     D      VDDA VDDA sg13_lv_pmos w=1u   l=1u    as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XML2  X     D      VDDA VDDA sg13_lv_pmos w=1u   l=1u    as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XML3  X     D      VDDA VDDA sg13_lv_pmos w=1u   l=1u    as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMLX  X     X      VDDA VDDA sg13_lv_pmos w=1u   l=1u    as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMLD1 D     D      VDDA VDDA sg13_lv_pmos w=1u   l=1u    as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMLD2 D     D      VDDA VDDA sg13_lv_pmos w=1u   l=1u    as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMLD3 D     D      VDDA VDDA sg13_lv_pmos w=1u   l=1u    as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMLD4 D     D      VDDA VDDA sg13_lv_pmos w=1u   l=1u    as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* output stage, current source set by a replica on D
* A short M5 keeps the gate load and Miller charge on X small. The long NMOS
* pair lifts NR, and so the output's balance, towards the threshold of the
* kit cell.
XM5   OUT   X      VDDA VDDA sg13_lv_pmos w=1u   l=0.15u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMR   NR    D      VDDA VDDA sg13_lv_pmos w=1u   l=0.15u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMRN  NR    NR     VSS  VSS  sg13_lv_nmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XM6   OUT   NR     VSS  VSS  sg13_lv_nmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* power-down clamps, output low
* X is tied to VDDA as well, because the short M5 would otherwise leak into
* the output clamp from a gate one threshold below VDDA.
XMCD  D     EN     VDDA VDDA sg13_lv_pmos w=0.5u l=1u    as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XMCX  X     EN     VDDA VDDA sg13_lv_pmos w=0.5u l=1u    as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XMCR  NR    ENB    VSS  VSS  sg13_lv_nmos w=0.5u l=1u    as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XMO   OUT   ENB    VSS  VSS  sg13_lv_nmos w=0.5u l=1u    as=0.17p ad=0.17p ps=1.68u  pd=1.68u
.ends tisra_comp_n
