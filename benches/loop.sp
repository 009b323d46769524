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
* vdd_fall drops VDD in 10 us at 1.8 ms, for a recorded run of a fast supply
* fall from the held bias; the rows run without it.
.param vdd_fall=0
vsupply   VDD   0 pwl(0 0 10u {vdd} 1.8m {vdd} 1.81m {vdd-vdd_fall})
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
* the leakage curve without a second simulation of the loop. Both, and the unit
* that sets the junction case, are drawn without mismatch (mm_ok = 0), so a
* mismatch sample compares one nominal device with itself.
.include reference_sweep.spice
vref_hold  VNW        ref_well 0
vref_d1    ref_d1     0 0
xref_hold  ref_d1 ref_vdd ref_vdd ref_well sg13_lv_pmos w=80u l=0.13u ng=16 mm_ok=0

* ---- extra junction current ------------------------------------------------
* With junction = 1 every sense unit gets a known extra junction current,
* which moves the crossing to 300 mV, so the monitor and not the ceiling sets
* the bias. It equals the channel less junction current of a split unit with
* its well held 300 mV above its supply, read after 1 us of a short run. It
* comes out of VNW, as junction current does, and splits between drain and
* source in that unit's own ratio. Array A's source share goes to VDD, and
* array B's enters the middle nodes and flows through the bottom devices.
* Each diffusion of a top device gets the unit's source share times its own
* source junction current over the unit's (1/16).
.param junction=0
.csparam units_a=64 units_b=110 units_mid=5   $ units of arrays A and B, and a stack instance
vflag      flag       0 {junction}
vunit_vdd  unit_vdd   0 {vdd}
vunit_well unit_well  unit_vdd 0.3
vunit_d    unit_d     0 0
xunit      unit_d unit_vdd unit_vdd unit_well sg13_lv_pmos w=80u l=0.13u ng=16 mm_ok=0
xunit_top  unit_d unit_vdd unit_vdd unit_well sg13_lv_pmos w=5u  l=1u    ng=1  mm_ok=0
iextra_ad  VNW xdut.iup        0
iextra_as  VNW VDD             0
iextra_bd  VNW xdut.xsense.sb  0
iextra_bs  VNW VDD             0
iextra_m1  VNW xdut.xsense.mid1  0
iextra_m2  VNW xdut.xsense.mid2  0
iextra_m3  VNW xdut.xsense.mid3  0
iextra_m4  VNW xdut.xsense.mid4  0
iextra_m5  VNW xdut.xsense.mid5  0
iextra_m6  VNW xdut.xsense.mid6  0
iextra_m7  VNW xdut.xsense.mid7  0
iextra_m8  VNW xdut.xsense.mid8  0
iextra_m9  VNW xdut.xsense.mid9  0
iextra_m10 VNW xdut.xsense.mid10 0
iextra_m11 VNW xdut.xsense.mid11 0
iextra_m12 VNW xdut.xsense.mid12 0
iextra_m13 VNW xdut.xsense.mid13 0
iextra_m14 VNW xdut.xsense.mid14 0
iextra_m15 VNW xdut.xsense.mid15 0
iextra_m16 VNW xdut.xsense.mid16 0
iextra_m17 VNW xdut.xsense.mid17 0
iextra_m18 VNW xdut.xsense.mid18 0
iextra_m19 VNW xdut.xsense.mid19 0
iextra_m20 VNW xdut.xsense.mid20 0
iextra_m21 VNW xdut.xsense.mid21 0
iextra_m22 VNW xdut.xsense.mid22 0

* ---- run length ---------------------------------------------------------------
* The hold window is the last 0.4 ms, four or more ripple periods after the
* loop has settled at every corner. The leakage ratio needs the whole 2.1 ms
* sweep of the reference, so a shorter run prints no leak_ratio.
.param stop=2.1m
.param hold=0.4m
.csparam stop_time={stop}
.csparam hold_start={stop-hold}

* ---- start near the settled point ---------------------------------------------
* The model's command bench runs this deck for its transistor figure, in the
* junction case as a short run. With preset > 0, a current into the 10 pF hold capacitor lifts VHOLD
* by preset volts over preset_time from 330 us, after DONE at every corner, so
* the loop skips most of its climb. A lift at many times the pump's fast gear
* drives displacement current through the sense arrays, and the monitor turns
* the loop down and into its slow gear. The rows run without it.
.param preset=0
.param preset_time=190u
.param wave=0
.csparam wave_set={wave}
.param preset_current={preset * 10p / preset_time}
ipreset VDD xdut.vhold pwl(0 0 330u 0 331u {preset_current} {331u + preset_time} {preset_current}
+ {332u + preset_time} 0)
.csparam vdd_fall_set={vdd_fall > 0 ? 1 : 0}

