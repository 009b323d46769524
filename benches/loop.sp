* loop.sp  whole loop from enable to hold, and reference-device leakage
* ----------------------------------------------------------------------------
* Supplies ramp up in 10 us from a zero start (uic), because the logic and the
* level shifters have no unique operating point. EN comes through 1 kohm with
* a 1 us edge. IBIAS is 0.5 V over a kit rppd, copied into the pin from VDD,
* so it tracks the ceiling resistors at every corner and counts in the
* quiescent current.
* ----------------------------------------------------------------------------
.include ../spice/azowellbias.spice
.include well_load.spice
.include ibias_reference.spice

* supplies
vsupply   VDD   0 pwl(0 0 10u {vdd})
vsupplyio VDDIO 0 pwl(0 0 10u {vddio})

* enable, 0.1 ms
ven   en_src 0 pwl(0 0 100u 0 101u {vdd})
ren   en_src EN 1k

* bias current, ibias_scale at the ends of its 3 % tolerance
.param ibias_scale=1
xibias VDD IBIAS VSS ibias_reference scale={ibias_scale}
vss   VSS 0 0

* device under test and the well it drives
xdut  VDD VDDIO VSS EN IBIAS VNW READY azowellbias
xload VNW VDD VSS well_load
cready READY VSS 5f

* Reference devices on their own supply. One sits in the driven well, the other
* in a well ramped from VDD to VDD + 0.5 V and back during the run, which traces
* the leakage curve without a second simulation of the loop. The two branches
* are averaged at equal bias, so the ramp's displacement current cancels.
.include reference_sweep.spice
vref_hold  VNW        ref_well 0
vref_d1    ref_d1     0 0
xref_hold  ref_d1 ref_vdd ref_vdd ref_well sg13_lv_pmos w=80u l=0.13u ng=16

* ---- extra junction current ------------------------------------------------
* With junction = 1 every sense unit gets a known current into its drain, as
* in the monitor bench, which moves the crossing to 300 mV, so the monitor and
* not the ceiling sets the bias. A split unit with its well held 300 mV above
* its supply gives the value, read after 1 us of a short run. The current
* comes from the bench's ground, not the well. At fast 70 C it is about
* 16 uA, and drawn from the well it pulled VNW 30 mV below VDD with EN low and
* 331 mV below at release, a load far beyond the specified well's.
.param junction=0
.csparam units_a=60 units_b=110   $ units of arrays A and B
vflag      flag       0 {junction}
vunit_vdd  unit_vdd   0 {vdd}
vunit_well unit_well  unit_vdd 0.3
vunit_d    unit_d     0 0
xunit      unit_d unit_vdd unit_vdd unit_well sg13_lv_pmos w=80u l=0.13u ng=16
iextra_a   0 xdut.iup       0
iextra_b   0 xdut.xsense.sb 0

* ---- run length ---------------------------------------------------------------
* The hold window is the last millisecond. The leakage ratio needs the whole
* 5 ms sweep, so a shorter run prints no leak_ratio.
.param stop=5m
.csparam stop_time={stop}
.csparam hold_start={stop-1m}

.control
set num_threads=1
save v(VNW) v(VDD) v(xdut.done) v(READY) i(vsupply) i(vsupplyio)
save i(vref_d1) i(vref_hold) i(vref_d2) i(vref_ramp)
save v(xdut.monitor_up) @n.xdut.xbias.xc8.nsg13_lv_pmos[ids]
save v(flag) @n.xunit.nsg13_lv_pmos[ids] @n.xunit.nsg13_lv_pmos[ijd] @n.xunit.nsg13_lv_pmos[ijs]
save v(ref_ramp) v(ref_vdd) @n.xref_sweep.nsg13_lv_pmos[ids] @n.xref_sweep.nsg13_lv_pmos[ijd] @n.xref_sweep.nsg13_lv_pmos[ijs]

* extra junction current, one for each unit of the two arrays
tran 10n 1u 0 10n uic
let unit_excess = v(flag) * (abs(@n.xunit.nsg13_lv_pmos[ids]) - abs(@n.xunit.nsg13_lv_pmos[ijd]) - abs(@n.xunit.nsg13_lv_pmos[ijs]))
let last = length(unit_excess) - 1
let extra = unit_excess[$&last]
let extra_a = units_a * extra
let extra_b = units_b * extra
alter iextra_a dc=$&extra_a
alter iextra_b dc=$&extra_b
let extra_na = extra * 1e9
echo "info: extra junction current $&extra_na nA a unit"
set extra_value = $&extra

tran 1u $&stop_time 0 1u uic

