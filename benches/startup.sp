* startup.sp  enable to settled bias network and transimpedance stage
* ----------------------------------------------------------------------------
* Whole IP with its well load, from a zero start with supplies ramped in
* 10 us. EN rises at 0.1 ms through 1 kohm with a 1 us edge. The start is
* from the latched state, with both transimpedance outputs held at VDD
* through 1 kohm until 150 us and let go over 10 us. The plain start is the
* first 0.65 ms of every loop run, and the loop bench prints the same figures
* for it.
*
* Start-up ends at the later of DONE rising and the stage's settling: the
* last time before DONE that the outputs and VCM were more than 10 mV in all
* from their values at DONE, or the last time in the run that the output
* common mode was more than 100 mV from VCM. After DONE the well ramps and the
* outputs follow the monitor signal, while the common-mode loop should hold
* their mean at VCM. A stage stuck at a rail, or one that its own signal
* saturates, therefore never counts as settled: its start-up reads
* as the whole run, 550 us, and it leaves no DONE margin, which is how long
* DONE comes after the settling.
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

* latch forcing: 1 mS to VDD on each output, scaled by v(latch), which falls
* from 1 to 0 over 150 to 160 us
vlatch latch 0 pwl(0 1 150u 1 160u 0)
bforcep VDD xdut.tia_outp i = (v(VDD) - v(xdut.tia_outp)) * 1m * v(latch)
bforcen VDD xdut.tia_outn i = (v(VDD) - v(xdut.tia_outn)) * 1m * v(latch)

.control
set num_threads=1
save v(VDD) v(xdut.done) v(xdut.tia_outp) v(xdut.tia_outn) v(xdut.vcm) v(VNW)
tran 1u 0.65m 0 1u uic

let half = vecmax(v(VDD)) / 2
meas tran t_done when v(xdut.done)=$&half rise=1 td=100u
meas tran outp_done find v(xdut.tia_outp) at=$&t_done
meas tran outn_done find v(xdut.tia_outn) at=$&t_done
meas tran vcm_done find v(xdut.vcm) at=$&t_done

* last time before DONE of more than 10 mV from the values at DONE
let before = time lt t_done
let drift = abs(v(xdut.tia_outp) - outp_done) + abs(v(xdut.tia_outn) - outn_done) + abs(v(xdut.vcm) - vcm_done)
let t_drift = vecmax(before * (drift gt 0.01) * time)

* last time of more than 100 mV between the output common mode and VCM
let cm_error = abs((v(xdut.tia_outp) + v(xdut.tia_outn)) / 2 - v(xdut.vcm))
let t_cm = vecmax((cm_error gt 0.1) * time)
meas tran cm_end find cm_error at=$&t_done

let t_stage = (t_drift gt t_cm) ? t_drift : t_cm
let t_start = (t_done gt t_stage) ? t_done : t_stage
let startup_us = (t_start - 100u) * 1e6
let done_margin_us = (t_done - t_stage) * 1e6
let cm_done_mv = cm_end * 1e3
let stage_us = (t_stage - 100u) * 1e6
echo "info: DONE at $&t_done s, stage settled $&stage_us us after EN"
echo "startup_us = $&startup_us"
echo "done_margin_us = $&done_margin_us"
echo "cm_done_mv = $&cm_done_mv"
.endc
.end
