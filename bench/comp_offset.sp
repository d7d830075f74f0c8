comp_offset: comparator trip points against their thresholds
* ============================================================================
* comp_offset.sp : comparator input offset testbench
* ============================================================================
.include spice/tisra_comp_n.sp
.include spice/tisra_comp_p.sp
.include spice/tisra_bias.sp

* supplies, enable and bias
VDDA  VDDA  0 {vdd}
VEN   EN    0 {vdd}
IBIAS VDDA  IBIAS dc 1u
RBIAS VDDA  IBIAS 10meg
XBIAS IBIAS BIAS_N BIAS_P EN VDDA 0 tisra_bias

* thresholds and swept inputs
VREFP REFP  0 0.78
VREFN REFN  0 0.42
VINN  IN_N  0 0.78
VINP  IN_P  0 0.42

* comparators, each into one kit gate input
XCN IN_N REFP TRIP_N BIAS_N EN VDDA 0 tisra_comp_n
XCP IN_P REFN TRIP_P BIAS_P EN VDDA 0 tisra_comp_p
XGN LOAD_N TRIP_N 0 VDDA 0 sg13g2_nor2_1
XGP LOAD_P TRIP_P 0 VDDA 0 sg13g2_nor2_1

* trip points
* Each sweep spans 20 mV either side in 20 uV steps, far beyond six sigma.
* The output of tisra_comp_p rises as its input falls.
.control
op
let half = v(vdda)/2
set half_level = $&half
dc vinn 0.76 0.80 20u
meas dc trip_n when v(trip_n)=$half_level rise=1
let offset_n_mv = (trip_n - 0.78)*1e3
echo "offset_n_mv = $&offset_n_mv"
dc vinp 0.40 0.44 20u
meas dc trip_p when v(trip_p)=$half_level fall=1
let offset_p_mv = (trip_p - 0.42)*1e3
echo "offset_p_mv = $&offset_p_mv"
.endc
.end
