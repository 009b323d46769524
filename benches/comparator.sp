comparator testbench: trip points, hysteresis, delay and current
* ============================================================================
* comparator.sp   trip points, delay and current of the comparator
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The load inverter and the bias reference have their own supplies, so
* vsupply carries the comparator and its 50 nA bias alone. IBN is fed by a
* cascoded PMOS copy like the outputs of bias_network.
vsupply   vdd    0     {vdd}
vload     vddl   0     {vdd}
vbias     vddb   0     {vdd}
vcascode  pcb    0     {vdd-0.55}
iref      pref   0     50n
xref      pref   pref  vddb  vddb  sg13_lv_pmos w=2u   l=4u m=4
xcopy     copy   pref  vdd   vdd   sg13_lv_pmos w=2u   l=4u m=4
xcascode  ibn    pcb   copy  vdd   sg13_lv_pmos w=4u   l=0.5u

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* Both inputs see 5 Mohm of rhigh, like the ceiling level shifts. INP is the
* sum of the reference, a triangular ramp of 0.01 mV/us and a step that the
* second run programs from the measured trip points.
vrefn     refn   0     {vdd/2}
vrefp     refp   0     {vdd/2}
vramp     ramp   refp  pwl(0 -6m 150u -6m 1350u 6m 2550u -6m)
vstep     step   ramp  pwl(0 0 1 0)
xsourcen  refn   inn   0     rhigh w=0.5u l=1691u
xsourcep  step   inp   0     rhigh w=0.5u l=1691u

* ----------------------------------------------------------------------------
* Comparator and its load
* ----------------------------------------------------------------------------
xdut      inp    inn   out   ibn   vdd   0     comparator
xload     loady  out   vddl  0     sg13g2_inv_1

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(out) v(step) i(vsupply)

* ----------------------------------------------------------------------------
* Slow ramp: trip points, chatter and current
* ----------------------------------------------------------------------------
tran 0.5u 2550u 0 0.2u
let half = v(vdd)[0]/2
set half = $&half
meas tran t_up   when v(out)=$half rise=1
meas tran t_down when v(out)=$half fall=1
meas tran p_up   find v(inp) at=$&t_up
meas tran n_up   find v(inn) at=$&t_up
meas tran p_down find v(inp) at=$&t_down
meas tran n_down find v(inn) at=$&t_down
meas tran i_low  avg i(vsupply) from=100u  to=140u
meas tran i_high avg i(vsupply) from=1330u to=1370u

* Every edge of OUT is counted. Exactly two mean no chatter on either ramp.
let high  = v(out) gt half
let count = length(high)
let steps = high[1,count-1] - high[0,count-2]
let edges = mean(abs(steps))*length(steps)

let v_up      = p_up - n_up
let v_down    = p_down - n_down
let trip_up   = 1000*v_up
let trip_down = 1000*v_down
let hyst      = trip_up - trip_down
let offset    = (trip_up + trip_down)/2
let supply    = vector(2)
let supply[0] = i_low
let supply[1] = i_high
let iq        = -1e6*vecmin(supply)
echo "trip_up_mv = $&trip_up"
echo "trip_down_mv = $&trip_down"
echo "hyst_mv = $&hyst"
echo "offset_mv = $&offset"
echo "edges = $&edges"
echo "iq_comp_ua = $&iq"

* ----------------------------------------------------------------------------
* Overdrive steps: 5 mV past each trip point
* ----------------------------------------------------------------------------
* The ramp source holds -6 mV for this run, so the step adds 6 mV back. The
* third step comes from 0.25 V below, as at a saturated monitor. Behind
* 5 Mohm it is slower than the monitor will see, so it is printed only.
let low_level  = v_down - 5m + 6m
let high_level = v_up + 5m + 6m
let sat_level  = -0.25 + 6m
alter @vstep[pwl] = [ 0 $&low_level 10u $&low_level 10.1u $&high_level 30u $&high_level 30.1u $&low_level 50u $&low_level 50.1u $&sat_level 80u $&sat_level 80.1u $&high_level 140u $&high_level ]
tran 0.05u 140u
meas tran rise_edge when v(out)=$half rise=1
meas tran fall_edge when v(out)=$half fall=1
meas tran sat_edge  when v(out)=$half rise=2
let delay_rise = rise_edge - 10.05u
let delay_fall = fall_edge - 30.05u
let delay_sat  = sat_edge - 80.05u
let delays     = vector(2)
let delays[0]  = delay_rise
let delays[1]  = delay_fall
let delay      = 1e6*vecmax(delays)
let delay_large = 1e6*delay_sat

echo "delay_us = $&delay"
echo "delay_saturated_us = $&delay_large"
.endc

.end
