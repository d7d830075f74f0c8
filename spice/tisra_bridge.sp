* ============================================================================
* tisra_bridge.sp : direction H-bridge with power-down clamps
* ============================================================================
.subckt tisra_bridge DIR DRIVE_EN EN DP DN VH VDDA VSS

* ----------------------------------------------------------------------------
* direction requests
* ----------------------------------------------------------------------------
XDIRB  dirb    DIR                   VDDA VSS sg13g2_inv_1
XFWDB  fwd_req EN      DRIVE_EN DIR  VDDA VSS sg13g2_nand3_1
XREVB  rev_req EN      DRIVE_EN dirb VDDA VSS sg13g2_nand3_1

* ----------------------------------------------------------------------------
* break-before-make
* ----------------------------------------------------------------------------
* Each direction waits until the opposite low-side gate has fallen, so VH never
* sees a crowbar path through one side of the bridge during a reversal.
XFWD   fwd     fwd_req gate_np               VDDA VSS sg13g2_nor2_1
XREV   rev     rev_req gate_nn               VDDA VSS sg13g2_nor2_1

* ----------------------------------------------------------------------------
* switch gates
* ----------------------------------------------------------------------------
* The low-side gates are forced high while EN is low, which clamps DP and DN
* to VSS in power-down through the same switches.
XGPP   gate_pp fwd                   VDDA VSS sg13g2_inv_1
XGPN   gate_pn rev                   VDDA VSS sg13g2_inv_1
XGNP   gate_np gate_pn EN            VDDA VSS sg13g2_nand2_1
XGNN   gate_nn gate_pp EN            VDDA VSS sg13g2_nand2_1

* ----------------------------------------------------------------------------
* switches
* ----------------------------------------------------------------------------
* about 450 Ohm (PMOS, VH of drive) and 240 Ohm (NMOS) at tt
XMPP   DP gate_pp VH  VDDA sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNP   DP gate_np VSS VSS  sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMPN   DN gate_pn VH  VDDA sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNN   DN gate_nn VSS VSS  sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u
.ends tisra_bridge
