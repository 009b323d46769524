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

* ---- stage ------------------------------------------------------------------
* Current sourced into INP and sunk from INN gives OUTP - OUTN = 2 Rf dI.
.subckt transimpedance INP INN OUTP OUTN VCM IBN VDD VSS
xamplifier    INP   INN   OUTP OUTN VCM IBN VDD VSS ota
xfeedback_p   OUTN  INP   VSS  transimpedance_feedback
xfeedback_n   OUTP  INN   VSS  transimpedance_feedback
cwire_inp     INP   VSS   5f
cwire_inn     INN   VSS   5f
.ends transimpedance
