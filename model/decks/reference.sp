* ----------------------------------------------------------------------------
* reference.sp  reference-device leakage against well bias
* ----------------------------------------------------------------------------
* The reference device of the loop bench on its own supply: leakage is drain
* plus well current less the drain junction, which both terminals carry.
vsupply   ref_vdd  0        {vdd}
vwell     ref_src  ref_vdd  0
vwell_amm ref_src  ref_well 0
vdrain    ref_d    0        0
xref      ref_d ref_vdd ref_vdd ref_well sg13_lv_pmos w=80u l=0.13u ng=16 mm_ok=0

.control
set num_threads=1
save i(vdrain) i(vwell_amm) @n.xref.nsg13_lv_pmos[ijd] v(ref_well) v(ref_vdd)
dc vwell 0 0.5 0.0025
write @@raw@@ i(vdrain) i(vwell_amm) @n.xref.nsg13_lv_pmos[ijd] v(ref_well) v(ref_vdd)
.endc
