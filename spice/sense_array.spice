* ----------------------------------------------------------------------------
* sense_array.spice  leakage sense arrays and signed current copies
* ----------------------------------------------------------------------------
.subckt sense_array VNW INP INN SA VCM VDD VSS

* ---- array A: single off devices -------------------------------------------
* One unit is the reference device. Sixty-four units carry 25.6 nA at slow
* 70 C at the top of the range, above the 20 nA floor, and 8.8 uA at fast
* 70 C at zero bias.
* Four units share an instance to keep the loop's device count down. The kit
* draws its W and L offsets once an instance, which overstates their spread,
* but the 2 nm L offset moves a unit by only 2 %.
xa1  sa    VDD   VDD   VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=4
xa2  sa    VDD   VDD   VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=4
xa3  sa    VDD   VDD   VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=4
xa4  sa    VDD   VDD   VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=4
xa5  sa    VDD   VDD   VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=4
xa6  sa    VDD   VDD   VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=4
xa7  sa    VDD   VDD   VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=4
xa8  sa    VDD   VDD   VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=4
xa9  sa    VDD   VDD   VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=4
xa10 sa    VDD   VDD   VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=4
xa11 sa    VDD   VDD   VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=4
xa12 sa    VDD   VDD   VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=4
xa13 sa    VDD   VDD   VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=4
xa14 sa    VDD   VDD   VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=4
xa15 sa    VDD   VDD   VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=4
xa16 sa    VDD   VDD   VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=4

* ---- array B: stacked off units --------------------------------------------
* The bottom device is the reference device, so its drain junction matches a
* unit of array A. The narrow, long top device holds the stack's channel
* current below 1/70 of a unit's at every corner and adds almost no diffusion
* to the middle node. A full-size top device, or a third one, put its own
* drain there, and that junction current pulled the slow 70 C null 190 to
* 200 mV below the crossing.
* 110 stacked units against 64 single ones set k = 55/32. Array B senses
* both junctions of its bottom device, the source's through the middle node,
* while array A's source junctions drain to VDD unsensed (18 % at the
* crossing). That, the gate current and the sense drains' voltage pull k below
* the stack factor's 2. At k = 11/6 the junction-case null lay 25 to 51 mV
* below the crossing.
xbt1  mid1  VDD   VDD   VNW  sg13_lv_pmos w=5u  l=1u    ng=1  m=5
xbb1  sb    VDD   mid1  VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=5
xbt2  mid2  VDD   VDD   VNW  sg13_lv_pmos w=5u  l=1u    ng=1  m=5
xbb2  sb    VDD   mid2  VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=5
xbt3  mid3  VDD   VDD   VNW  sg13_lv_pmos w=5u  l=1u    ng=1  m=5
xbb3  sb    VDD   mid3  VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=5
xbt4  mid4  VDD   VDD   VNW  sg13_lv_pmos w=5u  l=1u    ng=1  m=5
xbb4  sb    VDD   mid4  VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=5
xbt5  mid5  VDD   VDD   VNW  sg13_lv_pmos w=5u  l=1u    ng=1  m=5
xbb5  sb    VDD   mid5  VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=5
xbt6  mid6  VDD   VDD   VNW  sg13_lv_pmos w=5u  l=1u    ng=1  m=5
xbb6  sb    VDD   mid6  VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=5
xbt7  mid7  VDD   VDD   VNW  sg13_lv_pmos w=5u  l=1u    ng=1  m=5
xbb7  sb    VDD   mid7  VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=5
xbt8  mid8  VDD   VDD   VNW  sg13_lv_pmos w=5u  l=1u    ng=1  m=5
xbb8  sb    VDD   mid8  VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=5
xbt9  mid9  VDD   VDD   VNW  sg13_lv_pmos w=5u  l=1u    ng=1  m=5
xbb9  sb    VDD   mid9  VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=5
xbt10 mid10 VDD   VDD   VNW  sg13_lv_pmos w=5u  l=1u    ng=1  m=5
xbb10 sb    VDD   mid10 VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=5
xbt11 mid11 VDD   VDD   VNW  sg13_lv_pmos w=5u  l=1u    ng=1  m=5
xbb11 sb    VDD   mid11 VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=5
xbt12 mid12 VDD   VDD   VNW  sg13_lv_pmos w=5u  l=1u    ng=1  m=5
xbb12 sb    VDD   mid12 VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=5
xbt13 mid13 VDD   VDD   VNW  sg13_lv_pmos w=5u  l=1u    ng=1  m=5
xbb13 sb    VDD   mid13 VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=5
xbt14 mid14 VDD   VDD   VNW  sg13_lv_pmos w=5u  l=1u    ng=1  m=5
xbb14 sb    VDD   mid14 VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=5
xbt15 mid15 VDD   VDD   VNW  sg13_lv_pmos w=5u  l=1u    ng=1  m=5
xbb15 sb    VDD   mid15 VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=5
xbt16 mid16 VDD   VDD   VNW  sg13_lv_pmos w=5u  l=1u    ng=1  m=5
xbb16 sb    VDD   mid16 VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=5
xbt17 mid17 VDD   VDD   VNW  sg13_lv_pmos w=5u  l=1u    ng=1  m=5
xbb17 sb    VDD   mid17 VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=5
xbt18 mid18 VDD   VDD   VNW  sg13_lv_pmos w=5u  l=1u    ng=1  m=5
xbb18 sb    VDD   mid18 VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=5
xbt19 mid19 VDD   VDD   VNW  sg13_lv_pmos w=5u  l=1u    ng=1  m=5
xbb19 sb    VDD   mid19 VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=5
xbt20 mid20 VDD   VDD   VNW  sg13_lv_pmos w=5u  l=1u    ng=1  m=5
xbb20 sb    VDD   mid20 VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=5
xbt21 mid21 VDD   VDD   VNW  sg13_lv_pmos w=5u  l=1u    ng=1  m=5
xbb21 sb    VDD   mid21 VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=5
xbt22 mid22 VDD   VDD   VNW  sg13_lv_pmos w=5u  l=1u    ng=1  m=5
xbb22 sb    VDD   mid22 VNW  sg13_lv_pmos w=80u l=0.13u ng=16 m=5

