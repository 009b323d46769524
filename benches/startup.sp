* startup.sp  enable to settled bias network and transimpedance stage
* ----------------------------------------------------------------------------
* Whole IP with its well load, from a zero start with supplies ramped in
* 10 us. EN rises at 0.1 ms through 1 kohm with a 1 us edge. Start-up ends when DONE has risen and both transimpedance outputs
* and VCM have stayed within 10 mV of their values at DONE.
* ----------------------------------------------------------------------------
.include ../spice/azowellbias.spice
.include well_load.spice
.include ibias_reference.spice

vsupply   VDD   0 pwl(0 0 10u {vdd})
vsupplyio VDDIO 0 pwl(0 0 10u {vddio})
vss       VSS 0 0
ven       en_src 0 pwl(0 0 100u 0 101u {vdd})
ren       en_src EN 1k

xibias VDD IBIAS VSS ibias_reference
xdut   VDD VDDIO VSS EN IBIAS VNW READY azowellbias
xload  VNW VDD VSS well_load
cready READY VSS 5f

.control
set num_threads=1
save v(VDD) v(xdut.done) v(xdut.tia_outp) v(xdut.tia_outn) v(xdut.vcm) v(VNW)
tran 1u 0.6m 0 1u uic

let half = vecmax(v(VDD)) / 2
meas tran t_done when v(xdut.done)=$&half rise=1 td=100u
meas tran outp_done find v(xdut.tia_outp) at=$&t_done
meas tran outn_done find v(xdut.tia_outn) at=$&t_done
meas tran vcm_done find v(xdut.vcm) at=$&t_done

* last excursion of more than 10 mV before DONE
let before = time lt t_done
let drift = before * (abs(v(xdut.tia_outp) - outp_done) + abs(v(xdut.tia_outn) - outn_done) + abs(v(xdut.vcm) - vcm_done))
meas tran t_settled when drift=0.01 cross=last

let startup_us = (t_done - 100u) * 1e6
let margin_us = (t_done - t_settled) * 1e6
let settled_us = (t_settled - 100u) * 1e6
echo "settled_us = $&settled_us"
echo "done_margin_us = $&margin_us"
echo "startup_us = $&startup_us"
.endc
.end
