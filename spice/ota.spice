* ----------------------------------------------------------------------------
* ota.spice  fully differential Miller OTA with resistive-sense CMFB
* ----------------------------------------------------------------------------

* ---- NMOS stack -------------------------------------------------------------
* In weak inversion the lv NMOS keeps little output resistance even at
* L = 20 um (about 0.4 of its current per volt of drain swing). A wide upper
* device on the same gate holds the long lower one at about 0.1 V and cuts
* that to 0.03 per volt, so every NMOS mirror and load here is one or more of
* these stacks. A stack carries 25 nA in the bias branches.
.subckt ota_nmos_stack D G S
xtop     D      G      inner  S    sg13_lv_nmos w=8u l=4u
xbottom  inner  G      S      S    sg13_lv_nmos w=1u l=20u
.ends ota_nmos_stack

* ---- amplifier without its sense resistors ----------------------------------
* SENSE is the gate of the common-mode amplifier, which ota brings out as
* CMGATE.
.subckt ota_core INP INN OUTP OUTN SENSE VCM IBN VDD VSS

* ---- bias -------------------------------------------------------------------
* IBN (100 nA in) on four stacks, copied 1:1 into the PMOS diode. PMOS units
* are 2/4 um at 50 nA.
xbias_diode1  IBN        IBN        VSS  ota_nmos_stack
xbias_diode2  IBN        IBN        VSS  ota_nmos_stack
xbias_diode3  IBN        IBN        VSS  ota_nmos_stack
xbias_diode4  IBN        IBN        VSS  ota_nmos_stack
xbias_copy1   bias_p     IBN        VSS  ota_nmos_stack
xbias_copy2   bias_p     IBN        VSS  ota_nmos_stack
xbias_copy3   bias_p     IBN        VSS  ota_nmos_stack
xbias_copy4   bias_p     IBN        VSS  ota_nmos_stack
xbias_pmos    bias_p     bias_p     VDD  VDD  sg13_lv_pmos w=2u l=4u m=2

* The load bias comes from the PMOS rail, so load and tail currents share one
* mirror and their ratio holds over supply and process.
xload_pmos    load_bias  bias_p     VDD  VDD  sg13_lv_pmos w=2u l=4u m=1  $ 50 nA
xload_diode1  load_bias  load_bias  VSS  ota_nmos_stack
xload_diode2  load_bias  load_bias  VSS  ota_nmos_stack

* ---- input stage ------------------------------------------------------------
xtail         tail       bias_p     VDD  VDD  sg13_lv_pmos w=2u l=4u m=4  $ 200 nA

* Four 8/2 um devices a side, 64 um2, for 0.4 mV sigma of VT difference from
* the kit's 2.2 mV um. Weak inversion for the most gm per nA. Bodies on the
* tail, so both sides share one well.
xinput_p1     first_p    INP        tail tail sg13_lv_pmos w=8u l=2u
xinput_p2     first_p    INP        tail tail sg13_lv_pmos w=8u l=2u
xinput_p3     first_p    INP        tail tail sg13_lv_pmos w=8u l=2u
xinput_p4     first_p    INP        tail tail sg13_lv_pmos w=8u l=2u
xinput_n1     first_n    INN        tail tail sg13_lv_pmos w=8u l=2u
xinput_n2     first_n    INN        tail tail sg13_lv_pmos w=8u l=2u
xinput_n3     first_n    INN        tail tail sg13_lv_pmos w=8u l=2u
xinput_n4     first_n    INN        tail tail sg13_lv_pmos w=8u l=2u

* With the outputs, and so the inputs through the feedback resistors, at VDD
* the pair is off, and the stage would hold itself there. These devices then
* take the whole tail into both first-stage nodes and pull the outputs down.
* In normal operation they carry about a tenth of the tail, equally into both
* sides, so they add no differential signal.
xescape_p     first_p    VCM        tail tail sg13_lv_pmos w=4u l=2u
xescape_n     first_n    VCM        tail tail sg13_lv_pmos w=4u l=2u

