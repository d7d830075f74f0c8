* ============================================================================
* tisra_drive.sp : drive level regulator, VH from VREFP
* ============================================================================

.subckt tisra_drive VREFP VH BIAS_N EN VDDA VSS
XCORE VREFP VH VH BIAS_N EN VDDA VSS tisra_drive_core
.ends tisra_drive

* SENSE is a separate pin only so that the loop bench can break the loop there
.subckt tisra_drive_core VREFP SENSE VH BIAS_N EN VDDA VSS

* enable
XINV       EN_B     EN       VDDA     VSS   sg13g2_inv_1

* tail, one 1 uA unit per instance
XTAIL1     TAIL     BIAS_N   VSS      VSS   sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTAILSW    COMMON   EN       TAIL     VSS   sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair, area set by offset
XINFB      MIRROR   FEEDBACK COMMON   VSS   sg13_lv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XINREF     GATE     VREFP    COMMON   VSS   sg13_lv_nmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* load mirror
XLOADM     MIRROR   MIRROR   VDDA     VDDA  sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XLOADG     GATE     MIRROR   VDDA     VDDA  sg13_lv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* gate compensation, series RC to VDDA
XRZ1       GATE     COMP1    VSS      rppd w=0.5u l=144u
XRZ2       COMP1    COMP2    VSS      rppd w=0.5u l=144u
XRZ3       COMP2    COMP3    VSS      rppd w=0.5u l=144u
XRZ4       COMP3    COMP4    VSS      rppd w=0.5u l=144u
XRZ5       COMP4    COMP5    VSS      rppd w=0.5u l=144u
XRZ6       COMP5    COMP6    VSS      rppd w=0.5u l=144u
XRZ7       COMP6    COMP7    VSS      rppd w=0.5u l=144u
XRZ8       COMP7    COMP8    VSS      rppd w=0.5u l=144u
XCC1       COMP8    VDDA     cap_cmim w=52u l=52u

