* ============================================================================
* tisra_bias.sp : bias mirror with pin switch and clamps
* ============================================================================
.subckt tisra_bias IBIAS BIAS_N BIAS_P EN VDDA VSS

* enable inverter
* Minimum-length NMOS leak least in this kit at 85 C (about 0.5 nA for the
* pair against 7 nA for a 0.5u/1u device), because longer channels lose the
* halo's threshold lift. The stacked pair is off in power-down.
XMEP  ENB    EN    VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u
XMEN1 ENB    EN    ENS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.05p  ad=0.05p  ps=0.98u  pd=0.98u
XMEN2 ENS    EN    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.05p  ad=0.05p  ps=0.98u  pd=0.98u

* pin switch
* The switch opens in power-down so that the bench's 10 MOhm across the
* IBIAS source carries no current, and both clamps sit behind it. The NMOS
* side is two short devices in series, whose stack leaks 0.4 nA at 1.24 V
* where one 1u/2u device leaked 8 nA.
XMSN1 IBIAS  EN    PINS  VSS  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMSN2 PINS   EN    BIAS_N VSS sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMSP  IBIAS  ENB   BIAS_N VDDA sg13_lv_pmos w=1u   l=2u    as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* NMOS diode
XMN   BIAS_N BIAS_N VSS  VSS  sg13_lv_nmos w=2u    l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* PMOS diode fed by one NMOS unit
* The unit leaked 17 nA from the clamped BIAS_P in power-down. Two short
* switches in series above it hold that to about 0.4 nA. They take about
* 0.15 V of its drain voltage, so it is widened to 2.08 um, which restores
* the PMOS tail current of the plain 2u/2u unit within 1 % at every corner.
XMP   BIAS_P BIAS_P VDDA VDDA sg13_lv_pmos w=4u    l=2u    as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMF1  BIAS_P EN    FEED1 VSS  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMF2  FEED1  EN    FEED2 VSS  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMM   FEED2  BIAS_N VSS  VSS  sg13_lv_nmos w=2.08u l=2u    as=0.71p  ad=0.71p  ps=4.84u  pd=4.84u

* power-down clamps
XMCN  BIAS_N ENB   VSS   VSS  sg13_lv_nmos w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMCP  BIAS_P EN    VDDA  VDDA sg13_lv_pmos w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
.ends tisra_bias
