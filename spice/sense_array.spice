* ----------------------------------------------------------------------------
* sense_array.spice  leakage sense arrays and signed current copies
* ----------------------------------------------------------------------------
.subckt sense_array VNW INP INN SA VCM VDD VSS

* ---- array A: single off devices -------------------------------------------
* One unit is the reference device, 80 um in 16 fingers at the kit's 0.13 um
* length. Twelve units give about 36 nA at typical 70 C at the ceiling.
xa1  sa   VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xa2  sa   VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xa3  sa   VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xa4  sa   VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xa5  sa   VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xa6  sa   VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xa7  sa   VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xa8  sa   VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xa9  sa   VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xa10 sa   VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xa11 sa   VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xa12 sa   VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16

* ---- array B: stacked off pairs ---------------------------------------------
* Sixteen stacked units against twelve single ones set k = 4/3, the ratio that
* nulls at equal channel and junction current for the stacked channel factor
* of about 2 found at slow 70 C, and stays below the stack factor (2.7 or more)
* wherever the up-bias does not dominate.
xbt1  mid1  VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbb1  sb    VDD mid1  VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbt2  mid2  VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbb2  sb    VDD mid2  VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbt3  mid3  VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbb3  sb    VDD mid3  VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbt4  mid4  VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbb4  sb    VDD mid4  VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbt5  mid5  VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbb5  sb    VDD mid5  VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbt6  mid6  VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbb6  sb    VDD mid6  VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbt7  mid7  VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbb7  sb    VDD mid7  VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbt8  mid8  VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbb8  sb    VDD mid8  VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbt9  mid9  VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbb9  sb    VDD mid9  VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbt10 mid10 VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbb10 sb    VDD mid10 VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbt11 mid11 VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbb11 sb    VDD mid11 VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbt12 mid12 VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbb12 sb    VDD mid12 VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbt13 mid13 VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbb13 sb    VDD mid13 VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbt14 mid14 VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbb14 sb    VDD mid14 VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbt15 mid15 VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbb15 sb    VDD mid15 VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbt16 mid16 VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16
xbb16 sb    VDD mid16 VNW sg13_lv_pmos w=80u l=0.13u ng=16

* ---- cascode bias -----------------------------------------------------------
* Every cascode gate sits at VCM, the inputs' own common mode, so each cascode
* runs with VDS = VGS at the transimpedance input and each mirror device keeps
* 0.2 V or more from 10 pA to 2 uA at every corner. A fixed diode bias could
* not cover the 0.1 to 0.6 V spread of the kit's VGS over the corners.

* ---- NMOS mirrors -----------------------------------------------------------
* Input diodes sit straight on the sense drains to keep them low (0.2 to 0.4 V).
* Each mirror device is eight repeated 2/2 um instances, because the kit draws
* W and L offsets once an instance. The port SA is array A's diode node, where
* the up-bias current from bias_network joins.
xnad1 sa  sa  VSS VSS sg13_lv_nmos w=2u l=2u
xnad2 sa  sa  VSS VSS sg13_lv_nmos w=2u l=2u
xnad3 sa  sa  VSS VSS sg13_lv_nmos w=2u l=2u
xnad4 sa  sa  VSS VSS sg13_lv_nmos w=2u l=2u
xnad5 sa  sa  VSS VSS sg13_lv_nmos w=2u l=2u
xnad6 sa  sa  VSS VSS sg13_lv_nmos w=2u l=2u
xnad7 sa  sa  VSS VSS sg13_lv_nmos w=2u l=2u
xnad8 sa  sa  VSS VSS sg13_lv_nmos w=2u l=2u
xnax1 nax sa  VSS VSS sg13_lv_nmos w=2u l=2u
xnax2 nax sa  VSS VSS sg13_lv_nmos w=2u l=2u
xnax3 nax sa  VSS VSS sg13_lv_nmos w=2u l=2u
xnax4 nax sa  VSS VSS sg13_lv_nmos w=2u l=2u
xnax5 nax sa  VSS VSS sg13_lv_nmos w=2u l=2u
xnax6 nax sa  VSS VSS sg13_lv_nmos w=2u l=2u
xnax7 nax sa  VSS VSS sg13_lv_nmos w=2u l=2u
xnax8 nax sa  VSS VSS sg13_lv_nmos w=2u l=2u
xnay1 nay sa  VSS VSS sg13_lv_nmos w=2u l=2u
xnay2 nay sa  VSS VSS sg13_lv_nmos w=2u l=2u
xnay3 nay sa  VSS VSS sg13_lv_nmos w=2u l=2u
xnay4 nay sa  VSS VSS sg13_lv_nmos w=2u l=2u
xnay5 nay sa  VSS VSS sg13_lv_nmos w=2u l=2u
xnay6 nay sa  VSS VSS sg13_lv_nmos w=2u l=2u
xnay7 nay sa  VSS VSS sg13_lv_nmos w=2u l=2u
xnay8 nay sa  VSS VSS sg13_lv_nmos w=2u l=2u