* settled bias and ripple over the hold window
let bias = v(VNW) - v(VDD)
let half = vecmax(v(VDD)) / 2
meas tran bias_final avg bias from=$&hold_start to=$&stop_time
meas tran bias_high max bias from=$&hold_start to=$&stop_time
meas tran bias_low min bias from=$&hold_start to=$&stop_time
meas tran bias_peak max bias from=100u to=$&stop_time
meas tran t_release when v(xdut.done)=$&half rise=1 td=100u
meas tran bias_floor min bias from=t_release to=$&stop_time
* up-bias current and the monitor's decision at DONE (design review D2)
let iup = abs(@n.xdut.xbias.xc8.nsg13_lv_pmos[ids])
meas tran iup_done find iup at=$&t_release
meas tran monitor_done find v(xdut.monitor_up) at=$&t_release
* EN low, from 50 us after the supplies are up until EN rises
meas tran bias_off min bias from=60u to=100u
let error = abs(bias - bias_final)
meas tran t_last when error=0.02 cross=last
meas tran iq_vdd avg i(vsupply) from=$&hold_start to=$&stop_time
meas tran iq_vddio avg i(vsupplyio) from=$&hold_start to=$&stop_time
meas tran ready_at when v(READY)=$&half rise=1 td=100u
meas tran ready_end avg v(READY) from=$&hold_start to=$&stop_time

let ripple_mv = (bias_high - bias_low) * 1000
let bias_max_mv = bias_peak * 1000
let bias_min_mv = bias_floor * 1000
let en_low_mv = bias_off * 1000
let iup_done_na = iup_done * 1e9
let up_at_done = monitor_done gt half
let settle_ms = (t_last - 100u) * 1000
let iq_ua = -(iq_vdd + iq_vddio) * 1e6
let bias_mv = bias_final * 1000
let ready_ms = ready_at * 1000
let release_ms = t_release * 1000
echo "bias_mv = $&bias_mv"
echo "ripple_mv = $&ripple_mv"
echo "bias_max_mv = $&bias_max_mv"
echo "bias_min_mv = $&bias_min_mv"
echo "en_low_mv = $&en_low_mv"
echo "iup_done_na = $&iup_done_na"
echo "up_at_done = $&up_at_done"
echo "settle_ms = $&settle_ms"
echo "iq_ua = $&iq_ua"
echo "release_ms = $&release_ms"
echo "ready_ms = $&ready_ms"
let ready_high = ready_end gt half
echo "ready_high = $&ready_high"

* crossing of the swept device's channel and junction current, extra
* current included, on the rising branch; 500 mV where there is none
let rising = (time gt 200u) * (time lt 2.6m)
let ramp_bias = v(ref_ramp) - v(ref_vdd)
let ramp_channel = abs(@n.xref_sweep.nsg13_lv_pmos[ids])
let ramp_junction = abs(@n.xref_sweep.nsg13_lv_pmos[ijd]) + abs(@n.xref_sweep.nsg13_lv_pmos[ijs]) + $extra_value
let crossed = rising * (ramp_channel le ramp_junction)
let t_cross = vecmin(crossed * time + (1 - crossed) * 1)
let crossing_mv = 500
if t_cross lt 1
  let crossing_mv = vecmax(rising * (time le t_cross) * ramp_bias) * 1000
end
let crossing_error_mv = abs(bias_mv - crossing_mv)
echo "crossing_mv = $&crossing_mv"
echo "crossing_error_mv = $&crossing_error_mv"

* reference-device leakage, drain plus well current
* The swept device's currents stay signed, so that the displacement current,
* which changes sign with the ramp, cancels between the branches.
if stop_time ge 5m
  let leak_hold = abs(i(vref_d1)) + abs(i(vref_hold))
  let leak_sweep = i(vref_d2) - i(vref_ramp)
  meas tran leak_settled avg leak_hold from=$&hold_start to=$&stop_time

  * branches meet at equal bias where t_up + t_down = 5.2 ms; 10 us is 2 mV of bias
  let k = 0
  let leak_min = 1
  while k <= 240
    let t_up = 200u + k * 10u
    let t_down = 5.2m - t_up
    meas tran leak_up find leak_sweep at=$&t_up
    meas tran leak_down find leak_sweep at=$&t_down
    let leak_mean = (leak_up + leak_down) / 2
    if leak_mean < leak_min
      let leak_min = leak_mean
    end
    let k = k + 1
  end
  let leak_ratio = leak_settled / leak_min
  echo "leak_ratio = $&leak_ratio"
end
.endc
.end
