comp_delay: comparator delay on the DCO ramps, current, input capacitance
* ============================================================================
* comp_delay.sp : comparator delay and current testbench
* ============================================================================
.include spice/tisra_comp_n.sp
.include spice/tisra_comp_p.sp
.include spice/tisra_load.sp
.include spice/tisra_bias.sp

* supplies and enable
* Each block has its own supply source, so that its current can be read apart.
VDDA VDDA 0 {vdd}
VDDN VDDN 0 {vdd}
VDDP VDDP 0 {vdd}
VDDL VDDL 0 {vdd}
VDDC VDDC 0 {vdd}
VEN  EN   0 {vdd}

* bias current, switched off with the bias block in power-down
IBIAS VDDA IBIAS dc 1u
RBIAS VDDA IBIAS 10meg
XBIAS IBIAS BIAS_N BIAS_P EN VDDA 0 tisra_bias

* thresholds, powered apart from VDDA
* Each comparator takes its threshold directly, so the kick at the trip is
* read on these nodes.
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
XCN RISE REFP TRIP_N BIAS_N EN VDDN 0 tisra_comp_n
XCP FALL REFN TRIP_P BIAS_P EN VDDP 0 tisra_comp_p
XGN LOAD_N TRIP_N 0 VDDN 0 sg13g2_nor2_1
XGP LOAD_P TRIP_P 0 VDDP 0 sg13g2_nor2_1

* input capacitance, node P and the load copy on N
VCIN  CIN  0 dc 0.5 ac 1
VCINL CINL 0 dc 0.5 ac 1
XCN2  CIN  REFP OUT_N2 BIAS_N EN VDDC 0 tisra_comp_n
XCP2  CIN  REFN OUT_P2 BIAS_P EN VDDC 0 tisra_comp_p
XGN2  LOAD_N2 OUT_N2 0 VDDC 0 sg13g2_nor2_1
XGP2  LOAD_P2 OUT_P2 0 VDDC 0 sg13g2_nor2_1
XL    CINL REFP REFN BIAS_N BIAS_P VDDL 0 tisra_load

.control
save v(vdda) v(rise) v(fall) v(trip_n) v(trip_p) v(refp) v(refn) i(vdda) i(vddn) i(vddp) i(vddl) i(vcin) i(vcinl)

* delay on the ramps
tran 0.1n 420n 0 4n
meas tran vdda_level find v(vdda) at=10n
let half = vdda_level/2
meas tran t_in_n  when v(rise)=0.78 rise=1
meas tran t_out_n when v(trip_n)=$&half rise=1
meas tran t_in_p  when v(fall)=0.42 fall=1
meas tran t_out_p when v(trip_p)=$&half rise=1
meas tran i_bias avg i(vdda) from=100n to=180n
meas tran i_n    avg i(vddn) from=100n to=180n
meas tran i_p    avg i(vddp) from=100n to=180n
meas tran i_load avg i(vddl) from=100n to=180n
meas tran refp_rest  find v(refp) at=19n
meas tran refp_trip  find v(refp) when v(trip_n)=$&half rise=1
meas tran refn_rest  find v(refn) at=19n
meas tran refn_trip  find v(refn) when v(trip_p)=$&half rise=1
let td_n_ns = (t_out_n - t_in_n)*1e9
let td_p_ns = (t_out_p - t_in_p)*1e9
let idd_ua = -(i_bias + i_n + i_p)*1e6
let idd_load_ua = -i_load*1e6
let ref_ripple_n_mv = (refp_trip - refp_rest)*1e3
let ref_ripple_p_mv = (refn_trip - refn_rest)*1e3
print td_n_ns td_p_ns idd_ua idd_load_ua ref_ripple_n_mv ref_ripple_p_mv

* input capacitance at 1 MHz, 0.2 V to 1.0 V
foreach mv 200 300 400 500 600 700 800 900 1000
  let level = $mv/1000
  alter vcin  dc = $&level
  alter vcinl dc = $&level
  ac lin 1 1meg 1meg
  let cin_p = -imag(i(vcin))/(2*pi*1e6)*1e15
  let cin_l = -imag(i(vcinl))/(2*pi*1e6)*1e15
  echo "cin_p_ff_at_$mv = $&cin_p"
  echo "cin_load_ff_at_$mv = $&cin_l"
end
rusage time
.endc
.end
