pump: charge pump currents, matching, off leakage and down stop
* ============================================================================
* pump.sp   charge pump testbench
* ============================================================================
.include ibias_reference.spice

vdd   vdd   0 {vdd}
vddio vddio 0 {vddio}

* ----------------------------------------------------------------------------
* Bias and logic
* ----------------------------------------------------------------------------
* IBN is 20 nA scaled by IBIAS, which is 0.5 V over eleven rppd units.
* IBC is not used here; its copy is zero
xibias vdd ibn vdd 0 ibias_copies gain_n=0.08 gain_c=0

* Logic levels are VDD times a 0/1 control, through 10 kohm.
vcup   cup   0 1
vcdown cdown 0 0
vcfast cfast 0 1
eup   upsrc   0 poly(2) vdd 0 cup 0   0 0 0 0 1
edown downsrc 0 poly(2) vdd 0 cdown 0 0 0 0 0 1
efast fastsrc 0 poly(2) vdd 0 cfast 0 0 0 0 0 1
rup   upsrc   up   10k
rdown downsrc down 10k
rfast fastsrc fast 10k

* ----------------------------------------------------------------------------
* Pump held at a swept voltage
* ----------------------------------------------------------------------------
* rlink is raised to 1e15 ohm before the last run, which leaves the pump on its
* own hold capacitor.
vhold  vhsrc vdd 0.25
vamm   vhsrc vlink 0
rlink  vlink vhold 1
xhold  vhold vdd cap_cmim w=81.6u l=81.6u
xpump  up down fast vhold ibn vdd vddio 0 charge_pump

.ic v(vhold)={vdd+0.1}

* UP's level shifter is a latch, and Newton from zero found no operating
* point with UP low at slow_cold. Every sweep starts from its UP-low state.
.nodeset v(xpump.uph)=0 v(xpump.upl)={vddio}

.control
set num_threads=1

* The sweeps start one step early and drop that point, because the first
* operating point of a sweep can settle with the steering not yet switched.
* up, fast
alter vcup dc=1
alter vcdown dc=0
alter vcfast dc=1
dc vhold 0.04 0.5 0.01
let iup_f = -i(vamm)
* down, fast
alter vcup dc=0
alter vcdown dc=1
dc vhold 0.04 0.5 0.01
let idn_f = i(vamm)
* down, slow
alter vcfast dc=0
dc vhold 0.04 0.5 0.01
let idn_s = i(vamm)
* up, slow
alter vcup dc=1
alter vcdown dc=0
dc vhold 0.04 0.5 0.01
let iup_s = -i(vamm)
* off, both steering inputs low, in both gears
alter vcup dc=0
dc vhold 0.0 0.55 0.01
let ioff_slow = abs(i(vamm))
alter vcfast dc=1
dc vhold 0.0 0.55 0.01
let ioff_fast = abs(i(vamm))

let mm_f = 200*abs(dc1.iup_f - dc2.idn_f)/(dc1.iup_f + dc2.idn_f)
let mm_s = 200*abs(dc4.iup_s - dc3.idn_s)/(dc4.iup_s + dc3.idn_s)
let mm_fmax = vecmax(mm_f[1,46])
let mm_smax = vecmax(mm_s[1,46])
let mismatch_pct = (mm_fmax gt mm_smax) ? mm_fmax : mm_smax
let off_slow = vecmax(dc5.ioff_slow)
let off_fast = vecmax(dc6.ioff_fast)
let off_leak_pa = 1e12*((off_slow gt off_fast) ? off_slow : off_fast)
* index 21 of the 10 mV sweep from 40 mV is VHOLD = VDD + 250 mV
let i_up_fast_na = 1e9*dc1.iup_f[21]
let i_dn_fast_na = 1e9*dc2.idn_f[21]
let i_up_slow_na = 1e9*dc4.iup_s[21]
let i_dn_slow_na = 1e9*dc3.idn_s[21]

echo "i_up_fast_na = $&i_up_fast_na"
echo "i_dn_fast_na = $&i_dn_fast_na"
echo "i_up_slow_na = $&i_up_slow_na"
echo "i_dn_slow_na = $&i_dn_slow_na"
echo "mismatch_pct = $&mismatch_pct"
echo "off_leak_pa = $&off_leak_pa"

* down stop: fast gear from VDD + 100 mV on the free capacitor for 1.5 ms
alter vcdown dc=1
alter vcfast dc=1
alter rlink 1e15
tran 1u 1500u uic
meas tran stop_min min v(vhold) from=100u to=1500u
meas tran stop_end find v(vhold) at=1500u
meas tran stop_mid find v(vhold) at=1000u
meas tran vdd_end find v(vdd) at=1500u
let dn_stop_mv = 1e3*(stop_min - vdd_end)
let dn_end_mv = 1e3*(stop_end - vdd_end)
let dn_drift_mv = 1e3*(stop_end - stop_mid)
echo "dn_stop_mv = $&dn_stop_mv"
echo "dn_end_mv = $&dn_end_mv"
echo "dn_drift_mv = $&dn_drift_mv"
.endc
.end