* ---- cascode bias -----------------------------------------------------------
* Every cascode gate sits at VCM, the inputs' own common mode, so each cascode
* runs with VDS = VGS at the transimpedance input and each mirror device keeps
* 0.2 V or more up to the 11 uA of fast 70 C at zero bias. A fixed diode bias
* could not cover the 0.1 to 0.6 V spread of the kit's VGS over the corners.

* ---- NMOS mirrors -----------------------------------------------------------
* Input diodes sit straight on the sense drains to keep them low (0.05 to
* 0.2 V), because a sense unit's channel current falls about 10 % for every
* 0.1 V on its drain. Each mirror device is eight instances of two 2/2 um
* units, so the copies' threshold spread averages over sixteen units. The
* port SA is array A's diode node, where the up-bias current from
* bias_network joins.
xnad1 sa  sa  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnad2 sa  sa  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnad3 sa  sa  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnad4 sa  sa  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnad5 sa  sa  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnad6 sa  sa  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnad7 sa  sa  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnad8 sa  sa  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnax1 nax sa  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnax2 nax sa  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnax3 nax sa  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnax4 nax sa  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnax5 nax sa  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnax6 nax sa  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnax7 nax sa  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnax8 nax sa  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnay1 nay sa  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnay2 nay sa  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnay3 nay sa  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnay4 nay sa  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnay5 nay sa  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnay6 nay sa  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnay7 nay sa  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnay8 nay sa  VSS VSS sg13_lv_nmos w=2u l=2u m=2

xnbd1 sb  sb  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnbd2 sb  sb  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnbd3 sb  sb  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnbd4 sb  sb  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnbd5 sb  sb  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnbd6 sb  sb  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnbd7 sb  sb  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnbd8 sb  sb  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnbx1 nbx sb  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnbx2 nbx sb  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnbx3 nbx sb  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnbx4 nbx sb  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnbx5 nbx sb  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnbx6 nbx sb  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnbx7 nbx sb  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnbx8 nbx sb  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnby1 nby sb  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnby2 nby sb  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnby3 nby sb  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnby4 nby sb  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnby5 nby sb  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnby6 nby sb  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnby7 nby sb  VSS VSS sg13_lv_nmos w=2u l=2u m=2
xnby8 nby sb  VSS VSS sg13_lv_nmos w=2u l=2u m=2

* output cascodes
xnac  INN  VCM  nax  VSS sg13_lv_nmos w=8u l=0.5u    $ A sunk from INN
xnbc  INP  VCM  nbx  VSS sg13_lv_nmos w=8u l=0.5u    $ B sunk from INP
xnay  pa   VCM  nay  VSS sg13_lv_nmos w=8u l=0.5u    $ A into the PMOS fold
xnby  pb   VCM  nby  VSS sg13_lv_nmos w=8u l=0.5u    $ B into the PMOS fold

* ---- PMOS folds -------------------------------------------------------------
xpad1 pad  pa   VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpad2 pad  pa   VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpad3 pad  pa   VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpad4 pad  pa   VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpad5 pad  pa   VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpad6 pad  pa   VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpad7 pad  pa   VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpad8 pad  pa   VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpax1 pax pa  VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpax2 pax pa  VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpax3 pax pa  VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpax4 pax pa  VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpax5 pax pa  VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpax6 pax pa  VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpax7 pax pa  VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpax8 pax pa  VDD VDD sg13_lv_pmos w=2u l=2u m=2

xpbd1 pbd  pb   VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpbd2 pbd  pb   VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpbd3 pbd  pb   VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpbd4 pbd  pb   VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpbd5 pbd  pb   VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpbd6 pbd  pb   VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpbd7 pbd  pb   VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpbd8 pbd  pb   VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpbx1 pbx pb  VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpbx2 pbx pb  VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpbx3 pbx pb  VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpbx4 pbx pb  VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpbx5 pbx pb  VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpbx6 pbx pb  VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpbx7 pbx pb  VDD VDD sg13_lv_pmos w=2u l=2u m=2
xpbx8 pbx pb  VDD VDD sg13_lv_pmos w=2u l=2u m=2

* fold diodes are cascoded like the outputs so both see the same drain voltage
xpadc pa   VCM  pad  VDD sg13_lv_pmos w=8u l=0.5u
xpbdc pb   VCM  pbd  VDD sg13_lv_pmos w=8u l=0.5u
xpac  INP  VCM  pax  VDD sg13_lv_pmos w=8u l=0.5u    $ A sourced into INP
xpbc  INN  VCM  pbx  VDD sg13_lv_pmos w=8u l=0.5u    $ B sourced into INN
.ends sense_array
