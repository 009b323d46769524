* ----------------------------------------------------------------------------
* ota_loop.sp  transimpedance stage loop gains and static figures
* ----------------------------------------------------------------------------
.include ../spice/ota.spice
.include ../spice/transimpedance.spice

* ---- sense copies -----------------------------------------------------------
* Each input gets a PMOS copy that sources and an NMOS copy that sinks, each
* cascoded from VCM as in the sense array, plus 0.5 pF of their drains. The
* SOURCE and SINK nodes are the copies' diodes.
.subckt sense_copies INP INN SOURCE_P SINK_P SOURCE_N SINK_N VCM VDD VSS
xsource_p_diode  SOURCE_P SOURCE_P VDD       VDD sg13_lv_pmos w=2u l=4u
xsource_p_copy   copy_sp  SOURCE_P VDD       VDD sg13_lv_pmos w=2u l=4u
xsource_p_casc   INP      VCM      copy_sp   VDD sg13_lv_pmos w=8u l=0.5u
xsink_p_diode    SINK_P   SINK_P   VSS       VSS sg13_lv_nmos w=1u l=4u
xsink_p_copy     copy_kp  SINK_P   VSS       VSS sg13_lv_nmos w=1u l=4u
xsink_p_casc     INP      VCM      copy_kp   VSS sg13_lv_nmos w=8u l=0.5u
xsource_n_diode  SOURCE_N SOURCE_N VDD       VDD sg13_lv_pmos w=2u l=4u
xsource_n_copy   copy_sn  SOURCE_N VDD       VDD sg13_lv_pmos w=2u l=4u
xsource_n_casc   INN      VCM      copy_sn   VDD sg13_lv_pmos w=8u l=0.5u
xsink_n_diode    SINK_N   SINK_N   VSS       VSS sg13_lv_nmos w=1u l=4u
xsink_n_copy     copy_kn  SINK_N   VSS       VSS sg13_lv_nmos w=1u l=4u
xsink_n_casc     INN      VCM      copy_kn   VSS sg13_lv_nmos w=8u l=0.5u
cdrain_p         INP      VSS      0.5p
cdrain_n         INN      VSS      0.5p
.ends sense_copies

* ---- supplies and references ------------------------------------------------
vsupply   vdd    0    {vdd}
vbench    vdd_b  0    {vdd}
ibias     vdd    ibn  100n

* VCM as the bias network makes it: two 10 Mohm halves and 2 pF
xvcm_top     vdd_b  vcm  0  rhigh w=0.5u l=3400u
xvcm_bottom  vcm    0    0  rhigh w=0.5u l=3400u
xvcm_cap     vcm    0    cap_cmim w=36u l=36u

* ---- stage with its loops opened --------------------------------------------
* The ota with the feedback networks and overload clamp of transimpedance,
* and with SENSE (the sense midpoint) and CMGATE (the common-mode amplifier's
* gate) kept apart, so that both loops can be opened: the differential loop
* at the two amplifier outputs, the common-mode loop between SENSE and
* CMGATE. All breaks are 0 V at DC.
xota         inp   inn   outp  outn  sense gate  vcm  ibn  vdd  0  ota
xfeedback_p  loadn inp   0     transimpedance_feedback
xfeedback_n  loadp inn   0     transimpedance_feedback
xclamp       inp   inn   loadp loadn vdd   0     transimpedance_clamp
ccomparator_p  loadp  0  20f
ccomparator_n  loadn  0  20f

vbreak_p   loadp  outp   dc 0 ac 1
vbreak_n   loadn  outn   dc 0 ac -1
iinject_p  0      loadp  dc 0 ac 0
iinject_n  0      loadn  dc 0 ac 0
vbreak_c   gate   sense  dc 0 ac 0
iinject_c  0      gate   dc 0 ac 0

* ---- input current ----------------------------------------------------------
* drive is the differential current in amperes: sourced into inp and sunk
* from inn when positive. Every copy also carries 20 nA standing current.
* The meters take the current that reaches the inputs, copy errors included.
vdrive     drive  0  dc 0 pwl(0 0 200u 0 201u 50n 300u 50n 301u -50n 400u -50n
+                             401u 3u 500u 3u 501u -3u 600u -3u)
bsource_p  source_p  0      i=20n+max(v(drive),0)
bsink_p    vdd_b     sink_p i=20n+max(-v(drive),0)
bsource_n  source_n  0      i=20n+max(-v(drive),0)
bsink_n    vdd_b     sink_n i=20n+max(v(drive),0)
xcopies    copies_p copies_n source_p sink_p source_n sink_n vcm vdd_b 0 sense_copies
vmeter_p   copies_p  inp  0
vmeter_n   copies_n  inn  0

