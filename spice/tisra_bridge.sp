* ============================================================================
* tisra_bridge.sp : direction H-bridge with power-down clamps
* ============================================================================
.subckt tisra_bridge DIR DRIVE_EN EN DP DN VH VDDA VSS

* ----------------------------------------------------------------------------
* Switched rail
* ----------------------------------------------------------------------------
* The gate drivers run from VDDB, which the header opens in power-down, so
* that no device of theirs holds VDDA off there. The capacitor delivers the
* gate charge of a reversal, and the header recharges it between reversals.
XENP   enb     EN       VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u
XENN1  enb     EN       ens   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.05p  ad=0.05p  ps=0.98u  pd=0.98u
XENN2  ens     EN       VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.05p  ad=0.05p  ps=0.98u  pd=0.98u
XHDR   VDDB    enb      VDDA  VDDA sg13_lv_pmos w=2u    l=0.5u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* A PMOS capacitor holds no voltage in power-down, so its gate current (17 nA
* at the fast corner in operation) costs nothing there.
XCB    VDDB    VSS      VDDB  VDDB sg13_lv_pmos w=13u   l=13u   as=4.42p  ad=4.42p  ps=26.68u pd=26.68u

* ----------------------------------------------------------------------------
* Complements of the direction and of the drive enable
* ----------------------------------------------------------------------------
XDBP   dirb    DIR      VDDB  VDDB sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XDBN   dirb    DIR      VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
* DRIVE_EN moves only at a halt and a release
XRBP   runb    DRIVE_EN VDDB  VDDB sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XRBN   runb    DRIVE_EN VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u

* ----------------------------------------------------------------------------
* Switch gates, break-before-make by skew
* ----------------------------------------------------------------------------
* Each leg's two gates move together from one input, so a reversal passes
* one gate (two on the DN leg, behind dirb) between DIR and the switches,
* where the interlocked chain of kit cells that this replaces passed eight.
* The high-side gate is NAND(DIR, DRIVE_EN) with strong pull-ups and a weak
* long-channel stack: it rises fast, turning its PMOS off, and falls several
* times slower, reaching VH - |Vtp| (about 0.5 V, with VH at 1.0 V) late in
* its swing. The low-side gate is NOR(DIR, runb) with strong
* pull-downs and a weak stack: it falls fast, turning its NMOS off, and rises
* slowly to Vtn. Each leg therefore opens its conducting switch before the
* other one closes. The bridge_overlap bench reads the same charge through a
* leg while both of its switches conduct as with the interlocked chain (0.01
* fC at tt, 0.9 fC at fast over two reversals, the off switch's leakage), and
* DIR to DP or DN in 0.46 ns to 0.68 ns at tt (0.34 ns to 0.86 ns over the
* corners) against 0.67 ns to 0.85 ns (0.48 ns to 1.18 ns). With DRIVE_EN
* low both switches of each leg stay open, and DP and DN float (halt).

* DP leg: high side, strong pull-ups, weak stack
XPPA   gate_pp DIR      VDDB  VDDB sg13_lv_pmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XPPB   gate_pp DRIVE_EN VDDB  VDDB sg13_lv_pmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XPNA   gate_pp DIR      ppn   VSS  sg13_lv_nmos w=0.6u  l=0.25u as=0.2p   ad=0.2p   ps=1.88u  pd=1.88u
XPNB   ppn     DRIVE_EN VSS   VSS  sg13_lv_nmos w=0.6u  l=0.25u as=0.2p   ad=0.2p   ps=1.88u  pd=1.88u
* DP leg: low side, strong pull-downs, weak stack
XNPA   npp     runb     VDDB  VDDB sg13_lv_pmos w=1u    l=0.25u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XNPB   gate_np DIR      npp   VDDB sg13_lv_pmos w=1u    l=0.25u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XNNA   gate_np DIR      VSS   VSS  sg13_lv_nmos w=0.8u  l=0.13u as=0.27p  ad=0.27p  ps=2.28u  pd=2.28u
XNNB   gate_np runb     VSS   VSS  sg13_lv_nmos w=0.8u  l=0.13u as=0.27p  ad=0.27p  ps=2.28u  pd=2.28u
* DN leg: high side, as the DP leg's
XPPC   gate_pn dirb     VDDB  VDDB sg13_lv_pmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XPPD   gate_pn DRIVE_EN VDDB  VDDB sg13_lv_pmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XPNC   gate_pn dirb     pnn   VSS  sg13_lv_nmos w=0.6u  l=0.25u as=0.2p   ad=0.2p   ps=1.88u  pd=1.88u
XPND   pnn     DRIVE_EN VSS   VSS  sg13_lv_nmos w=0.6u  l=0.25u as=0.2p   ad=0.2p   ps=1.88u  pd=1.88u
* DN leg: low side, as the DP leg's
XNPC   npn     runb     VDDB  VDDB sg13_lv_pmos w=1u    l=0.25u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XNPD   gate_nn dirb     npn   VDDB sg13_lv_pmos w=1u    l=0.25u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XNNC   gate_nn dirb     VSS   VSS  sg13_lv_nmos w=0.8u  l=0.13u as=0.27p  ad=0.27p  ps=2.28u  pd=2.28u
XNND   gate_nn runb     VSS   VSS  sg13_lv_nmos w=0.8u  l=0.13u as=0.27p  ad=0.27p  ps=2.28u  pd=2.28u

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
* about 450 Ohm (PMOS, VH of drive) and 240 Ohm (NMOS) at tt
XMPP   DP gate_pp VH  VDDA sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNP   DP gate_np VSS VSS  sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMPN   DN gate_pn VH  VDDA sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNN   DN gate_nn VSS VSS  sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u

* power-down clamps, DP and DN to VSS while the gate drivers are unpowered
XCLP   DP      enb      VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u
XCLN   DN      enb      VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u as=0.1p   ad=0.1p   ps=1.28u  pd=1.28u
.ends tisra_bridge
