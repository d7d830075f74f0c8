* ============================================================================
* tisra_header.sp : switched rail for the TG gate inverters
* ============================================================================
.subckt tisra_header EN VDDA VDDS VSS

* enable inverter
XMEP ENB EN VDDA VDDA sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEN ENB EN VSS  VSS  sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* header
XMH VDDS ENB VDDA VDDA sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
.ends tisra_header
