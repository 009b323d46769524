* sequencing.sp  supplies in the wrong order, with EN low and high
* ----------------------------------------------------------------------------
* 0.0 to 0.4 ms   VDD ramps up with VDDIO at 0, EN low, then EN high
* 0.4 to 0.8 ms   VDD back to 0, then VDDIO ramps up with VDD at 0
* 0.8 to 1.2 ms   VDD up with VDDIO up, EN high
* ----------------------------------------------------------------------------
.include ../spice/azowellbias.spice
.include well_load.spice
.include ibias_reference.spice

vsupply   VDD       0 pwl(0 0 50u 0 100u {vdd} 400u {vdd} 450u 0 800u 0 850u {vdd})
vsupplyio VDDIO     0 pwl(0 0 500u 0 550u {vddio})
vss       VSS 0 0
ven       en_src 0 pwl(0 0 200u 0 201u {vdd} 400u {vdd} 450u 0 900u 0 901u {vdd})
ren       en_src EN 1k

xibias VDD IBIAS VSS ibias_reference
xdut   VDD VDDIO VSS EN IBIAS VNW READY azowellbias
xload  VNW VDD VSS well_load
cready READY VSS 5f

.control
set num_threads=1
save v(VNW) v(VDD) v(VDDIO)
tran 1u 1.2m 0 1u uic
let bias = v(VNW) - v(VDD)
meas tran io_off_high max bias from=0 to=400u
* from 50 us after VDD is up
meas tran io_off_low  min bias from=150u to=400u
meas tran core_off_high max bias from=450u to=800u
meas tran core_off_vnw  max v(VNW) from=450u to=800u
let io_off_high_mv = io_off_high * 1000
let io_off_low_mv = io_off_low * 1000
let core_off_high_mv = core_off_high * 1000
let core_off_vnw_v = core_off_vnw
echo "io_off_high_mv = $&io_off_high_mv"
echo "io_off_low_mv = $&io_off_low_mv"
echo "core_off_high_mv = $&core_off_high_mv"
echo "core_off_vnw_v = $&core_off_vnw_v"
.endc
.end
