* ============================================================================
* tisra_bridge.sp : direction H-bridge with power-down clamps
* ============================================================================
.subckt tisra_bridge DIR DRIVE_EN EN DP DN VH VDDA VSS

* ----------------------------------------------------------------------------
* Switched rail
* ----------------------------------------------------------------------------
* The logic runs from VDDB, which the header opens in power-down. On VDDA its
* ten kit cells leaked 14 nA to 17 nA at the fast corner, mostly through
* minimum-length NMOS held off with VDDA across them. A reversal takes about
* 75 fC from VDDB, which the capacitor delivers with a droop of 10 mV to
* 20 mV, and the header recharges it in about 5 ns.
XENP   enb     EN      VDDA    VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u
XENN1  enb     EN      ens     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.05p  ad=0.05p  ps=0.98u  pd=0.98u
XENN2  ens     EN      VSS     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.05p  ad=0.05p  ps=0.98u  pd=0.98u
XHDR   VDDB    enb     VDDA    VDDA sg13_lv_pmos w=2u    l=0.5u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* A PMOS capacitor holds no voltage in power-down, so its gate current (17 nA
* at the fast corner in operation) costs nothing there.
XCB    VDDB    VSS     VDDB    VDDB sg13_lv_pmos w=13u   l=13u   as=4.42p  ad=4.42p  ps=26.68u pd=26.68u

* ----------------------------------------------------------------------------
* Direction requests
* ----------------------------------------------------------------------------
XDIRB  dirb    DIR                   VDDB VSS sg13g2_inv_1
XFWDB  fwd_req EN      DRIVE_EN DIR  VDDB VSS sg13g2_nand3_1
XREVB  rev_req EN      DRIVE_EN dirb VDDB VSS sg13g2_nand3_1

* ----------------------------------------------------------------------------
* Break-before-make
* ----------------------------------------------------------------------------
* Each direction waits until the opposite low-side gate has fallen, so VH never
* sees a crowbar path through one side of the bridge during a reversal.
XFWD   fwd     fwd_req gate_np               VDDB VSS sg13g2_nor2_1
XREV   rev     rev_req gate_nn               VDDB VSS sg13g2_nor2_1

* ----------------------------------------------------------------------------
* Switch gates
* ----------------------------------------------------------------------------
XGPP   gate_pp fwd                   VDDB VSS sg13g2_inv_1
XGPN   gate_pn rev                   VDDB VSS sg13g2_inv_1
XGNP   gate_np gate_pn EN            VDDB VSS sg13g2_nand2_1
XGNN   gate_nn gate_pp EN            VDDB VSS sg13g2_nand2_1

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
* about 450 Ohm (PMOS, VH of drive) and 240 Ohm (NMOS) at tt
XMPP   DP gate_pp VH  VDDA sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNP   DP gate_np VSS VSS  sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMPN   DN gate_pn VH  VDDA sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNN   DN gate_nn VSS VSS  sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u

* power-down clamps, DP and DN to VSS while the logic is unpowered
XCLP   DP      enb     VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u
XCLN   DN      enb     VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u
.ends tisra_bridge
