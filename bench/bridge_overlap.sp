TISRA-LOCK bridge delay and switch overlap at a reversal
* ============================================================================
* bridge_overlap.sp : DIR to DP and DN, and the charge through each leg
* ============================================================================
* The bridge alone, driven from VH at its regulated level and loaded with the
* timing network's resistance and capacitor. The overlap is the charge that
* passes while both switches of one leg conduct: the smaller of the two drain
* currents, integrated over two reversals.
.include spice/tisra_bridge.sp

.param vdd=1.2 vddd=1.2

VDDA   VDDA     0        {vdd}
* VH of the drive regulator (drive_loop reads 1.00 V at tt)
VH     VH       0        1.0

* DIR from a kit inverter, as the direction latch drives it, reversing at
* 50 ns and 150 ns
VIN    IN       0        PWL(0 0 50n 0 50.2n {vdd} 150n {vdd} 150.2n 0)
XI     DIR      IN       VDDA     0        sg13g2_inv_1
XB     DIR      VDDA     VDDA     DP       DN       VH       VDDA     0        tisra_bridge

* the timing network: half arrays of about 80 kOhm each side of the
* capacitor pair, and the wiring at DP and DN
RAP    DP       P        80k
CPN    P        N        2p
RAN    DN       N        80k
CDP    DP       0        0.5p
CDN    DN       0        0.5p

* DIR through VDDA/2 to DP or DN through 0.5 V, half of VH
.meas tran dp_rise trig v(dir) val={vdd/2} rise=1 targ v(dp) val=0.5 rise=1
.meas tran dp_fall trig v(dir) val={vdd/2} fall=1 targ v(dp) val=0.5 fall=1
.meas tran dn_rise trig v(dir) val={vdd/2} fall=1 targ v(dn) val=0.5 rise=1
.meas tran dn_fall trig v(dir) val={vdd/2} rise=1 targ v(dn) val=0.5 fall=1

.control
save v(dir) v(dp) v(dn) @n.xb.xmpp.nsg13_lv_pmos[ids] @n.xb.xmnp.nsg13_lv_nmos[ids]
+ @n.xb.xmpn.nsg13_lv_pmos[ids] @n.xb.xmnn.nsg13_lv_nmos[ids]
tran 2p 250n 0 0.1n
let hp = abs(@n.xb.xmpp.nsg13_lv_pmos[ids])
let lp = abs(@n.xb.xmnp.nsg13_lv_nmos[ids])
let hn = abs(@n.xb.xmpn.nsg13_lv_pmos[ids])
let ln = abs(@n.xb.xmnn.nsg13_lv_nmos[ids])
let both_p = (hp lt lp) * hp + (hp ge lp) * lp
let both_n = (hn lt ln) * hn + (hn ge ln) * ln
let q_p = integ(both_p)
let q_n = integ(both_n)
let overlap_dp_fc = q_p[length(q_p) - 1] * 1e15
let overlap_dn_fc = q_n[length(q_n) - 1] * 1e15
echo "overlap_dp_fc = $&overlap_dp_fc"
echo "overlap_dn_fc = $&overlap_dn_fc"
rusage time
.endc
.end
