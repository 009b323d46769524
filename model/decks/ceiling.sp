* ----------------------------------------------------------------------------
* ceiling.sp  ceiling level shift and its comparator, well forced
* ----------------------------------------------------------------------------
.include ../../benches/ibias_reference.spice

* supplies and enable
vsupply   VDD   0 pwl(0 0 10u {vdd})
vsupplyio VDDIO 0 pwl(0 0 10u {vddio})
vss       VSS   0 0
ven       EN    0 pwl(0 0 10u {vdd})

* IBIAS from the rppd reference, or a plain current that does not track it
.param plain=@@plain@@
xibias    VDD IBIAS VSS ibias_reference scale={1-plain}
iplain    VDD IBIAS pwl(@@current@@)
xbias     EN IBIAS vcm done ib_ota ib_monitor ib_ceiling ib_pump ib_driver ib_shift iup
+         VDD VSS bias_network
xl1 ib_ota     ib_ota     VSS VSS sg13_lv_nmos w=1u l=4u
xl2 ib_monitor ib_monitor VSS VSS sg13_lv_nmos w=1u l=4u
xl3 ib_pump    ib_pump    VSS VSS sg13_lv_nmos w=1u l=4u
xl4 iup        iup        VSS VSS sg13_lv_nmos w=1u l=4u

* well forced through 1 kohm, VHOLD following it slowly
vwell     well_src VDD pwl(@@well@@)
rwell     well_src VNW 1k
rhold     well_src vhold 1meg
xdrv      VNW VNW vhold EN done ceil_p ceil_n at_floor ib_driver ib_shift VDD VDDIO VSS
+         well_driver

* ceiling comparator, loaded as by the logic
xceil     ceil_p ceil_n above ib_ceiling VDD VSS comparator
xgate     logic_in above VDD VSS sg13g2_inv_1

.control
set num_threads=1
save v(VNW) v(VDD) v(ceil_p) v(ceil_n) v(above)
tran 1u @@stop@@ 0 @@step@@ uic
write @@raw@@ v(VNW) v(VDD) v(ceil_p) v(ceil_n) v(above)
.endc