* Five stacks a side, 125 nA: the pair's 100 nA plus 25 nA from the
* common-mode amplifier. Their gm is close to the pair's, so the 100 um2 of
* lower devices is sized for about 0.5 mV of input offset.
xload_p1      first_p    load_bias  VSS  ota_nmos_stack
xload_p2      first_p    load_bias  VSS  ota_nmos_stack
xload_p3      first_p    load_bias  VSS  ota_nmos_stack
xload_p4      first_p    load_bias  VSS  ota_nmos_stack
xload_p5      first_p    load_bias  VSS  ota_nmos_stack
xload_n1      first_n    load_bias  VSS  ota_nmos_stack
xload_n2      first_n    load_bias  VSS  ota_nmos_stack
xload_n3      first_n    load_bias  VSS  ota_nmos_stack
xload_n4      first_n    load_bias  VSS  ota_nmos_stack
xload_n5      first_n    load_bias  VSS  ota_nmos_stack

* ---- common-mode amplifier --------------------------------------------------
* Its own 100 nA tail, so the inputs' common mode, which follows the outputs
* through the feedback resistors, cannot override it. SENSE above VCM steers
* more of the tail into the first-stage nodes, which turns the drivers on and
* lowers the outputs. Equal W/L on both sides centres the outputs on VCM.
xcm_tail      cm_tail    bias_p     VDD  VDD  sg13_lv_pmos w=2u l=4u m=2  $ 100 nA
xcm_sense1    VSS        SENSE      cm_tail cm_tail sg13_lv_pmos w=8u l=2u
xcm_sense2    VSS        SENSE      cm_tail cm_tail sg13_lv_pmos w=8u l=2u
xcm_ref_p     first_p    VCM        cm_tail cm_tail sg13_lv_pmos w=8u l=2u
xcm_ref_n     first_n    VCM        cm_tail cm_tail sg13_lv_pmos w=8u l=2u

* ---- output stage -----------------------------------------------------------
* The driver's gate sets the first-stage nodes at 0.2 to 0.33 V over the
* corners, above the 0.15 V that a load stack needs.
xdriver_p_top     OUTP      first_p  driver_p VSS sg13_lv_nmos w=8u l=1u
xdriver_p_bottom  driver_p  first_p  VSS      VSS sg13_lv_nmos w=2u l=4u
xdriver_n_top     OUTN      first_n  driver_n VSS sg13_lv_nmos w=8u l=1u
xdriver_n_bottom  driver_n  first_n  VSS      VSS sg13_lv_nmos w=2u l=4u
xsource_p     OUTP       bias_p     VDD  VDD  sg13_lv_pmos w=2u l=4u m=9  $ 450 nA
xsource_n     OUTN       bias_p     VDD  VDD  sg13_lv_pmos w=2u l=4u m=9  $ 450 nA

* ---- compensation -----------------------------------------------------------
* 0.49 pF puts the unity-gain frequency at 0.7 to 1.1 MHz over the corners.
* The 210 kohm null resistor is above 1/gm of the driver, so its zero lies
* in the left half-plane.
xnull_p       first_p    zero_p     VSS  rhigh w=0.5u l=65u
xmiller_p     zero_p     OUTP       cap_cmim w=18u l=18u
xnull_n       first_n    zero_n     VSS  rhigh w=0.5u l=65u
xmiller_n     zero_n     OUTN       cap_cmim w=18u l=18u
.ends ota_core

* ---- common-mode sense ------------------------------------------------------
* About 4 Mohm a side at typical, far above the driver's output resistance
* at 450 nA, so the sense costs little gain.
.subckt ota_cm_sense OUTP OUTN SENSE VSS
xsense_p      OUTP       SENSE      VSS  rhigh w=0.5u l=1235u
xsense_n      OUTN       SENSE      VSS  rhigh w=0.5u l=1235u
.ends ota_cm_sense

* ---- ota --------------------------------------------------------------------
* SENSE, the resistor midpoint, and CMGATE, the common-mode amplifier's gate,
* are separate ports. The level above joins them, and the loop-gain bench
* opens the common-mode loop between them.
.subckt ota INP INN OUTP OUTN SENSE CMGATE VCM IBN VDD VSS
xcore         INP INN OUTP OUTN CMGATE VCM IBN VDD VSS ota_core
xsense        OUTP OUTN SENSE VSS ota_cm_sense
.ends ota
