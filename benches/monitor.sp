* monitor.sp  open-loop monitor null against the sense devices' crossing
* ----------------------------------------------------------------------------
* The loop is open. Once the supplies and the stage are up, the well is swept
* through 1 kohm from VDD to VDD + 0.5 V over 0.4 to 2.4 ms and back down by
* 4.4 ms. The null is the mean of the bias where the decision turns down on
* the rising branch and up on the falling one, so the ramp's displacement
* current, the stage's lag and the comparator's hysteresis cancel. A DC sweep
* was used first, but its operating point on the extracted stage fell back to
* a transient one that settled in a wrong state at slow 70 C.
* A sense unit in the same well is split by its PSP operating-point outputs
* into channel and junction current; the crossing is taken on the rising
* branch. Where either the crossing or the null lies outside the range it is
* clipped to the range end on its side, so the figure is the distance
* between where each would put the bias.
* With junction = 1 a known current is added to every sense drain and to the
* split unit, standing for extra junction leakage. It equals the channel less
* junction current of a unit held at 300 mV, so the crossing moves to 300 mV.
* ----------------------------------------------------------------------------
.include ../spice/transimpedance.spice
.include ibias_reference.spice

* supplies, enable and bias
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src VDD 1
vss     VSS 0 0
ven     EN  0 pwl(0 0 10u {vdd})
xibias  VDD IBIAS VSS ibias_reference
xbias   EN IBIAS vcm done ib_ota ib_monitor ib_ceiling ib_pump ib_driver ib_shift iup
+       VDD VSS bias_network

* loads of the unused bias outputs, as in the blocks
xl1 ib_ceiling ib_ceiling VSS VSS sg13_lv_nmos w=1u l=4u
xl2 ib_pump    ib_pump    VSS VSS sg13_lv_nmos w=1u l=4u
xl3 ib_driver  ib_driver  VSS VSS sg13_lv_nmos w=1u l=4u
xl4 ib_shift   ib_shift   VSS VSS sg13_lv_nmos w=1u l=4u

* well, ramped up and back down
vwell   well_src VDD pwl(0 0 400u 0 2.4m 0.5 4.4m 0)
rwell   well_src VNW 1k

* monitor chain
xsense  VNW tia_inp tia_inn iup vcm VDD VSS sense_array
xtia    tia_inp tia_inn tia_outp tia_outn vcm ib_ota VDD VSS transimpedance
xmon    tia_outp tia_outn monitor_up ib_monitor VDD VSS comparator
xgate   logic_in monitor_up VDD VSS sg13g2_inv_1

* split unit
vunit   unit_d 0 0
xunit   unit_d VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16

* extra junction current, 60 and 110 units, from a unit held at 300 mV
.param junction=0
.csparam units_a=60 units_b=110   $ units of arrays A and B
vflag      flag      0 {junction}
vfixed_vdd fixed_vdd 0 {vdd}
vfixed_nw  fixed_nw  fixed_vdd 0.3
vfixed_d   fixed_d   0 0
xfixed     fixed_d fixed_vdd fixed_vdd fixed_nw sg13_lv_pmos w=80u l=0.13u ng=16
iextra_a   0 iup       0
iextra_b   0 xsense.sb 0

