* ----------------------------------------------------------------------------
* ota_open.sp  open-loop differential gain of the ota in its stage
* ----------------------------------------------------------------------------
.include ../spice/ota.spice

* ---- supplies and references ------------------------------------------------
vsupply   vdd   0    {vdd}
ibias     vdd   ibn  100n
vcm       vcm   0    {vdd/2}

* ---- amplifier and load -----------------------------------------------------
* The stage's own feedback (2 Mohm and 1.35 pF from each output to the
* opposite input) and the comparator's 20 fF hold the working point and load
* the outputs as in use. The gain is the ratio of the output to the input
* pins, so the feedback does not enter it.
xota        inp   inn   outp  outn  sense sense vcm  ibn  vdd  0  ota
rfeedback_p outn  inp   2meg
rfeedback_n outp  inn   2meg
cfeedback_p outn  inp   1.35p
cfeedback_n outp  inn   1.35p
cload_p     outp  0     20f
cload_n     outn  0     20f
iinject_p   0     inp   dc 0 ac 0.5n
iinject_n   0     inn   dc 0 ac -0.5n

.nodeset v(inp)={vdd/2} v(inn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
+ v(sense)={vdd/2} v(ibn)=0.2 v(xota.xcore.bias_p)={vdd-0.37}
+ v(xota.xcore.load_bias)=0.2 v(xota.xcore.first_p)=0.27
+ v(xota.xcore.first_n)=0.27

.control
optran 1 1 1 1u 2m 100u
op
ac dec 20 1 100meg
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac gain_dc_db find gain at=10
print gain_dc_db
.endc
.end
