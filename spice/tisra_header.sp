* ============================================================================
* tisra_header.sp : switched rail for the TG gate inverters
* ============================================================================
.subckt tisra_header EN VDDA VDDS VSS

* enable inverter
* Stacked minimum-length NMOS, the least leaky off device of the kit at 85 C
XMEP  ENB  EN   VDDA VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.1p  ad=0.1p  ps=1.28u  pd=1.28u
XMEN1 ENB  EN   ENS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u  pd=0.98u
XMEN2 ENS  EN   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u  pd=0.98u

* header
* The gate inverters draw current only when a tap select changes, so a long
* 8 um PMOS (about 4 kOhm at the slow corner) is enough, and it leaks 1.2 nA
* at the fast corner.
XMH   VDDS ENB  VDDA VDDA sg13_lv_pmos w=8u    l=1u    as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends tisra_header
