drive_settle : drive level settling and ripple with both bridges switching
* ============================================================================
* drive_settle.sp : VH settling after EN and ripple at the trips
* ============================================================================
.include spice/tisra_drive.sp

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------
VDDA       VDDA     0        {vdd}
VREF       REF_DC   0        0.78
RREF       REF_DC   VREFP    20k
CREF       VREFP    0        2p
IBIAS      VDDA     BIAS_N   1u
XBIAS      BIAS_N   BIAS_N   0        0     sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Enable and DCO direction
* ----------------------------------------------------------------------------
* The direction toggles every 250 ns from the first edge at 225 ns, close to
* the DCO's half period, so the bridge reverses from the start like the free
* running DCO in warm-up. Each trip sample is taken 1 ns before an edge.
VEN        EN_SRC   0        PWL(0 0 100n 0 100.5n {vdd})
REN        EN_SRC   EN       50
VCLK       CLK_SRC  0        PULSE(0 {vdd} 225n 0.5n 0.5n 249.5n 500n)
RCLK       CLK_SRC  CLK      50
XDIRBUF    DIR      CLK      VDDA     0     sg13g2_buf_1

* ----------------------------------------------------------------------------
* Regulator
* ----------------------------------------------------------------------------
XDRIVE     VREFP    VH       BIAS_N   EN    VDDA 0 tisra_drive

* ----------------------------------------------------------------------------
* DCO timing network at code 16
* ----------------------------------------------------------------------------
XDCOB      DIR      VDDA     EN       DCO_DP DCO_DN VH VDDA 0 tisra_bridge
XDCOP      DCO_DP   DCO_P
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDDA 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ 0 VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA 0 tisra_array
XDCON      DCO_DN   DCO_N
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDDA 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ 0 VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA 0 tisra_array
XDCOC      DCO_P    DCO_N    tisra_cap

* ----------------------------------------------------------------------------
* Replica timing network at code 16, REP_IN low
* ----------------------------------------------------------------------------
XREPB      0        EN       EN       REP_DP REP_DN VH VDDA 0 tisra_bridge
XREPP      REP_DP   REP_P
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDDA 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ 0 VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA 0 tisra_array
XREPN      REP_DN   REP_N
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDDA 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ 0 VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA 0 tisra_array
XREPC      REP_P    REP_N    tisra_cap_replica

* route of VH to both bridges
XWIRE      VH       0        cparasitic c=40f

* ----------------------------------------------------------------------------
* Trip samples
* ----------------------------------------------------------------------------
* 32 half periods follow EN. The settled level is the mean of the last four
* trip samples, and the ripple is taken over the last eight half periods.
.control
save v(vh) v(dir)
tran 1n 8.225u 0 2n
rusage time

let halves    = 32
let trips     = vector(halves)
let enable_at = 100.5e-9
let index     = 0
while index < halves
  let at = 224e-9 + 250e-9 * index
  meas tran sample find v(vh) at = $&at
  let trips[index] = sample
  let sample = 1e3
  let index = index + 1
end

let final = mean(trips[28,31])
let low   = vecmin(trips)
if abs(low) > 10
  echo "drive_settle: a trip sample failed"
end

* last trip sample more than 1 mV from the settled level
let late  = -1
let index = 0
while index < halves
  if abs(trips[index] - final) > 1e-3
    let late = index
  end
  let index = index + 1
end
let vh_settle_us = (224e-9 + 250e-9 * (late + 1) - enable_at) * 1e6
if late < 0
  let vh_settle_us = (224e-9 - enable_at) * 1e6
end

* error 2 us after EN, at the first trip from then on
let first_after = ceil((enable_at + 2e-6 - 224e-9) / 250e-9)
let vh_error_2us_mv = (trips[first_after] - final) * 1e3

meas tran vh_mean avg v(vh) from = 6.224u to = 8.224u
meas tran vh_top  max v(vh) from = 6.224u to = 8.224u
meas tran vh_bottom min v(vh) from = 6.224u to = 8.224u
let vh_trip_ripple_mv = (mean(trips[24,31]) - vh_mean) * 1e3
let vh_trip_spread_mv = (vecmax(trips[24,31]) - vecmin(trips[24,31])) * 1e3
let vh_ripple_pp_mv   = (vh_top - vh_bottom) * 1e3
let vh_final_v        = final

echo "vh_final_v = $&vh_final_v"
echo "vh_settle_us = $&vh_settle_us"
echo "vh_error_2us_mv = $&vh_error_2us_mv"
echo "vh_trip_ripple_mv = $&vh_trip_ripple_mv"
echo "vh_trip_spread_mv = $&vh_trip_spread_mv"
echo "vh_ripple_pp_mv = $&vh_ripple_pp_mv"
.endc
.end
