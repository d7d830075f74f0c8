* ============================================================================
* tisra_drive.sp : drive level regulator, VH from VREFP
* ============================================================================

.subckt tisra_drive VREFP VH BIAS_N EN VDDA VSS
XCORE VREFP VH VH BIAS_N EN VDDA VSS tisra_drive_core
.ends tisra_drive

* SENSE is a separate pin only so that the loop bench can break the loop there.
* Both loops pass through it: the divider and the source of the sense device.
.subckt tisra_drive_core VREFP SENSE VH BIAS_N EN VDDA VSS

* enable
* Stacked minimum NMOS, which leak 0.2 nA at the fast corner with EN low where
* the kit inverter drew 1.8 nA.
XINVP      EN_B     EN       VDDA     VDDA  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINVN1     EN_B     EN       EN_S     VSS   sg13_lv_nmos w=0.3u l=0.13u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
XINVN2     EN_S     EN       VSS      VSS   sg13_lv_nmos w=0.3u l=0.13u as=0.1p  ad=0.1p  ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* Reference filter
* ----------------------------------------------------------------------------
* about 400 kOhm and 1 pF, 0.4 us
XRF1       VREFP    REF1     VSS      rppd w=0.5u l=192u
XRF2       REF1     REF2     VSS      rppd w=0.5u l=192u
XRF3       REF2     REF3     VSS      rppd w=0.5u l=192u
XRF4       REF3     REF_F    VSS      rppd w=0.5u l=192u
XCF        REF_F    VSS      cap_cmim w=25.82u l=25.82u

* ----------------------------------------------------------------------------
* Error amplifier, sets the DC level
* ----------------------------------------------------------------------------
* tail, one 1 uA unit
XTAIL      TAIL     BIAS_N   VSS      VSS   sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTAILSW    COMMON   EN       TAIL     VSS   sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair, area set by offset
* W/L is kept low so that COMMON sits far enough below VG for the pair to
* stay saturated, 0.17 V at slow where the two lie closest.
XINREF     MIRROR   REF_F    COMMON   VSS   sg13_lv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XINFB      VG       FEEDBACK COMMON   VSS   sg13_lv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* load mirror
XLOADM     MIRROR   MIRROR   VDDA     VDDA  sg13_lv_pmos w=6u l=12u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XLOADG     VG       MIRROR   VDDA     VDDA  sg13_lv_pmos w=6u l=12u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* integrating capacitor
XCG        VG       VSS      cap_cmim w=25.82u l=25.82u

* ----------------------------------------------------------------------------
* Fast loop, flipped voltage follower
* ----------------------------------------------------------------------------
* The sense device carries the 2 uA sink from VH to X, so that VH sits one VSG
* above VG and a load step reaches X without passing the error amplifier. It
* is wide to keep its VSG low, which keeps VG above COMMON.
XSENSE     SENSE_D  VG       SENSE    SENSE sg13_lv_pmos w=12u l=0.26u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* The sense switch opens in power-down, because X is pulled to VDDA and would
* otherwise feed VH through the sense device. It is a transmission gate, because
* X lies between 0.4 V and 0.9 V over the corners.
XSENSEN    X        EN       SENSE_D  VSS   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSENSEP    X        EN_B     SENSE_D  VDDA  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sink, two 1 uA units
* The switches are 1 um wide. Below the off sink they leak 1.6 nA each at the
* fast corner against 3 nA at 2 um, and they raise the loop gain by 2 dB
* without cost in phase margin or settling. Two in series would cost 3
* degrees of margin.
XSINK1     SINK1    BIAS_N   VSS      VSS   sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSINKSW1   X        EN       SINK1    VSS   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSINK2     SINK2    BIAS_N   VSS      VSS   sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSINKSW2   X        EN       SINK2    VSS   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gain limit at X, about 620 kOhm to VDDA above 200 kHz
* Rz sets the fast loop's transconductance (gm_pass gm_sense Rz) and, with the
* substrate capacitance of its own rppd, the pole at X.
XRZ1       X        COMP1    VSS      rppd w=0.5u l=300u
XRZ2       COMP1    COMP2    VSS      rppd w=0.5u l=300u
XRZ3       COMP2    COMP3    VSS      rppd w=0.5u l=300u
XRZ4       COMP3    COMP4    VSS      rppd w=0.5u l=300u
XCZ        COMP4    VDDA     cap_cmim w=30u l=30u