.control
set num_threads=1
save v(VNW) v(VDD) v(monitor_up) v(tia_outp) v(tia_outn) v(tia_inp) v(tia_inn)
save @n.xunit.nsg13_lv_pmos[ids] @n.xunit.nsg13_lv_pmos[ijd] @n.xunit.nsg13_lv_pmos[ijs] v(flag)
save @n.xfixed.nsg13_lv_pmos[ids] @n.xfixed.nsg13_lv_pmos[ijd] @n.xfixed.nsg13_lv_pmos[ijs]
save @n.xsense.xa1.nsg13_lv_pmos[ids] @n.xsense.xa1.nsg13_lv_pmos[ijd] @n.xsense.xa1.nsg13_lv_pmos[igd] @n.xsense.xa1.nsg13_lv_pmos[igidl]
save @n.xsense.xa2.nsg13_lv_pmos[ids] @n.xsense.xa2.nsg13_lv_pmos[ijd] @n.xsense.xa2.nsg13_lv_pmos[igd] @n.xsense.xa2.nsg13_lv_pmos[igidl]
save @n.xsense.xa3.nsg13_lv_pmos[ids] @n.xsense.xa3.nsg13_lv_pmos[ijd] @n.xsense.xa3.nsg13_lv_pmos[igd] @n.xsense.xa3.nsg13_lv_pmos[igidl]
save @n.xsense.xa4.nsg13_lv_pmos[ids] @n.xsense.xa4.nsg13_lv_pmos[ijd] @n.xsense.xa4.nsg13_lv_pmos[igd] @n.xsense.xa4.nsg13_lv_pmos[igidl]
save @n.xsense.xa5.nsg13_lv_pmos[ids] @n.xsense.xa5.nsg13_lv_pmos[ijd] @n.xsense.xa5.nsg13_lv_pmos[igd] @n.xsense.xa5.nsg13_lv_pmos[igidl]
save @n.xsense.xa6.nsg13_lv_pmos[ids] @n.xsense.xa6.nsg13_lv_pmos[ijd] @n.xsense.xa6.nsg13_lv_pmos[igd] @n.xsense.xa6.nsg13_lv_pmos[igidl]
save @n.xsense.xa7.nsg13_lv_pmos[ids] @n.xsense.xa7.nsg13_lv_pmos[ijd] @n.xsense.xa7.nsg13_lv_pmos[igd] @n.xsense.xa7.nsg13_lv_pmos[igidl]
save @n.xsense.xa8.nsg13_lv_pmos[ids] @n.xsense.xa8.nsg13_lv_pmos[ijd] @n.xsense.xa8.nsg13_lv_pmos[igd] @n.xsense.xa8.nsg13_lv_pmos[igidl]
save @n.xsense.xa9.nsg13_lv_pmos[ids] @n.xsense.xa9.nsg13_lv_pmos[ijd] @n.xsense.xa9.nsg13_lv_pmos[igd] @n.xsense.xa9.nsg13_lv_pmos[igidl]
save @n.xsense.xa10.nsg13_lv_pmos[ids] @n.xsense.xa10.nsg13_lv_pmos[ijd] @n.xsense.xa10.nsg13_lv_pmos[igd] @n.xsense.xa10.nsg13_lv_pmos[igidl]
save @n.xsense.xa11.nsg13_lv_pmos[ids] @n.xsense.xa11.nsg13_lv_pmos[ijd] @n.xsense.xa11.nsg13_lv_pmos[igd] @n.xsense.xa11.nsg13_lv_pmos[igidl]
save @n.xsense.xa12.nsg13_lv_pmos[ids] @n.xsense.xa12.nsg13_lv_pmos[ijd] @n.xsense.xa12.nsg13_lv_pmos[igd] @n.xsense.xa12.nsg13_lv_pmos[igidl]
save @n.xsense.xa13.nsg13_lv_pmos[ids] @n.xsense.xa13.nsg13_lv_pmos[ijd] @n.xsense.xa13.nsg13_lv_pmos[igd] @n.xsense.xa13.nsg13_lv_pmos[igidl]
save @n.xsense.xa14.nsg13_lv_pmos[ids] @n.xsense.xa14.nsg13_lv_pmos[ijd] @n.xsense.xa14.nsg13_lv_pmos[igd] @n.xsense.xa14.nsg13_lv_pmos[igidl]
save @n.xsense.xa15.nsg13_lv_pmos[ids] @n.xsense.xa15.nsg13_lv_pmos[ijd] @n.xsense.xa15.nsg13_lv_pmos[igd] @n.xsense.xa15.nsg13_lv_pmos[igidl]

* extra current for the junction case, after 1 us of a short run
tran 10n 1u 0 10n uic
let unit_excess = v(flag) * (abs(@n.xfixed.nsg13_lv_pmos[ids]) - abs(@n.xfixed.nsg13_lv_pmos[ijd]) - abs(@n.xfixed.nsg13_lv_pmos[ijs]))
let last = length(unit_excess) - 1
let extra = unit_excess[$&last]
let extra_a = units_a * extra
let extra_b = units_b * extra
alter iextra_a dc=$&extra_a
alter iextra_b dc=$&extra_b
let extra_na = extra * 1e9
echo "extra_na = $&extra_na"
set extra_value = $&extra