.control
set num_threads=1
save v(VNW) v(VDD) v(xdut.done) v(READY) i(vsupply) i(vsupplyio)
save v(xdut.tia_outp) v(xdut.tia_outn) v(xdut.vcm)
save i(vref_d1) i(vref_hold) i(vref_d2) i(vref_ramp) @n.xref_hold.nsg13_lv_pmos[ijd]
save v(xdut.monitor_up) @n.xdut.xbias.xc8.nsg13_lv_pmos[ids]
save v(flag) @n.xunit.nsg13_lv_pmos[ids] @n.xunit.nsg13_lv_pmos[ijd] @n.xunit.nsg13_lv_pmos[ijs] @n.xunit_top.nsg13_lv_pmos[ijs]
save v(ref_ramp) v(ref_vdd) @n.xref_sweep.nsg13_lv_pmos[ids] @n.xref_sweep.nsg13_lv_pmos[ijd] @n.xref_sweep.nsg13_lv_pmos[ijs]

* extra junction current, split by the unit's drain and source junctions
tran 10n 1u 0 10n uic
let unit_drain = abs(@n.xunit.nsg13_lv_pmos[ijd])
let unit_source = abs(@n.xunit.nsg13_lv_pmos[ijs])
let unit_excess = v(flag) * (abs(@n.xunit.nsg13_lv_pmos[ids]) - unit_drain - unit_source)
let unit_share = unit_drain / (unit_drain + unit_source)
let top_ratio = abs(@n.xunit_top.nsg13_lv_pmos[ijs]) / unit_source
let last = length(unit_excess) - 1
let extra = unit_excess[$&last]
let share = unit_share[$&last]
let top = top_ratio[$&last]
let extra_ad = units_a * extra * share
let extra_as = units_a * extra * (1 - share)
let extra_bd = units_b * extra * share
let extra_bs = units_b * extra * (1 - share) * top
let extra_mid = units_mid * extra * (1 - share) * (1 + top)
alter iextra_ad dc=$&extra_ad
alter iextra_as dc=$&extra_as
alter iextra_bd dc=$&extra_bd
alter iextra_bs dc=$&extra_bs
alter iextra_m1 dc=$&extra_mid
alter iextra_m2 dc=$&extra_mid
alter iextra_m3 dc=$&extra_mid
alter iextra_m4 dc=$&extra_mid
alter iextra_m5 dc=$&extra_mid
alter iextra_m6 dc=$&extra_mid
alter iextra_m7 dc=$&extra_mid
alter iextra_m8 dc=$&extra_mid
alter iextra_m9 dc=$&extra_mid
alter iextra_m10 dc=$&extra_mid
alter iextra_m11 dc=$&extra_mid
alter iextra_m12 dc=$&extra_mid
alter iextra_m13 dc=$&extra_mid
alter iextra_m14 dc=$&extra_mid
alter iextra_m15 dc=$&extra_mid
alter iextra_m16 dc=$&extra_mid
alter iextra_m17 dc=$&extra_mid
alter iextra_m18 dc=$&extra_mid
alter iextra_m19 dc=$&extra_mid
alter iextra_m20 dc=$&extra_mid
alter iextra_m21 dc=$&extra_mid
alter iextra_m22 dc=$&extra_mid
let extra_na = extra * 1e9
let share_pct = share * 100
echo "info: extra junction current $&extra_na nA a unit, $&share_pct % on the drain"
set extra_value = $&extra

tran 1u $&stop_time 0 1u uic

* settled bias and ripple over the hold window
let bias = v(VNW) - v(VDD)
let half = vecmax(v(VDD)) / 2
* waveform for the datasheet's plots, only where asked
if wave_set > 0
  wrdata loop_wave.txt bias v(xdut.done) v(READY)