xnbd1 sb  sb  VSS VSS sg13_lv_nmos w=2u l=2u
xnbd2 sb  sb  VSS VSS sg13_lv_nmos w=2u l=2u
xnbd3 sb  sb  VSS VSS sg13_lv_nmos w=2u l=2u
xnbd4 sb  sb  VSS VSS sg13_lv_nmos w=2u l=2u
xnbd5 sb  sb  VSS VSS sg13_lv_nmos w=2u l=2u
xnbd6 sb  sb  VSS VSS sg13_lv_nmos w=2u l=2u
xnbd7 sb  sb  VSS VSS sg13_lv_nmos w=2u l=2u
xnbd8 sb  sb  VSS VSS sg13_lv_nmos w=2u l=2u
xnbx1 nbx sb  VSS VSS sg13_lv_nmos w=2u l=2u
xnbx2 nbx sb  VSS VSS sg13_lv_nmos w=2u l=2u
xnbx3 nbx sb  VSS VSS sg13_lv_nmos w=2u l=2u
xnbx4 nbx sb  VSS VSS sg13_lv_nmos w=2u l=2u
xnbx5 nbx sb  VSS VSS sg13_lv_nmos w=2u l=2u
xnbx6 nbx sb  VSS VSS sg13_lv_nmos w=2u l=2u
xnbx7 nbx sb  VSS VSS sg13_lv_nmos w=2u l=2u
xnbx8 nbx sb  VSS VSS sg13_lv_nmos w=2u l=2u
xnby1 nby sb  VSS VSS sg13_lv_nmos w=2u l=2u
xnby2 nby sb  VSS VSS sg13_lv_nmos w=2u l=2u
xnby3 nby sb  VSS VSS sg13_lv_nmos w=2u l=2u
xnby4 nby sb  VSS VSS sg13_lv_nmos w=2u l=2u
xnby5 nby sb  VSS VSS sg13_lv_nmos w=2u l=2u
xnby6 nby sb  VSS VSS sg13_lv_nmos w=2u l=2u
xnby7 nby sb  VSS VSS sg13_lv_nmos w=2u l=2u
xnby8 nby sb  VSS VSS sg13_lv_nmos w=2u l=2u

* output cascodes
xnac  INN  VCM  nax  VSS sg13_lv_nmos w=8u l=0.5u    $ A sunk from INN
xnbc  INP  VCM  nbx  VSS sg13_lv_nmos w=8u l=0.5u    $ B sunk from INP
xnay  pa   VCM  nay  VSS sg13_lv_nmos w=8u l=0.5u    $ A into the PMOS fold
xnby  pb   VCM  nby  VSS sg13_lv_nmos w=8u l=0.5u    $ B into the PMOS fold

* ---- PMOS folds -------------------------------------------------------------
xpad1 pad  pa   VDD VDD sg13_lv_pmos w=2u l=2u
xpad2 pad  pa   VDD VDD sg13_lv_pmos w=2u l=2u
xpad3 pad  pa   VDD VDD sg13_lv_pmos w=2u l=2u
xpad4 pad  pa   VDD VDD sg13_lv_pmos w=2u l=2u
xpad5 pad  pa   VDD VDD sg13_lv_pmos w=2u l=2u
xpad6 pad  pa   VDD VDD sg13_lv_pmos w=2u l=2u
xpad7 pad  pa   VDD VDD sg13_lv_pmos w=2u l=2u
xpad8 pad  pa   VDD VDD sg13_lv_pmos w=2u l=2u
xpax1 pax pa  VDD VDD sg13_lv_pmos w=2u l=2u
xpax2 pax pa  VDD VDD sg13_lv_pmos w=2u l=2u
xpax3 pax pa  VDD VDD sg13_lv_pmos w=2u l=2u
xpax4 pax pa  VDD VDD sg13_lv_pmos w=2u l=2u
xpax5 pax pa  VDD VDD sg13_lv_pmos w=2u l=2u
xpax6 pax pa  VDD VDD sg13_lv_pmos w=2u l=2u
xpax7 pax pa  VDD VDD sg13_lv_pmos w=2u l=2u
xpax8 pax pa  VDD VDD sg13_lv_pmos w=2u l=2u

xpbd1 pbd  pb   VDD VDD sg13_lv_pmos w=2u l=2u
xpbd2 pbd  pb   VDD VDD sg13_lv_pmos w=2u l=2u
xpbd3 pbd  pb   VDD VDD sg13_lv_pmos w=2u l=2u
xpbd4 pbd  pb   VDD VDD sg13_lv_pmos w=2u l=2u
xpbd5 pbd  pb   VDD VDD sg13_lv_pmos w=2u l=2u
xpbd6 pbd  pb   VDD VDD sg13_lv_pmos w=2u l=2u
xpbd7 pbd  pb   VDD VDD sg13_lv_pmos w=2u l=2u
xpbd8 pbd  pb   VDD VDD sg13_lv_pmos w=2u l=2u
xpbx1 pbx pb  VDD VDD sg13_lv_pmos w=2u l=2u
xpbx2 pbx pb  VDD VDD sg13_lv_pmos w=2u l=2u
xpbx3 pbx pb  VDD VDD sg13_lv_pmos w=2u l=2u
xpbx4 pbx pb  VDD VDD sg13_lv_pmos w=2u l=2u
xpbx5 pbx pb  VDD VDD sg13_lv_pmos w=2u l=2u
xpbx6 pbx pb  VDD VDD sg13_lv_pmos w=2u l=2u
xpbx7 pbx pb  VDD VDD sg13_lv_pmos w=2u l=2u
xpbx8 pbx pb  VDD VDD sg13_lv_pmos w=2u l=2u

* fold diodes are cascoded like the outputs so both see the same drain voltage
xpadc pa   VCM  pad  VDD sg13_lv_pmos w=8u l=0.5u
xpbdc pb   VCM  pbd  VDD sg13_lv_pmos w=8u l=0.5u
xpac  INP  VCM  pax  VDD sg13_lv_pmos w=8u l=0.5u    $ A sourced into INP
xpbc  INN  VCM  pbx  VDD sg13_lv_pmos w=8u l=0.5u    $ B sourced into INN
.ends sense_array
