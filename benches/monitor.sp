* monitor.sp  open-loop monitor null against the sense devices' crossing
* ----------------------------------------------------------------------------
* The well is swept from VDD to VDD + 0.5 V through 1 kohm with the loop open.
* A sense unit in the same well is split by its PSP operating-point outputs
* into channel and junction current. Where either the crossing or the null
* lies outside the range it is clipped to the range end on its side, so the
* figure is the distance between where each would put the bias.
* With junction = 1 a known current is added to every sense drain and to the
* split unit, standing for extra junction leakage. It equals the unit's
* channel less junction current at 300 mV, so the crossing moves to 300 mV.
* ----------------------------------------------------------------------------
.include ../spice/transimpedance.spice
.include ibias_reference.spice

* supplies, enable and bias
vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 1
vss     VSS 0 0
ven     EN  0 {vdd}
xibias  VDD IBIAS VSS ibias_reference
xbias   EN IBIAS vcm done ib_ota ib_monitor ib_ceiling ib_pump ib_driver ib_shift iup
+       VDD VSS bias_network

* loads of the unused bias outputs, as in the blocks
xl1 ib_ceiling ib_ceiling VSS VSS sg13_lv_nmos w=1u l=4u
xl2 ib_pump    ib_pump    VSS VSS sg13_lv_nmos w=1u l=4u
xl3 ib_driver  ib_driver  VSS VSS sg13_lv_nmos w=1u l=4u
xl4 ib_shift   ib_shift   VSS VSS sg13_lv_nmos w=1u l=4u

* well
vwell   well_src VDD 0
rwell   well_src VNW 1k

* monitor chain
xsense  VNW tia_inp tia_inn iup vcm VDD VSS sense_array
xtia    tia_inp tia_inn tia_outp tia_outn vcm ib_ota VDD VSS transimpedance
xmon    tia_outp tia_outn monitor_up ib_monitor VDD VSS comparator
xgate   logic_in monitor_up VDD VSS sg13g2_inv_1

* split unit
vunit   unit_d 0 0
xunit   unit_d VDD VDD VNW sg13_lv_pmos w=80u l=0.13u ng=16

* extra junction current, twelve and sixteen units
.param junction=0
vflag   flag 0 {junction}
iextra_a VNW iup 0
iextra_b VNW xsense.sb 0

.control
set num_threads=1
save v(VNW) v(VDD) v(monitor_up) v(tia_outp) v(tia_outn) v(tia_inp) v(tia_inn)
save @n.xunit.nsg13_lv_pmos[ids] @n.xunit.nsg13_lv_pmos[ijd] @n.xunit.nsg13_lv_pmos[ijs] v(flag)

* extra current for the junction case
alter vwell dc=0.3
op
let extra = v(flag) * (abs(@n.xunit.nsg13_lv_pmos[ids]) - abs(@n.xunit.nsg13_lv_pmos[ijd]) - abs(@n.xunit.nsg13_lv_pmos[ijs]))
let extra_a = 12 * extra
let extra_b = 16 * extra
alter iextra_a dc=$&extra_a
alter iextra_b dc=$&extra_b
let extra_na = extra * 1e9
echo "extra_na = $&extra_na"
set extra_value = $&extra

dc vwell 0 0.5 2m

let bias     = v(VNW) - v(VDD)
let channel  = abs(@n.xunit.nsg13_lv_pmos[ids])
let junction = abs(@n.xunit.nsg13_lv_pmos[ijd]) + abs(@n.xunit.nsg13_lv_pmos[ijs]) + $extra_value
let output   = v(tia_outp) - v(tia_outn)
let decision = v(monitor_up)
let n = length(bias)
let half = v(VDD)[0] / 2

* first point where each has turned
let kcross = n - 1
let knull = n - 1
let crossed = 0
let nulled = 0
if decision[0] < half
  let knull = 0
  let nulled = 1
end
let k = 1
while k < n
  if crossed = 0
    if channel[k] <= junction[k]
      let kcross = k
      let crossed = 1
    end
  end
  if nulled = 0
    if decision[k] < half
      let knull = k
      let nulled = 1
    end
  end
  let k = k + 1
end

let crossing_mv = bias[kcross] * 1000
let null_mv = bias[knull] * 1000
let null_error_mv = abs(null_mv - crossing_mv)
let kslope = knull
if kslope = 0
  let kslope = 1
end
let slope = (output[kslope] - output[kslope - 1]) / (bias[kslope] - bias[kslope - 1])
let input_cm_v = (v(tia_inp)[0] + v(tia_inn)[0]) / 2
echo "crossing_mv = $&crossing_mv"
echo "crossing_inside = $&crossed"
echo "null_mv = $&null_mv"
echo "null_inside = $&nulled"
echo "slope_v_per_v = $&slope"
echo "input_cm_v = $&input_cm_v"
echo "null_error_mv = $&null_error_mv"
.endc
.end
