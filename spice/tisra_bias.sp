* ============================================================================
* tisra_bias.sp : bias mirror with pin switch and clamps
* ============================================================================
.subckt tisra_bias IBIAS BIAS_N BIAS_P EN VDDA VSS

* enable inverter
XMEP ENB EN VDDA VDDA sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEN ENB EN VSS  VSS  sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pin switch
* The switch opens in power-down so that the bench's 10 MOhm across the
* IBIAS source carries no current, and both clamps sit behind it.
XMSN IBIAS EN  BIAS_N VSS  sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP IBIAS ENB BIAS_N VDDA sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NMOS diode
XMN BIAS_N BIAS_N VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS diode fed by one NMOS unit
XMM BIAS_P BIAS_N VSS  VSS  sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP BIAS_P  BIAS_P VDDA VDDA sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* power-down clamps
XMCN BIAS_N ENB VSS  VSS  sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCP BIAS_P EN  VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends tisra_bias
