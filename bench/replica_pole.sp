Replica pole bench
* ============================================================================
* replica_pole.sp : replica step response and pole fit
* ============================================================================
.include spice/tisra_cap.sp
.include spice/tisra_array.sp
.include spice/tisra_gates.sp
.include spice/tisra_bridge.sp
.include spice/tisra_load.sp
.include spice/tisra_comp_n.sp
.include spice/tisra_comp_p.sp
.include spice/tisra_replica.sp
.include spice/tisra_matched.sp

.param code=17

* ----------------------------------------------------------------------------
* supplies and enables
* ----------------------------------------------------------------------------
VDDA   vdda   0      {vdd}
VDDS   vdds   0      {vdd}
VEN    en     0      {vdd}

* ----------------------------------------------------------------------------
* drive level
* ----------------------------------------------------------------------------
* 1.0 V at every corner, with a 100 Ohm source and 20 pF of decoupling in
* place of the drive regulator
VVH    vh_src 0      1.0
RVH    vh_src vh     100
CVH    vh     0      20p

* ----------------------------------------------------------------------------
* thresholds
* ----------------------------------------------------------------------------
VREFP  refp_src 0    0.78
RREFP  refp_src vrefp 20k
CREFP  vrefp  0      2p
VREFN  refn_src 0    0.42
RREFN  refn_src vrefn 20k
CREFN  vrefn  0      2p

* ----------------------------------------------------------------------------
* bias diodes
* ----------------------------------------------------------------------------
IBN    vdda   bias_n 1u
XMBN   bias_n bias_n 0      0    sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
IBP    bias_p 0      1u
XMBP   bias_p bias_p vdda   vdda sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* step and code lines
* ----------------------------------------------------------------------------
VIN    in_src 0      pulse(0 {vdd} 200n 0.5n 0.5n 20u 40u)
RIN    in_src rep_in 50
VF0    f0_src 0 {vddd*(code==0)}
RF0    f0_src f0 50
VF1    f1_src 0 {vddd*(code==1)}
RF1    f1_src f1 50
VF2    f2_src 0 {vddd*(code==2)}
RF2    f2_src f2 50
VF3    f3_src 0 {vddd*(code==3)}
RF3    f3_src f3 50
VF4    f4_src 0 {vddd*(code==4)}
RF4    f4_src f4 50
VF5    f5_src 0 {vddd*(code==5)}
RF5    f5_src f5 50
VF6    f6_src 0 {vddd*(code==6)}
RF6    f6_src f6 50
VF7    f7_src 0 {vddd*(code==7)}
RF7    f7_src f7 50
VF8    f8_src 0 {vddd*(code==8)}
RF8    f8_src f8 50
VF9    f9_src 0 {vddd*(code==9)}
RF9    f9_src f9 50
VF10   f10_src 0 {vddd*(code==10)}
RF10   f10_src f10 50
VF11   f11_src 0 {vddd*(code==11)}
RF11   f11_src f11 50
VF12   f12_src 0 {vddd*(code==12)}
RF12   f12_src f12 50
VF13   f13_src 0 {vddd*(code==13)}
RF13   f13_src f13 50
VF14   f14_src 0 {vddd*(code==14)}
RF14   f14_src f14 50
VF15   f15_src 0 {vddd*(code==15)}
RF15   f15_src f15 50
VF16   f16_src 0 {vddd*(code==16)}
RF16   f16_src f16 50
VF17   f17_src 0 {vddd*(code==17)}
RF17   f17_src f17 50
VF18   f18_src 0 {vddd*(code==18)}
RF18   f18_src f18 50
VF19   f19_src 0 {vddd*(code==19)}
RF19   f19_src f19 50
VF20   f20_src 0 {vddd*(code==20)}
RF20   f20_src f20 50
VF21   f21_src 0 {vddd*(code==21)}
RF21   f21_src f21 50
VF22   f22_src 0 {vddd*(code==22)}
RF22   f22_src f22 50
VF23   f23_src 0 {vddd*(code==23)}
RF23   f23_src f23 50
VF24   f24_src 0 {vddd*(code==24)}
RF24   f24_src f24 50
VF25   f25_src 0 {vddd*(code==25)}
RF25   f25_src f25 50
VF26   f26_src 0 {vddd*(code==26)}
RF26   f26_src f26 50
VF27   f27_src 0 {vddd*(code==27)}
RF27   f27_src f27 50
VF28   f28_src 0 {vddd*(code==28)}
RF28   f28_src f28 50
VF29   f29_src 0 {vddd*(code==29)}
RF29   f29_src f29 50
VF30   f30_src 0 {vddd*(code==30)}
RF30   f30_src f30 50
VF31   f31_src 0 {vddd*(code==31)}
RF31   f31_src f31 50

