ceiling_spread: ceiling level shift threshold with the bias network's copy
* ============================================================================
* ceiling_spread.sp   where the ceiling level shift trips, for mismatch runs
* ============================================================================
* The well is ramped slowly past the ceiling with the regulator's sense held
* on it, and the bench prints the bias at which the level shift's two outputs
* meet (the ceiling comparator's own offset is left out) and the bias
* network's IB_CEIL over IBIAS. With copy=1 the level shift takes an exact
* half of the current of a second copy of the bench's rppd reference instead,
* so the spread that remains is the level shift's own (sinks and resistors)
* and that of the second reference's resistors; comparing the two runs shows
* how much the bias network adds.
.include ibias_reference.spice
.param copy=0

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd    0 pwl(0 0 10u {vdd})
vddio  vddio  0 pwl(0 0 10u {vddio})
ven    en     0 pwl(0 0 10u {vdd})
xibias vdd ibias_m 0 ibias_reference
vibias ibias_m ibias 0
xbias  en ibias vcm done ib_ota ib_mon ib_ceilcmp ib_pump ib_drv ib_shift iup vdd 0
+      bias_network
* loads on the outputs that this bench does not use
xl1 ib_ota     ib_ota     0 0 sg13_lv_nmos w=1u l=4u
xl2 ib_mon     ib_mon     0 0 sg13_lv_nmos w=1u l=4u
xl3 ib_pump    ib_pump    0 0 sg13_lv_nmos w=1u l=4u
xl4 iup        iup        0 0 sg13_lv_nmos w=1u l=4u
xl5 ib_ceilcmp ib_ceilcmp 0 0 sg13_lv_nmos w=1u l=4u

* IB_CEIL through a meter, or an exact half of a second reference copy; the
* one not used goes to ground through 1 ohm
xexact vdd ibn_exact ibc_exact 0 ibias_copies gain_n=0.4 gain_c=0.5
vshift ib_shift ibc_net 0
rnet_use    ibc_net   ibc {copy > 0.5 ? 1e12 : 1}
rnet_gnd    ibc_net   0   {copy > 0.5 ? 1 : 1e12}
rexact_use  ibc_exact ibc {copy > 0.5 ? 1 : 1e12}
rexact_gnd  ibc_exact 0   {copy > 0.5 ? 1e12 : 1}

* ----------------------------------------------------------------------------
* Well, ramped at 0.25 mV/us from VDD + 0.38 V to VDD + 0.53 V
* ----------------------------------------------------------------------------
vwell well vdd pwl(0 0 100u 0 200u 0.38 800u 0.53)
xdut  well well well en vdd ceilp ceiln floor ib_drv ibc vdd vddio 0 well_driver

.control
set num_threads=1
tran 1u 800u 0 1u uic
let gap = v(ceilp)-v(ceiln)
let bias = v(well)-v(vdd)
meas tran t_trip when gap=0 cross=last
meas tran trip_v find bias at=t_trip
meas tran ib_ceil avg i(vshift) from=150u to=200u
meas tran ib_ref avg i(vibias) from=150u to=200u
let ceiling_mv = trip_v*1e3
let copy_ratio = ib_ceil/ib_ref
print ceiling_mv copy_ratio
.endc
.end
