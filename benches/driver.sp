driver: well driver floor, tracking, ceiling shift's zero and supply steps
* ============================================================================
* driver.sp   well driver testbench
* ============================================================================
.include well_load.spice
.include ibias_reference.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* VDDIO rises by 100 mV at 2.8 ms and VDD falls by 100 mV at 3.1 ms, and
* returns at 3.5 ms. From 3.8 ms VDD steps by 120 mV in 10 us and back after
* 300 us, falling first where the supply range allows (design review D4).
.param fast_step={vdd > 1.199 ? -0.12 : 0.12}
vdd   vdd   0 pwl(0 {vdd}   3100u {vdd}   3150u {vdd-0.1} 3500u {vdd-0.1} 3550u {vdd}
+                 3800u {vdd} 3810u {vdd+fast_step} 4100u {vdd+fast_step} 4110u {vdd})
vddio vddio 0 pwl(0 {vddio} 2800u {vddio} 2850u {vddio+0.1})

* ----------------------------------------------------------------------------
* Bias currents
* ----------------------------------------------------------------------------
* IBIAS is 0.5 V over eleven rppd units (2 Mohm), copied into the pins, so
* that IBN tracks the sheet resistance as it does on chip. IBC is the
* ceiling reference's 12.5 nA.
xibias vdd ibn ibc 0 ibias_copies gain_n=0.4 gain_c=0.05

* ----------------------------------------------------------------------------
* Logic inputs and hold voltage
* ----------------------------------------------------------------------------
ven   ensrc  0 pwl(0 0 10u 0 10.1u {vdd})
ren   ensrc  en 10k
vrel  relsrc 0 pwl(0 0 50u 0 50.1u {vdd})
rrel  relsrc rel 10k

* VHOLD offset above VDD: floor, ramp to 250 mV, 20 mV step, ramp to 455 mV
* The fast step starts from fast_start, 480 mV by default, above the ceiling
* set point's mean plus three sigma with the loop's overshoot on top (design
* notes, section 12.1). VHOLD moves there at the pump's fast gear of 0.4 mV/us.
.param fast_start=0.48
vhold vhsrc vdd pwl(0 0 700u 0 1325u 0.25 1700u 0.25 1701u 0.27 2000u 0.27 2462u 0.455
+                   3560u 0.455 {3560u + (fast_start - 0.455) / 0.4k} {fast_start})
rhold vhsrc vhold 100k

* ----------------------------------------------------------------------------
* Device under test and load
* ----------------------------------------------------------------------------
xdut  vnw vnw vhold en rel floor ibn vdd vddio 0 well_driver
xload  vnw vdd 0 well_load
* ceiling divider with its reference, the ceiling comparator's gates and the
* logic input on FLOOR
xref  vnw vdd vddio 0 en ibc ceilp ceiln refok refg refg ceiling_reference
cceilp ceilp 0 20f
cceiln ceiln 0 20f
cfloor floor 0 5f

.control
set num_threads=1
save v(vnw) v(vdd) v(vhold) v(floor) v(ceilp) v(ceiln) i(vdd) i(vddio)
tran 0.5u 4400u
let bias = v(vnw) - v(vdd)
let gap = v(ceilp) - v(ceiln)

* floor
meas tran floor_v avg bias from=600u to=700u
meas tran floor_flag_v find v(floor) at=690u

* 20 mV step
meas tran track_v0 avg bias from=1650u to=1700u
meas tran track_v1 avg bias from=1950u to=2000u
let lev10 = track_v0 + 0.1*(track_v1 - track_v0)
let lev90 = track_v0 + 0.9*(track_v1 - track_v0)
meas tran t10 when bias=lev10 rise=1 from=1700u to=2000u
meas tran t90 when bias=lev90 rise=1 from=1700u to=2000u
meas tran track_max max bias from=1700u to=2000u

* ceiling shift's zero and quiescent current
* The shift's outputs move a third as fast as VNW. The currents include the
* ceiling reference and its dividers, and the VDD figure, which also holds
* IBN and IBC, goes negative because the sink returns its 500 nA into VDD.
meas tran ceil_bias avg bias from=2700u to=2800u
meas tran ceil_gap_v avg gap from=2700u to=2800u
meas tran idd avg i(vdd) from=2700u to=2800u
meas tran iddio avg i(vddio) from=2700u to=2800u

* supply steps
meas tran io_max max bias from=2800u to=3100u
meas tran io_min min bias from=2800u to=3100u
meas tran vdd_ref avg bias from=3050u to=3100u
meas tran vdd_max max bias from=3100u to=3500u
meas tran vdd_min min bias from=3100u to=3500u
meas tran fast_start avg bias from=3750u to=3800u
meas tran fast_max max bias from=3800u to=4400u
meas tran fast_min min bias from=3800u to=4400u

let floor_mv = floor_v*1e3
let floor_flag = floor_flag_v
let track_us = (t90 - t10)*1e6
let overshoot_mv = (track_max - track_v1)*1e3
let ceil_zero_mv = (ceil_bias - 3*ceil_gap_v)*1e3
let iq_drv_vdd_ua = -idd*1e6
let iq_drv_vddio_ua = -iddio*1e6
let io_up = abs(io_max - ceil_bias)
let io_dn = abs(io_min - ceil_bias)
let vddio_step_mv = 1e3*((io_up gt io_dn) ? io_up : io_dn)
let vd_up = abs(vdd_max - vdd_ref)
let vd_dn = abs(vdd_min - vdd_ref)
let vdd_step_mv = 1e3*((vd_up gt vd_dn) ? vd_up : vd_dn)
let step_mv = (track_v1 - track_v0)*1e3
let vdd_fast_max_mv = fast_max*1e3
let vdd_fast_min_mv = fast_min*1e3
echo "floor_mv = $&floor_mv"
echo "floor_flag = $&floor_flag"
echo "track_us = $&track_us"
echo "overshoot_mv = $&overshoot_mv"
echo "ceil_zero_mv = $&ceil_zero_mv"
echo "vddio_step_mv = $&vddio_step_mv"
echo "vdd_step_mv = $&vdd_step_mv"
echo "vdd_fast_max_mv = $&vdd_fast_max_mv"
echo "vdd_fast_min_mv = $&vdd_fast_min_mv"
echo "iq_drv_vdd_ua = $&iq_drv_vdd_ua"
echo "iq_drv_vddio_ua = $&iq_drv_vddio_ua"
let fast_start_mv = fast_start*1e3
echo "info: step $&step_mv mV, bias at ceiling check $&ceil_bias V"
echo "info: fast step from a held bias of $&fast_start_mv mV"
.endc
.end