tran 1u 4.4m 0 1u uic

let bias     = v(VNW) - v(VDD)
let channel  = abs(@n.xunit.nsg13_lv_pmos[ids])
let junction = abs(@n.xunit.nsg13_lv_pmos[ijd]) + abs(@n.xunit.nsg13_lv_pmos[ijs]) + $extra_value
let output   = v(tia_outp) - v(tia_outn)
let half     = vecmax(v(VDD)) / 2
let up       = v(monitor_up) gt half
let rising   = (time ge 400u) * (time le 2.4m)
let falling  = (time gt 2.4m)

* crossing on the rising branch, 500 mV where there is none
let crossed = rising * (channel le junction)
let t_cross = vecmin(crossed * time + (1 - crossed) * 1)
let crossing_inside = t_cross lt 1
let crossing_mv = 500
if crossing_inside
  let crossing_mv = vecmax(rising * (time le t_cross) * bias) * 1000
end

* turning points, clipped to the range ends
let turned_down = rising * (1 - up)
let t_down = vecmin(turned_down * time + (1 - turned_down) * 1)
let null_rising_mv = 500
if t_down lt 1
  let null_rising_mv = vecmax(rising * (time le t_down) * bias) * 1000
end
let turned_up = falling * up
let t_up = vecmin(turned_up * time + (1 - turned_up) * 1)
let null_falling_mv = 0
if t_up lt 1
  let before = falling * (time le t_up)
  let null_falling_mv = vecmin(before * bias + (1 - before) * 1) * 1000
end
let null_mv = (null_rising_mv + null_falling_mv) / 2
let null_inside = (t_down lt 1) * (t_up lt 1)
let null_error_mv = abs(null_mv - crossing_mv)
let branch_gap_mv = null_rising_mv - null_falling_mv

* slope of the output against the bias over the 10 mV below the turn
let t_slope = (t_down lt 2.4m) ? t_down : 2.4m
let t_slope = (t_slope gt 450u) ? t_slope : 450u
let t_before = t_slope - 40u
meas tran out_at find output at=$&t_slope
meas tran out_before find output at=$&t_before
meas tran bias_at find bias at=$&t_slope
meas tran bias_before find bias at=$&t_before
let slope = (out_at - out_before) / (bias_at - bias_before)

* state at zero bias, just before the sweep
meas tran inp_zero find v(tia_inp) at=399u
meas tran inn_zero find v(tia_inn) at=399u
meas tran up_zero find v(monitor_up) at=399u
let input_cm_v = (inp_zero + inn_zero) / 2
let up_at_zero = up_zero gt half

echo "crossing_mv = $&crossing_mv"
echo "crossing_inside = $&crossing_inside"
echo "null_rising_mv = $&null_rising_mv"
echo "null_falling_mv = $&null_falling_mv"
echo "null_mv = $&null_mv"
echo "null_inside = $&null_inside"
echo "branch_gap_mv = $&branch_gap_mv"
echo "slope_v_per_v = $&slope"
echo "input_cm_v = $&input_cm_v"
echo "null_error_mv = $&null_error_mv"
echo "up_at_zero = $&up_at_zero"

