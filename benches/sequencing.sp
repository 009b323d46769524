* sequencing.sp  supplies in the wrong order, with EN low and high
* ----------------------------------------------------------------------------
* 0.00 to 0.25 ms   VDD ramps up with VDDIO at 0, EN low, then EN high
* 0.25 to 0.50 ms   VDD back to 0, then VDDIO ramps up with VDD at 0
* ----------------------------------------------------------------------------
.include ../spice/azowellbias.spice
.include well_load.spice
.include ibias_reference.spice

vsupply   VDD       0 pwl(0 0 20u 0 50u {vdd} 250u {vdd} 280u 0)
vsupplyio VDDIO     0 pwl(0 0 300u 0 330u {vddio})
vss       VSS 0 0
ven       en_src 0 pwl(0 0 120u 0 121u {vdd} 250u {vdd} 280u 0)
ren       en_src EN 1k

xibias VDD IBIAS VSS ibias_reference
xdut   VDD VDDIO VSS EN IBIAS VNW READY azowellbias
xload  VNW VDD VSS well_load
cready READY VSS 5f

.control
set num_threads=1
save v(VNW) v(VDD) v(VDDIO)
tran 1u 0.5m 0 1u uic
let bias = v(VNW) - v(VDD)
meas tran io_off_high max bias from=0 to=250u
* from 50 us after VDD is up
meas tran io_off_low  min bias from=100u to=250u
meas tran core_off_high max bias from=280u to=500u
meas tran core_off_vnw  max v(VNW) from=280u to=500u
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
