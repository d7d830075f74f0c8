comp_delay: comparator delay on the DCO ramps and supply current
* ============================================================================
* comp_delay.sp : comparator delay and current testbench
* ============================================================================
.include spice/tisra_comp_n.sp
.include spice/tisra_comp_p.sp
.include spice/tisra_bias.sp

* supplies and enable
VDDA VDDA 0 {vdd}
VEN  EN   0 {vdd}

* bias current, switched off with the bias block in power-down
IBIAS VDDA IBIAS dc 1u
RBIAS VDDA IBIAS 10meg
XBIAS IBIAS BIAS_N BIAS_P EN VDDA 0 tisra_bias

* thresholds, powered apart from VDDA
VREFP REFP_SRC 0 0.78
RREFP REFP_SRC REFP 20k
CREFP REFP 0 2p
VREFN REFN_SRC 0 0.42
RREFN REFN_SRC REFN 20k
CREFN REFN 0 2p

* DCO halves, VH = 1.0 V through tau = 318.3 ns
* Each ramp is the timing network's step response, so the slope at the
* trip point is 0.69 mV/ns rising and 1.32 mV/ns falling.
VRISE RISE_SRC 0 pwl(0 0.42 20n 0.42 21n 1.0)
RRISE RISE_SRC RISE 159.15k
CRISE RISE 0 2p
VFALL FALL_SRC 0 pwl(0 0.78 20n 0.78 21n 0)
RFALL FALL_SRC FALL 159.15k
CFALL FALL 0 2p

* comparators, each into one kit gate input
XCN RISE REFP TRIP_N BIAS_N EN VDDA 0 tisra_comp_n
XCP FALL REFN TRIP_P BIAS_P EN VDDA 0 tisra_comp_p
XGN LOAD_N TRIP_N 0 VDDA 0 sg13g2_nor2_1
XGP LOAD_P TRIP_P 0 VDDA 0 sg13g2_nor2_1

.control
tran 0.1n 420n 0 4n
meas tran vdda_level find v(vdda) at=10n
let half = vdda_level/2
meas tran t_in_n  when v(rise)=0.78 rise=1
meas tran t_out_n when v(trip_n)=$&half rise=1
meas tran t_in_p  when v(fall)=0.42 fall=1
meas tran t_out_p when v(trip_p)=$&half rise=1
meas tran i_vdda avg i(vdda) from=100n to=180n
let td_n_ns = (t_out_n - t_in_n)*1e9
let td_p_ns = (t_out_p - t_in_p)*1e9
let idd_ua = -i_vdda*1e6
print td_n_ns td_p_ns idd_ua
.endc
.end