* pass device
XPASS1     VH       GATE     VDDA     VDDA  sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPASS2     VH       GATE     VDDA     VDDA  sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPASS3     VH       GATE     VDDA     VDDA  sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* power-down clamps
XOFFGATE   GATE     EN       VDDA     VDDA  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOFFVH     VH       EN_B     VSS      VSS   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* divider, 11 units over 39 units
XRT1       SENSE    TOP1     VSS      rppd w=1u l=38.5u
XRT2       TOP1     TOP2     VSS      rppd w=1u l=38.5u
XRT3       TOP2     TOP3     VSS      rppd w=1u l=38.5u
XRT4       TOP3     TOP4     VSS      rppd w=1u l=38.5u
XRT5       TOP4     TOP5     VSS      rppd w=1u l=38.5u
XRT6       TOP5     TOP6     VSS      rppd w=1u l=38.5u
XRT7       TOP6     TOP7     VSS      rppd w=1u l=38.5u
XRT8       TOP7     TOP8     VSS      rppd w=1u l=38.5u
XRT9       TOP8     TOP9     VSS      rppd w=1u l=38.5u
XRT10      TOP9     TOP10    VSS      rppd w=1u l=38.5u
XRT11      TOP10    FEEDBACK VSS      rppd w=1u l=38.5u
XRB1       FEEDBACK BOTTOM1  VSS      rppd w=1u l=38.5u
XRB2       BOTTOM1  BOTTOM2  VSS      rppd w=1u l=38.5u
XRB3       BOTTOM2  BOTTOM3  VSS      rppd w=1u l=38.5u
XRB4       BOTTOM3  BOTTOM4  VSS      rppd w=1u l=38.5u
XRB5       BOTTOM4  BOTTOM5  VSS      rppd w=1u l=38.5u
XRB6       BOTTOM5  BOTTOM6  VSS      rppd w=1u l=38.5u
XRB7       BOTTOM6  BOTTOM7  VSS      rppd w=1u l=38.5u
XRB8       BOTTOM7  BOTTOM8  VSS      rppd w=1u l=38.5u
XRB9       BOTTOM8  BOTTOM9  VSS      rppd w=1u l=38.5u
XRB10      BOTTOM9  BOTTOM10 VSS      rppd w=1u l=38.5u
XRB11      BOTTOM10 BOTTOM11 VSS      rppd w=1u l=38.5u
XRB12      BOTTOM11 BOTTOM12 VSS      rppd w=1u l=38.5u
XRB13      BOTTOM12 BOTTOM13 VSS      rppd w=1u l=38.5u
XRB14      BOTTOM13 BOTTOM14 VSS      rppd w=1u l=38.5u
XRB15      BOTTOM14 BOTTOM15 VSS      rppd w=1u l=38.5u
XRB16      BOTTOM15 BOTTOM16 VSS      rppd w=1u l=38.5u
XRB17      BOTTOM16 BOTTOM17 VSS      rppd w=1u l=38.5u
XRB18      BOTTOM17 BOTTOM18 VSS      rppd w=1u l=38.5u
XRB19      BOTTOM18 BOTTOM19 VSS      rppd w=1u l=38.5u
XRB20      BOTTOM19 BOTTOM20 VSS      rppd w=1u l=38.5u
XRB21      BOTTOM20 BOTTOM21 VSS      rppd w=1u l=38.5u
XRB22      BOTTOM21 BOTTOM22 VSS      rppd w=1u l=38.5u
XRB23      BOTTOM22 BOTTOM23 VSS      rppd w=1u l=38.5u
XRB24      BOTTOM23 BOTTOM24 VSS      rppd w=1u l=38.5u
XRB25      BOTTOM24 BOTTOM25 VSS      rppd w=1u l=38.5u
XRB26      BOTTOM25 BOTTOM26 VSS      rppd w=1u l=38.5u
XRB27      BOTTOM26 BOTTOM27 VSS      rppd w=1u l=38.5u
XRB28      BOTTOM27 BOTTOM28 VSS      rppd w=1u l=38.5u
XRB29      BOTTOM28 BOTTOM29 VSS      rppd w=1u l=38.5u
XRB30      BOTTOM29 BOTTOM30 VSS      rppd w=1u l=38.5u
XRB31      BOTTOM30 BOTTOM31 VSS      rppd w=1u l=38.5u
XRB32      BOTTOM31 BOTTOM32 VSS      rppd w=1u l=38.5u
XRB33      BOTTOM32 BOTTOM33 VSS      rppd w=1u l=38.5u
XRB34      BOTTOM33 BOTTOM34 VSS      rppd w=1u l=38.5u
XRB35      BOTTOM34 BOTTOM35 VSS      rppd w=1u l=38.5u
XRB36      BOTTOM35 BOTTOM36 VSS      rppd w=1u l=38.5u
XRB37      BOTTOM36 BOTTOM37 VSS      rppd w=1u l=38.5u
XRB38      BOTTOM37 BOTTOM38 VSS      rppd w=1u l=38.5u
XRB39      BOTTOM38 VSS      VSS      rppd w=1u l=38.5u

* divider speed-up across the top string
XCFF       SENSE    FEEDBACK cap_cmim w=36u l=36u

* decoupling
* 200 pF is needed to hold VH within 1 mV of its mean at the crossings while both bridges switch
XCOUT1     VH       VSS      cap_cmim w=129u l=129u
XCOUT2     VH       VSS      cap_cmim w=129u l=129u
XCOUT3     VH       VSS      cap_cmim w=129u l=129u
XCOUT4     VH       VSS      cap_cmim w=129u l=129u
XCOUT5     VH       VSS      cap_cmim w=129u l=129u
XCOUT6     VH       VSS      cap_cmim w=129u l=129u
XCOUT7     VH       VSS      cap_cmim w=129u l=129u
XCOUT8     VH       VSS      cap_cmim w=129u l=129u
.ends tisra_drive_core
