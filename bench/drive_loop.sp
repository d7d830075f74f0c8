drive_loop : loop gain of the drive regulator
* ============================================================================
* drive_loop.sp : drive regulator loop gain and drive level
* ============================================================================
.include spice/tisra_drive.sp

* ----------------------------------------------------------------------------
* supplies, reference and bias
* ----------------------------------------------------------------------------
VDDA       VDDA     0        {vdd}
VEN        EN       0        {vdd}
VREF       REF_DC   0        0.78
RREF       REF_DC   VREFP    20k
CREF       VREFP    0        2p
IBIAS      VDDA     BIAS_N   1u
XBIAS      BIAS_N   BIAS_N   0        0     sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* regulator, loop opened at the sense pin
* ----------------------------------------------------------------------------
* VINJECT and IINJECT are the two injections of Middlebrook's method
XDRIVE     VREFP    SENSE    VH       BIAS_N EN VDDA 0 tisra_drive_core
VINJECT    SENSE    VH       dc 0 ac 1
IINJECT    0        VH       dc 0 ac 0

* ----------------------------------------------------------------------------
* load, the bridges' mean current and their two paths with caps
* ----------------------------------------------------------------------------
ILOAD      VH       0        dc 5.7u
XRDCO1     VH       DCO_MID  0        rppd w=0.5u l=154u
XRDCO2     DCO_MID  DCO_CAP  0        rppd w=0.5u l=154u
XCDCO      DCO_CAP  0        cap_cmim w=36.5u l=36.5u
XRREP1     VH       REP_MID  0        rppd w=0.5u l=154u
XRREP2     REP_MID  REP_CAP  0        rppd w=0.5u l=154u
XCREP      REP_CAP  0        cap_cmim w=36.5u l=36.5u
XWIRE      VH       0        cparasitic c=5f

.control
op
let vh_op = v(vh)
let quiescent_ua = (-i(vdda) - 1e-6 - 5.7e-6) * 1e6
echo "vh_v = $&vh_op"
echo "quiescent_ua = $&quiescent_ua"

* voltage injection
ac dec 20 1 1g
let tv = -v(vh) / v(sense)

* current injection
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 20 1 1g
meas ac zout_ohm find vm(vh) at = 3.77e6
let iy = -i(vinject)
let ti = (1 - iy) / iy

* loop gain T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = ac1.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let dc_gain = loop_db[0]
echo "dc_loop_gain_db = $&dc_gain"
meas ac unity when loop_db = 0 fall = 1
meas ac phase_at_unity find loop_deg at = unity
let margin = 180 + phase_at_unity
let unity_khz = unity / 1000
echo "phase_margin_deg = $&margin"
echo "unity_gain_khz = $&unity_khz"

* power-down, bias and load off as the chip turns them off
alter ven dc = 0
alter ibias dc = 0
alter iload dc = 0
op
let pd_vh = v(vh)
let powerdown_na = -i(vdda) * 1e9
echo "powerdown_vh_v = $&pd_vh"
echo "powerdown_na = $&powerdown_na"
.endc
.end
