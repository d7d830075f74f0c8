* ============================================================================
* tisra_dco_ctl.sp : direction latch, halt gating and DCO clock
* ============================================================================
.subckt tisra_dco_ctl UP_TRIP DOWN_TRIP DCO_EN DIR DRIVE_EN DCO_CLK VDDA VSS

* The gates are drawn here instead of taken from the kit, because they stay on
* VDDA in power-down and every kit cell leaked 1.5 nA to 10 nA at the fast
* corner through its minimum-length PMOS. The PMOS are 0.25 um long, which
* leaks about a sixth as much per micrometre, and are made wider to keep most
* of the kit cells' drive.

* ----------------------------------------------------------------------------
* Trip buffers
* ----------------------------------------------------------------------------
* The comparator outputs rise over about 10 ns. Fed straight into the latch,
* that slow edge let the latch regenerate while its input still moved, and
* ngspice stopped with a time step too small at a 4 ns maximum step.
XBU1N UP_MID     UP_TRIP   VSS    VSS  sg13_lv_nmos w=0.55u l=0.13u as=0.19p ad=0.19p ps=1.78u pd=1.78u
XBU1P UP_MID     UP_TRIP   VDDA   VDDA sg13_lv_pmos w=1u    l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBU2N UP_BUF     UP_MID    VSS    VSS  sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
XBU2P UP_BUF     UP_MID    VDDA   VDDA sg13_lv_pmos w=2u    l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XBD1N DOWN_MID   DOWN_TRIP VSS    VSS  sg13_lv_nmos w=0.55u l=0.13u as=0.19p ad=0.19p ps=1.78u pd=1.78u
XBD1P DOWN_MID   DOWN_TRIP VDDA   VDDA sg13_lv_pmos w=1u    l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBD2N DOWN_BUF   DOWN_MID  VSS    VSS  sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
XBD2P DOWN_BUF   DOWN_MID  VDDA   VDDA sg13_lv_pmos w=2u    l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Direction latch, set at VREFN, reset at VREFP
* ----------------------------------------------------------------------------
XQNA  DIR        UP_BUF    VSS    VSS  sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
XQNB  DIR        DIR_N     VSS    VSS  sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
XQPA  DIR_P      UP_BUF    VDDA   VDDA sg13_lv_pmos w=2u    l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQPB  DIR        DIR_N     DIR_P  VDDA sg13_lv_pmos w=2u    l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XQNNA DIR_N      DOWN_BUF  VSS    VSS  sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
XQNNB DIR_N      DIR       VSS    VSS  sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u
XQNPA DIR_N_P    DOWN_BUF  VDDA   VDDA sg13_lv_pmos w=2u    l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQNPB DIR_N      DIR       DIR_N_P VDDA sg13_lv_pmos w=2u   l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u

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