* pass device
* Small on purpose. At fast it must need about 0.42 V of VSG at the load, else
* X rises above VH less the sense device's saturation voltage and the fast
* loop collapses. Four times wider lowered the output impedance by 40 % at
* tt but lost the fast loop at fast.
XPASS1     VH       X        VDDA     VDDA  sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPASS2     VH       X        VDDA     VDDA  sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------
* VG starts from VSS on wake-up, so VH rises with it from one VSG above.
XOFFX      X        EN       VDDA     VDDA  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOFFVG     VG       EN_B     VSS      VSS   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOFFVH     VH       EN_B     VSS      VSS   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Divider, 11 units over 39 units, 1 MOhm
* ----------------------------------------------------------------------------
XRT1       SENSE    TOP1     VSS      rppd w=1u l=77u
XRT2       TOP1     TOP2     VSS      rppd w=1u l=77u
XRT3       TOP2     TOP3     VSS      rppd w=1u l=77u
XRT4       TOP3     TOP4     VSS      rppd w=1u l=77u
XRT5       TOP4     TOP5     VSS      rppd w=1u l=77u
XRT6       TOP5     TOP6     VSS      rppd w=1u l=77u
XRT7       TOP6     TOP7     VSS      rppd w=1u l=77u
XRT8       TOP7     TOP8     VSS      rppd w=1u l=77u
XRT9       TOP8     TOP9     VSS      rppd w=1u l=77u
XRT10      TOP9     TOP10    VSS      rppd w=1u l=77u
XRT11      TOP10    FEEDBACK VSS      rppd w=1u l=77u
XRB1       FEEDBACK BOTTOM1  VSS      rppd w=1u l=77u
XRB2       BOTTOM1  BOTTOM2  VSS      rppd w=1u l=77u
XRB3       BOTTOM2  BOTTOM3  VSS      rppd w=1u l=77u
XRB4       BOTTOM3  BOTTOM4  VSS      rppd w=1u l=77u
XRB5       BOTTOM4  BOTTOM5  VSS      rppd w=1u l=77u
XRB6       BOTTOM5  BOTTOM6  VSS      rppd w=1u l=77u
XRB7       BOTTOM6  BOTTOM7  VSS      rppd w=1u l=77u
XRB8       BOTTOM7  BOTTOM8  VSS      rppd w=1u l=77u
XRB9       BOTTOM8  BOTTOM9  VSS      rppd w=1u l=77u
XRB10      BOTTOM9  BOTTOM10 VSS      rppd w=1u l=77u
XRB11      BOTTOM10 BOTTOM11 VSS      rppd w=1u l=77u
XRB12      BOTTOM11 BOTTOM12 VSS      rppd w=1u l=77u
XRB13      BOTTOM12 BOTTOM13 VSS      rppd w=1u l=77u
XRB14      BOTTOM13 BOTTOM14 VSS      rppd w=1u l=77u
XRB15      BOTTOM14 BOTTOM15 VSS      rppd w=1u l=77u
XRB16      BOTTOM15 BOTTOM16 VSS      rppd w=1u l=77u
XRB17      BOTTOM16 BOTTOM17 VSS      rppd w=1u l=77u
XRB18      BOTTOM17 BOTTOM18 VSS      rppd w=1u l=77u
XRB19      BOTTOM18 BOTTOM19 VSS      rppd w=1u l=77u
XRB20      BOTTOM19 BOTTOM20 VSS      rppd w=1u l=77u
XRB21      BOTTOM20 BOTTOM21 VSS      rppd w=1u l=77u
XRB22      BOTTOM21 BOTTOM22 VSS      rppd w=1u l=77u
XRB23      BOTTOM22 BOTTOM23 VSS      rppd w=1u l=77u
XRB24      BOTTOM23 BOTTOM24 VSS      rppd w=1u l=77u
XRB25      BOTTOM24 BOTTOM25 VSS      rppd w=1u l=77u
XRB26      BOTTOM25 BOTTOM26 VSS      rppd w=1u l=77u
XRB27      BOTTOM26 BOTTOM27 VSS      rppd w=1u l=77u
XRB28      BOTTOM27 BOTTOM28 VSS      rppd w=1u l=77u
XRB29      BOTTOM28 BOTTOM29 VSS      rppd w=1u l=77u
XRB30      BOTTOM29 BOTTOM30 VSS      rppd w=1u l=77u
XRB31      BOTTOM30 BOTTOM31 VSS      rppd w=1u l=77u
XRB32      BOTTOM31 BOTTOM32 VSS      rppd w=1u l=77u
XRB33      BOTTOM32 BOTTOM33 VSS      rppd w=1u l=77u
XRB34      BOTTOM33 BOTTOM34 VSS      rppd w=1u l=77u
XRB35      BOTTOM34 BOTTOM35 VSS      rppd w=1u l=77u
XRB36      BOTTOM35 BOTTOM36 VSS      rppd w=1u l=77u
XRB37      BOTTOM36 BOTTOM37 VSS      rppd w=1u l=77u
XRB38      BOTTOM37 BOTTOM38 VSS      rppd w=1u l=77u
XRB39      BOTTOM38 VSS      VSS      rppd w=1u l=77u

* speed-up across the top string, against the amplifier's input capacitance
XCFF       SENSE    FEEDBACK cap_cmim w=32.7u l=32.7u

* ----------------------------------------------------------------------------
* Decoupling, 20 pF
* ----------------------------------------------------------------------------
XCOUT1     VH       VSS      cap_cmim w=81.6u l=81.6u
XCOUT2     VH       VSS      cap_cmim w=81.6u l=81.6u
.ends tisra_drive_core
