* ----------------------------------------------------------------------------
* transimpedance.spice  ota with rhigh and cmim feedback
* ----------------------------------------------------------------------------

* ---- feedback ---------------------------------------------------------------
* 2.0 Mohm at typical (1.36 bcs, 2.66 wcs). 1.35 pF across it sets the band
* near 60 kHz and adds the zero that holds the differential phase margin at
* 65 degrees or more with 0.5 pF of sense copies on each input.
.subckt transimpedance_feedback OUT IN VSS
xresistor     OUT   IN    VSS  rhigh w=0.5u l=617u
xcapacitor    OUT   IN    cap_cmim w=30u l=30u
.ends transimpedance_feedback

* ---- overload clamp ---------------------------------------------------------
* The output stage can source only about 200 nA above its sense load, while
* the monitor signal reaches several uA at fast 70 C far from the null. Past
* that the stage left its loop with one output at VSS and its common mode
* 340 mV low. Each device turns on with the voltage across one feedback
* resistor and steers the excess from the input that receives it straight to
* a rail, so the amplifier stays in its loop and holds the common mode. At
* the null every device is off, and the matched pairs' leakage cancels
* between the inputs. 4/0.5 um holds the common mode within 10 mV up to 8 uA
* at fast 70 C; 2/1 um let it fall 196 mV there, and 16/1 um leaked enough
* to halve the transimpedance near the null.
.subckt transimpedance_clamp INP INN OUTP OUTN VDD VSS
xsink_p       VSS   OUTN  INP   INP  sg13_lv_pmos w=4u l=0.5u
xsource_n     VDD   OUTP  INN   VSS  sg13_lv_nmos w=4u l=0.5u
xsink_n       VSS   OUTP  INN   INN  sg13_lv_pmos w=4u l=0.5u
xsource_p     VDD   OUTN  INP   VSS  sg13_lv_nmos w=4u l=0.5u
.ends transimpedance_clamp

* ---- stage ------------------------------------------------------------------
* Current sourced into INP and sunk from INN gives OUTP - OUTN = 2 Rf dI.
.subckt transimpedance INP INN OUTP OUTN VCM IBN VDD VSS
xamplifier    INP   INN   OUTP OUTN sense sense VCM IBN VDD VSS ota
xfeedback_p   OUTN  INP   VSS  transimpedance_feedback
xfeedback_n   OUTP  INN   VSS  transimpedance_feedback
xclamp        INP   INN   OUTP OUTN VDD VSS transimpedance_clamp
cwire_inp     INP   VSS   5f
cwire_inn     INN   VSS   5f
.ends transimpedance