* array A current at zero bias and at the top of the range
* A PSP drain terminal carries ids - ijd - igd + igidl in these signs.
let array_a = 0 * bias
let array_a = array_a + @n.xsense.xa1.nsg13_lv_pmos[ids] - @n.xsense.xa1.nsg13_lv_pmos[ijd] - @n.xsense.xa1.nsg13_lv_pmos[igd] + @n.xsense.xa1.nsg13_lv_pmos[igidl]
let array_a = array_a + @n.xsense.xa2.nsg13_lv_pmos[ids] - @n.xsense.xa2.nsg13_lv_pmos[ijd] - @n.xsense.xa2.nsg13_lv_pmos[igd] + @n.xsense.xa2.nsg13_lv_pmos[igidl]
let array_a = array_a + @n.xsense.xa3.nsg13_lv_pmos[ids] - @n.xsense.xa3.nsg13_lv_pmos[ijd] - @n.xsense.xa3.nsg13_lv_pmos[igd] + @n.xsense.xa3.nsg13_lv_pmos[igidl]
let array_a = array_a + @n.xsense.xa4.nsg13_lv_pmos[ids] - @n.xsense.xa4.nsg13_lv_pmos[ijd] - @n.xsense.xa4.nsg13_lv_pmos[igd] + @n.xsense.xa4.nsg13_lv_pmos[igidl]
let array_a = array_a + @n.xsense.xa5.nsg13_lv_pmos[ids] - @n.xsense.xa5.nsg13_lv_pmos[ijd] - @n.xsense.xa5.nsg13_lv_pmos[igd] + @n.xsense.xa5.nsg13_lv_pmos[igidl]
let array_a = array_a + @n.xsense.xa6.nsg13_lv_pmos[ids] - @n.xsense.xa6.nsg13_lv_pmos[ijd] - @n.xsense.xa6.nsg13_lv_pmos[igd] + @n.xsense.xa6.nsg13_lv_pmos[igidl]
let array_a = array_a + @n.xsense.xa7.nsg13_lv_pmos[ids] - @n.xsense.xa7.nsg13_lv_pmos[ijd] - @n.xsense.xa7.nsg13_lv_pmos[igd] + @n.xsense.xa7.nsg13_lv_pmos[igidl]
let array_a = array_a + @n.xsense.xa8.nsg13_lv_pmos[ids] - @n.xsense.xa8.nsg13_lv_pmos[ijd] - @n.xsense.xa8.nsg13_lv_pmos[igd] + @n.xsense.xa8.nsg13_lv_pmos[igidl]
let array_a = array_a + @n.xsense.xa9.nsg13_lv_pmos[ids] - @n.xsense.xa9.nsg13_lv_pmos[ijd] - @n.xsense.xa9.nsg13_lv_pmos[igd] + @n.xsense.xa9.nsg13_lv_pmos[igidl]
let array_a = array_a + @n.xsense.xa10.nsg13_lv_pmos[ids] - @n.xsense.xa10.nsg13_lv_pmos[ijd] - @n.xsense.xa10.nsg13_lv_pmos[igd] + @n.xsense.xa10.nsg13_lv_pmos[igidl]
let array_a = array_a + @n.xsense.xa11.nsg13_lv_pmos[ids] - @n.xsense.xa11.nsg13_lv_pmos[ijd] - @n.xsense.xa11.nsg13_lv_pmos[igd] + @n.xsense.xa11.nsg13_lv_pmos[igidl]
let array_a = array_a + @n.xsense.xa12.nsg13_lv_pmos[ids] - @n.xsense.xa12.nsg13_lv_pmos[ijd] - @n.xsense.xa12.nsg13_lv_pmos[igd] + @n.xsense.xa12.nsg13_lv_pmos[igidl]
let array_a = array_a + @n.xsense.xa13.nsg13_lv_pmos[ids] - @n.xsense.xa13.nsg13_lv_pmos[ijd] - @n.xsense.xa13.nsg13_lv_pmos[igd] + @n.xsense.xa13.nsg13_lv_pmos[igidl]
let array_a = array_a + @n.xsense.xa14.nsg13_lv_pmos[ids] - @n.xsense.xa14.nsg13_lv_pmos[ijd] - @n.xsense.xa14.nsg13_lv_pmos[igd] + @n.xsense.xa14.nsg13_lv_pmos[igidl]
let array_a = array_a + @n.xsense.xa15.nsg13_lv_pmos[ids] - @n.xsense.xa15.nsg13_lv_pmos[ijd] - @n.xsense.xa15.nsg13_lv_pmos[igd] + @n.xsense.xa15.nsg13_lv_pmos[igidl]
meas tran array_a_zero find array_a at=399u
meas tran array_a_top find array_a at=2.4m
let array_a_na = array_a_top * 1e9
let array_a_zero_ua = array_a_zero * 1e6
echo "array_a_na = $&array_a_na"
echo "array_a_zero_ua = $&array_a_zero_ua"
.endc
.end