* ----------------------------------------------------------------------------
* device under test
* ----------------------------------------------------------------------------
XREP   rep_in
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11 rs12 rs13 rs14 rs15
+ rs16 rs17 rs18 rs19 rs20 rs21 rs22 rs23 rs24 rs25 rs26 rs27 rs28 rs29 rs30 rs31
+ rsb0 rsb1 rsb2 rsb3 rsb4 rsb5 rsb6 rsb7 rsb8 rsb9 rsb10 rsb11 rsb12 rsb13 rsb14 rsb15
+ rsb16 rsb17 rsb18 rsb19 rsb20 rsb21 rsb22 rsb23 rsb24 rsb25 rsb26 rsb27 rsb28 rsb29 rsb30 rsb31
+ rdp rdn vh en vdds vdda 0 tisra_replica

* DCO side of the core idle, every tap open
XMATCH 0 0 dco_p dco_n dco_up dco_down
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdds vdds vdds vdds vdds vdds vdds vdds vdds vdds vdds vdds vdds vdds vdds vdds
+ vdds vdds vdds vdds vdds vdds vdds vdds vdds vdds vdds vdds vdds vdds vdds vdds
+ rdp rdn rep_outp rep_outn
+ rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11 rs12 rs13 rs14 rs15
+ rs16 rs17 rs18 rs19 rs20 rs21 rs22 rs23 rs24 rs25 rs26 rs27 rs28 rs29 rs30 rs31
+ rsb0 rsb1 rsb2 rsb3 rsb4 rsb5 rsb6 rsb7 rsb8 rsb9 rsb10 rsb11 rsb12 rsb13 rsb14 rsb15
+ rsb16 rsb17 rsb18 rsb19 rsb20 rsb21 rsb22 rsb23 rsb24 rsb25 rsb26 rsb27 rsb28 rsb29 rsb30 rsb31
+ vrefp vrefn bias_n bias_p en vdda 0 tisra_matched

* ----------------------------------------------------------------------------
* pole fit
* ----------------------------------------------------------------------------
* The output swings from -VH to +VH with no DC current at either end, so the
* end value is taken as minus the start value and the run stops after t90.
.control
save v(rep_outp) v(rep_outn)
let codes = vector(3)
let codes[0] = 17
let codes[1] = 0
let codes[2] = 31
let i = 0
while i < 3
  let c = codes[i]
  if i > 0
    alterparam code = $&c
    reset
  end
  tran 1n 2u 0 2n
  let vd = v(rep_outp) - v(rep_outn)
  let t10 = -1
  let t90 = -1
  meas tran v_start find vd at=195n
  let l10 = 0.8*v_start
  let l90 = -0.8*v_start
  meas tran t10 when vd=$&l10 rise=1
  meas tran t90 when vd=$&l90 rise=1
  if (t10 > 0) & (t90 > t10)
    let tau = (t90 - t10)/ln(9)
    let tau_ns = tau*1e9
    let pole_khz = 1e-3/(2*pi*tau)
    if c = 17
      echo tau_ns = $&tau_ns
      echo pole_khz = $&pole_khz
    else
      if c = 0
        echo tau_code0_ns = $&tau_ns
        echo pole_code0_khz = $&pole_khz
      else
        echo tau_code31_ns = $&tau_ns
        echo pole_code31_khz = $&pole_khz
      end
    end
  else
    echo fit failed at code $&c
  end
  let i = i + 1
end
.endc
.end
