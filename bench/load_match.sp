load_match: load copy against both comparators, capacitance and current
* ============================================================================
* load_match.sp : load copy capacitance and current testbench
* ============================================================================
.include spice/tisra_comp_n.sp
.include spice/tisra_comp_p.sp
.include spice/tisra_load.sp
.include spice/tisra_bias.sp

* ----------------------------------------------------------------------------
* supplies, bias and thresholds
* ----------------------------------------------------------------------------
VDDA VDDA 0 {vdd}
VDDC VDDC 0 {vdd}
VDDL VDDL 0 {vdd}
VEN  EN   0 {vdd}

IBIAS VDDA IBIAS dc 1u
RBIAS VDDA IBIAS 10meg
XBIAS IBIAS BIAS_N BIAS_P EN VDDA 0 tisra_bias

VREFP REFP_SRC 0 0.78
RREFP REFP_SRC REFP 20k
CREFP REFP 0 2p
VREFN REFN_SRC 0 0.42
RREFN REFN_SRC REFN 20k
CREFN REFN 0 2p

* ----------------------------------------------------------------------------
* both comparators and the copy on one source
* ----------------------------------------------------------------------------
* The zero-volt sources split the drive, so each side's current is read
* apart while both nodes follow exactly the same voltage.
VIN  DRIVE 0 dc 0.2 ac 1 pwl(0 0.2 200n 0.2 8200n 1.0 8400n 1.0)
VCMP DRIVE COMP 0
VCPY DRIVE COPY 0

XCN  COMP REFP OUT_N BIAS_N EN VDDC 0 tisra_comp_n
XCP  COMP REFN OUT_P BIAS_P EN VDDC 0 tisra_comp_p
XGN  LOAD_N OUT_N 0 VDDC 0 sg13g2_nor2_1
XGP  LOAD_P OUT_P 0 VDDC 0 sg13g2_nor2_1
XL   COPY REFP REFN BIAS_N BIAS_P VDDL 0 tisra_load

* ----------------------------------------------------------------------------
* power-down copy
* ----------------------------------------------------------------------------
* A second bias block with EN low sets BIAS_N and BIAS_P as in power-down,
* with IBIAS switched off as the chip's bias block does.
VDDO  VDDO 0 {vdd}
VENO  ENO  0 0
IBIASO VDDO IBIASO dc 0
RBIASO VDDO IBIASO 10meg
XBIASO IBIASO BIAS_NO BIAS_PO ENO VDDO 0 tisra_bias
VDDLO VDDLO 0 {vdd}
XLO   PD_IN REFP REFN BIAS_NO BIAS_PO VDDLO 0 tisra_load
RPDIN PD_IN 0 1k

.control
save i(vcmp) i(vcpy) i(vddl) i(vddlo)

* ----------------------------------------------------------------------------
* idle current
* ----------------------------------------------------------------------------
* Taken from a transient, because a failed operating point would pass
* silently into one.
tran 5n 200n 0 5n
meas tran i_copy    avg i(vddl)  from=100n to=200n
meas tran i_copy_pd avg i(vddlo) from=100n to=200n
let idd_copy_ua    = -i_copy*1e6
let idd_copy_pd_na = -i_copy_pd*1e9
echo "idd_copy_ua = $&idd_copy_ua"
echo "idd_copy_pd_na = $&idd_copy_pd_na"

* ----------------------------------------------------------------------------
* charge on a slow ramp, 0.2 V to 1.0 V in 8 us
* ----------------------------------------------------------------------------
tran 2n 8400n 0 10n
meas tran q_comp integ i(vcmp) from=200n to=8200n
meas tran q_copy integ i(vcpy) from=200n to=8200n
let q_comp_fc = q_comp*1e15
let q_copy_fc = q_copy*1e15
let charge_mismatch_pct = (q_copy/q_comp - 1)*100
echo "q_comp_fc = $&q_comp_fc"
echo "q_copy_fc = $&q_copy_fc"
echo "charge_mismatch_pct = $&charge_mismatch_pct"

* ----------------------------------------------------------------------------
* small-signal capacitance at 1 MHz
* ----------------------------------------------------------------------------
* Each analysis opens a new plot, so the worst mismatch is carried in a
* shell variable.
set worst = 0
foreach mv 200 300 400 500 600 700 800 900 1000
  let level = $mv/1000
  alter vin dc = $&level
  ac lin 1 1meg 1meg
  let cin_comp = imag(i(vcmp))/(2*pi*1e6)*1e15
  let cin_copy = imag(i(vcpy))/(2*pi*1e6)*1e15
  let mismatch = (cin_copy/cin_comp - 1)*100
  echo "cin_comp_ff_at_$mv = $&cin_comp"
  echo "cin_copy_ff_at_$mv = $&cin_copy"
  echo "cin_mismatch_pct_at_$mv = $&mismatch"
  if abs(mismatch) > abs($worst)
    set worst = "$&mismatch"
  end
end
echo "cin_worst_mismatch_pct = $worst"
rusage time
.endc
.end
