reference: swept reference device of the loop deck against a DC sweep
* ============================================================================
* reference.sp   swept reference leakage against a DC sweep
* ============================================================================
* The first device is the loop deck's swept reference, from the same include
* file. The averaging of its up and down branches below is the loop deck's,
* line for line, and must stay so. The second is the same device on DC
* sources, swept over the same bias points. Leakage is drain plus well current
* less the drain junction, which both terminals carry. The figure is how far
* the swept minimum lies from the DC minimum (design review D9).
* ----------------------------------------------------------------------------

* swept device, shared with the loop deck
.include reference_sweep.spice

* the same device on DC sources
vdc_vdd    dc_vdd     0 {vdd}
vdc_well   dc_well    dc_vdd 0
vdc_d      dc_d       0 0
xref_dc    dc_d dc_vdd dc_vdd dc_well sg13_lv_pmos w=80u l=0.13u ng=16 mm_ok=0

.control
set num_threads=1
save i(vref_d2) i(vref_ramp) i(vdc_d) i(vdc_well)
save @n.xref_sweep.nsg13_lv_pmos[ijd] @n.xref_dc.nsg13_lv_pmos[ijd]
tran 1u 2.1m 0 1u uic
let leak_sweep = i(vref_d2) - i(vref_ramp) - abs(@n.xref_sweep.nsg13_lv_pmos[ijd])
let k = 0
let swept_min = 1
while k <= 189
  let t_up = 202.5u + k * 5u
  let t_down = 2.3m - t_up
  meas tran leak_up find leak_sweep at=$&t_up
  meas tran leak_down find leak_sweep at=$&t_down
  let leak_mean = (leak_up + leak_down) / 2
  if leak_mean < swept_min
    let swept_min = leak_mean
  end
  let k = k + 1
end

* the ramp's points, half a step clear of its corners
dc vdc_well 1.3157895m 0.5 2.6315789m
let leak_dc = i(vdc_d) - i(vdc_well) - abs(@n.xref_dc.nsg13_lv_pmos[ijd])
let dc_min = vecmin(leak_dc)
let swept_pa = tran1.swept_min * 1e12
let dc_pa = dc_min * 1e12
let error_pct = 100 * abs(tran1.swept_min - dc_min) / dc_min
echo "swept_min_pa = $&swept_pa"
echo "dc_min_pa = $&dc_pa"
echo "error_pct = $&error_pct"
.endc
.end