end
meas tran bias_final avg bias from=$&hold_start to=$&stop_time
meas tran bias_high max bias from=$&hold_start to=$&stop_time
meas tran bias_low min bias from=$&hold_start to=$&stop_time
meas tran bias_peak max bias from=100u to=$&stop_time
meas tran t_release when v(xdut.done)=$&half rise=1 td=100u
meas tran bias_floor min bias from=t_release to=$&stop_time
* settled bias over whole ripple periods, between the first and last upward
* crossings of the hold window's average
meas tran cycle_start when bias=$&bias_final rise=1 td=$&hold_start
meas tran cycle_end when bias=$&bias_final rise=last
meas tran bias_cycles avg bias from=$&cycle_start to=$&cycle_end
let bias_cycles_mv = bias_cycles * 1000
let cycles_ms = (cycle_end - cycle_start) * 1000
echo "bias_cycles_mv = $&bias_cycles_mv"
echo "cycles_ms = $&cycles_ms"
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

* plain start, as the startup bench times its latched one: the later of DONE
* and the stage's settling, over the first 0.65 ms (design review D3)
let window = time le 650u
meas tran outp_done find v(xdut.tia_outp) at=$&t_release
meas tran outn_done find v(xdut.tia_outn) at=$&t_release
meas tran vcm_done find v(xdut.vcm) at=$&t_release
let before = time lt t_release
let drift = abs(v(xdut.tia_outp) - outp_done) + abs(v(xdut.tia_outn) - outn_done) + abs(v(xdut.vcm) - vcm_done)
let t_drift = vecmax(before * (drift gt 0.01) * time)
let cm_error = abs((v(xdut.tia_outp) + v(xdut.tia_outn)) / 2 - v(xdut.vcm))
let t_cm = vecmax(window * (cm_error gt 0.1) * time)
meas tran cm_end find cm_error at=$&t_release
let t_stage = (t_drift gt t_cm) ? t_drift : t_cm
let t_start = (t_release gt t_stage) ? t_release : t_stage
let startup_us = (t_start - 100u) * 1e6
let done_margin_us = (t_release - t_stage) * 1e6
let cm_done_mv = cm_end * 1e3
echo "startup_us = $&startup_us"
echo "done_margin_us = $&done_margin_us"
echo "cm_done_mv = $&cm_done_mv"

* crossing of the swept device's channel and junction current, extra
* current included, on the rising branch; 500 mV where there is none
let rising = (time gt 200u) * (time lt 1.15m)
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

* fast VDD fall, bias at the step and highest bias after it
if vdd_fall_set
  meas tran fall_start find bias at=1.8m
  meas tran fall_peak max bias from=1.8m to=$&stop_time
  let fall_start_mv = fall_start * 1000
  let fall_peak_mv = fall_peak * 1000
  echo "fall_start_mv = $&fall_start_mv"
  echo "fall_peak_mv = $&fall_peak_mv"
end

* ---- reference-device leakage -------------------------------------------------
* Leakage is drain plus well current less the drain junction, which both
* terminals carry, so each component counts once. The currents stay signed.
* The held device's average runs over whole ripple periods, between the first
* and last upward crossings of the settled bias in the hold window, so the
* ripple's displacement current through its junctions integrates to zero.
* The swept device's branches are averaged at equal bias, so the ramp's
* displacement current, which changes sign with the ramp, cancels.
if stop_time ge 2.1m
  let leak_hold = i(vref_d1) + i(vref_hold) - abs(@n.xref_hold.nsg13_lv_pmos[ijd])
  let leak_sweep = i(vref_d2) - i(vref_ramp) - abs(@n.xref_sweep.nsg13_lv_pmos[ijd])
  meas tran leak_settled avg leak_hold from=$&cycle_start to=$&cycle_end
  echo "info: settled leakage averaged over $&cycles_ms ms of whole periods"

  * Branches meet at equal bias where t_up + t_down = 2.3 ms, and 5 us is
  * 2.6 mV of bias. The points lie half a step clear of the ramp's corners,
  * where a time point carries the slope of one branch only.
  let k = 0
  let leak_min = 1
  while k <= 189
    let t_up = 202.5u + k * 5u
    let t_down = 2.3m - t_up
    meas tran leak_up find leak_sweep at=$&t_up
    meas tran leak_down find leak_sweep at=$&t_down
    let leak_mean = (leak_up + leak_down) / 2
    if leak_mean < leak_min
      let leak_min = leak_mean
    end
    let k = k + 1
  end
  let leak_settled_pa = leak_settled * 1e12
  let leak_min_pa = leak_min * 1e12
  echo "leak_settled_pa = $&leak_settled_pa"
  echo "leak_min_pa = $&leak_min_pa"
  let leak_ratio = leak_settled / leak_min
  echo "leak_ratio = $&leak_ratio"
end
.endc
.end