* Newton started from zero fails on the copies' diodes and on the high-gain
* loop. These start it near the working point. The inner names are the
* schematic's, which signoff renames to the extracted ota's (xota.xcore_tail);
* without them the operating point was lost at typ and slow_cold.
.nodeset v(source_p)={vdd-0.4} v(source_n)={vdd-0.4} v(sink_p)=0.25 v(sink_n)=0.25 v(inp)={vdd/2} v(inn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
+ v(loadp)={vdd/2} v(loadn)={vdd/2} v(sense)={vdd/2} v(gate)={vdd/2}
+ v(ibn)=0.2 v(xota.xcore.bias_p)={vdd-0.37} v(xota.xcore.load_bias)=0.2
+ v(xota.xcore.tail)={vdd/2+0.27} v(xota.xcore.cm_tail)={vdd/2+0.3}
+ v(xota.xcore.first_p)=0.27 v(xota.xcore.first_n)=0.27
+ v(xota.xcore.zero_p)=0.27 v(xota.xcore.zero_n)=0.27

* loop gains are written for the datasheet's plots where wave is set
.param wave=0
.csparam wave_set={wave}

.control
* ngspice's fallback, a transient operating point, runs only 10 us by
* default, which leaves this loop unsettled. Give it 2 ms and ramp the
* supplies over the first 100 us.
optran 1 1 1 1u 2m 100u

* ---- loop gains -------------------------------------------------------------
* Tian's method (Middlebrook's double injection). At each break a series
* voltage injection gives Tv = -v(driving side)/v(driven side), a shunt
* current injection gives Ti = i(into driving side)/i(into driven side), and
* T = (Tv Ti - 1)/(Tv + Ti + 2). The differential break takes opposite
* injections at the two outputs.
op
ac dec 20 1 100meg
let tv_dm = -(v(outp)-v(outn))/(v(loadp)-v(loadn))
alter vbreak_p acmag=0
alter vbreak_n acmag=0
alter iinject_p acmag=1
alter iinject_n acmag=-1
ac dec 20 1 100meg
let ix_dm = i(vbreak_p)-i(vbreak_n)
let ti_dm = ix_dm/(2-ix_dm)
let t_dm = (ac1.tv_dm*ti_dm-1)/(ac1.tv_dm+ti_dm+2)
alter iinject_p acmag=0
alter iinject_n acmag=0
alter vbreak_c acmag=1
ac dec 20 1 100meg
let tv_cm = -v(sense)/v(gate)
alter vbreak_c acmag=0
alter iinject_c acmag=1
ac dec 20 1 100meg
let ti_cm = i(vbreak_c)/(1-i(vbreak_c))
let t_cm = (ac3.tv_cm*ti_cm-1)/(ac3.tv_cm+ti_cm+2)
let gain_dm = db(ac2.t_dm)
let phase_dm = 180/pi*cph(ac2.t_dm)
let gain_cm = db(t_cm)
let phase_cm = 180/pi*cph(t_cm)
* loop gains for the datasheet's plots, only where asked
if wave_set > 0
  wrdata ota_loop_wave.txt gain_dm phase_dm gain_cm phase_cm
end
meas ac dc_gain_dm_db find gain_dm at=1
meas ac dc_gain_cm_db find gain_cm at=1
meas ac crossing_dm when gain_dm=0
meas ac crossing_cm when gain_cm=0
meas ac phase_dm_at_crossing find phase_dm when gain_dm=0
meas ac phase_cm_at_crossing find phase_cm when gain_cm=0
* The common-mode loop starts at -180 deg: with CMGATE held, the outputs'
* common mode reaches the inputs through the feedback resistors and moves
* the tail node, and the tail's output conductance turns that into first-
* stage current of the sign that moves the outputs further, a positive inner
* loop of gain above 1 (with an ideal tail source the loop starts at 0 deg
* and +93 dB at typ). The opened loop so has one right-half-plane pole, and
* the closed loop is stable because the Nyquist curve goes once
* anticlockwise round -1. The margin at the unity crossing is read as
* usual; the loop gain at 1 Hz is then also the margin for a loss of
* common-mode gain, printed here as cm_low_gain_margin_db.
meas ac phase_cm_dc find phase_cm at=1
let pm_dm_deg = 180+phase_dm_at_crossing
let pm_cm_deg = 180+phase_cm_at_crossing
let ugf_dm_khz = crossing_dm/1e3
let ugf_cm_khz = crossing_cm/1e3
let cm_low_gain_margin_db = dc_gain_cm_db
print pm_dm_deg pm_cm_deg ugf_dm_khz ugf_cm_khz phase_cm_dc cm_low_gain_margin_db

* ---- start-up, gain and saturation ------------------------------------------
* Start with every node at zero and the supplies on, then +50 nA, -50 nA,
* +3 uA and -3 uA. The supply
* current is the amplifier's own, IBN included.
tran 0.2u 600u uic
let differential = v(outp)-v(outn)
let input_cm = (v(inp)+v(inn))/2
let supply = -i(vsupply)
let input_current = (i(vmeter_p)-i(vmeter_n))/2
meas tran supply_idle avg supply from=150u to=200u
meas tran vin_cm_v avg input_cm from=150u to=200u
meas tran out_plus avg differential from=280u to=300u
meas tran out_minus avg differential from=380u to=400u
meas tran in_plus avg input_current from=280u to=300u
meas tran in_minus avg input_current from=380u to=400u
meas tran out_saturated_plus avg differential from=480u to=500u
meas tran out_saturated_minus avg differential from=580u to=600u
let iq_ota_ua = supply_idle*1e6
let rt_mohm = (out_plus-out_minus)/(in_plus-in_minus)/1e6
let sat_pos_mv = out_saturated_plus*1e3
let sat_neg_mv = out_saturated_minus*1e3
print iq_ota_ua rt_mohm vin_cm_v sat_pos_mv sat_neg_mv
.endc
.end
