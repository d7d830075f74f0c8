* ============================================================================
* tisra_dco_ctl.sp : direction latch, halt gating and DCO clock
* ============================================================================
.subckt tisra_dco_ctl UP_TRIP DOWN_TRIP DCO_EN EN DIR DRIVE_EN DCO_CLK VDDA VSS

* The gates are drawn here instead of taken from the kit, because they stay on
* VDDA in power-down and every kit cell leaked 1.5 nA to 10 nA at the fast
* corner through its minimum-length PMOS. Every PMOS that holds VDDA off in
* power-down is 0.25 um long, which leaks about a sixth as much per
* micrometre, and is made wider to keep most of the kit cells' drive.

* ----------------------------------------------------------------------------
* Trip inputs
* ----------------------------------------------------------------------------
* The comparator outputs rise at 50 mV/ns (slow) to 80 mV/ns (fast) through
* mid-rail and reach it later at slow, so the level at which a trip is seen
* sets td and its spread. A weak NMOS puts each input's threshold near
* VDDA - |Vtp| (0.54 V at slow, 0.66 V at tt, 0.80 V at fast), which brings
* td at slow and fast closer to tt.

* The long NMOS also has the lower threshold at slow, which is what moves
* the slow trip earlier, but it leaks 5.5 nA at the fast corner with VDDA
* across it. A minimum-length footer opened by EN stops that in power-down.
XTU1N UP_N       UP_TRIP   UP_F   VSS  sg13_lv_nmos w=0.15u l=0.5u  as=0.05p ad=0.05p ps=0.98u pd=0.98u
XTU2N UP_F       EN        VSS    VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTU1P UP_N       UP_TRIP   VDDA   VDDA sg13_lv_pmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

XTD1N DOWN_N     DOWN_TRIP DOWN_F VSS  sg13_lv_nmos w=0.15u l=0.5u  as=0.05p ad=0.05p ps=0.98u pd=0.98u
XTD2N DOWN_F     EN        VSS    VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTD1P DOWN_N     DOWN_TRIP VDDA   VDDA sg13_lv_pmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Direction latch, set at VREFN, reset at VREFP
* ----------------------------------------------------------------------------
* NAND pair with active-low inputs, DIR_N = NAND(UP_N, DIR) and
* DIR = NAND(DOWN_N, DIR_N). The input PMOS are strong and the feedback PMOS
* weak, so each half flips on a small dip of its slow input. The feedback
* input is the upper device of each stack, because it switches last.
XQNA  DIR_NS     UP_N      VSS    VSS  sg13_lv_nmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQNB  DIR_N      DIR       DIR_NS VSS  sg13_lv_nmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQPA  DIR_N      UP_N      VDDA   VDDA sg13_lv_pmos w=2u    l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQPB  DIR_N      DIR       VDDA   VDDA sg13_lv_pmos w=0.5u  l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u

XQNNA DIR_S      DOWN_N    VSS    VSS  sg13_lv_nmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQNNB DIR        DIR_N     DIR_S  VSS  sg13_lv_nmos w=1u    l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQNPA DIR        DOWN_N    VDDA   VDDA sg13_lv_pmos w=2u    l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQNPB DIR        DIR_N     VDDA   VDDA sg13_lv_pmos w=0.5u  l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Halt at the start of a rising half while DCO_EN is low
* ----------------------------------------------------------------------------
XENN  DCO_EN_N   DCO_EN    VSS    VSS  sg13_lv_nmos w=0.42u l=0.13u as=0.14p ad=0.14p ps=1.52u pd=1.52u
XENP  DCO_EN_N   DCO_EN    VDDA   VDDA sg13_lv_pmos w=1u    l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u

XDRNA DRIVE_EN   DIR       DRIVE_S VSS sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
XDRNB DRIVE_S    DCO_EN_N  VSS    VSS  sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
XDRPA DRIVE_EN   DIR       VDDA   VDDA sg13_lv_pmos w=1u    l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDRPB DRIVE_EN   DCO_EN_N  VDDA   VDDA sg13_lv_pmos w=1u    l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Clock to the logic
* ----------------------------------------------------------------------------
XCK1N CLK_MID    DIR       VSS    VSS  sg13_lv_nmos w=0.55u l=0.13u as=0.19p ad=0.19p ps=1.78u pd=1.78u
XCK1P CLK_MID    DIR       VDDA   VDDA sg13_lv_pmos w=1u    l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCK2N DCO_CLK    CLK_MID   VSS    VSS  sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
XCK2P DCO_CLK    CLK_MID   VDDA   VDDA sg13_lv_pmos w=2u    l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads, latch to bridge and clock line to the logic
XW1 DIR      VSS cparasitic c=3f
XW2 DRIVE_EN VSS cparasitic c=3f
XW3 DCO_CLK  VSS cparasitic c=10f
.ends tisra_dco_ctl
