* ----------------------------------------------------------------------------
* reference_sweep.spice  swept reference device, shared by loop.sp and
* reference.sp
* ----------------------------------------------------------------------------
* The reference device's own supply ramps with VDD, and its well is ramped
* from VDD to VDD + 0.5 V over 0.2 to 1.15 ms and back by 2.1 ms. The decks
* average the two branches at equal bias, so the ramp's displacement current
* cancels.
vref_vdd   ref_vdd    0 pwl(0 0 10u {vdd})
vref_ramp  ref_ramp   ref_vdd pwl(0 0 200u 0 1.15m 0.5 2.1m 0)
vref_d2    ref_d2     0 0
xref_sweep ref_d2 ref_vdd ref_vdd ref_ramp sg13_lv_pmos w=80u l=0.13u ng=16 mm_ok=0
