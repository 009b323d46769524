* ----------------------------------------------------------------------------
* azowellbias.spice  adaptive n-well bias generator, top level
* ----------------------------------------------------------------------------
.include transimpedance.spice
.include bias_control.spice

.subckt azowellbias VDD VDDIO VSS EN IBIAS VNW READY

* bias and references
xbias   EN IBIAS vcm done ib_ota ib_monitor ib_ceiling ib_pump ib_driver ib_ceil_shift
+       iup VDD VSS bias_network

* leakage monitor
xsense  VNW tia_inp tia_inn iup vcm VDD VSS sense_array
xtia    tia_inp tia_inn tia_outp tia_outn vcm ib_ota VDD VSS transimpedance
xmon    tia_outp tia_outn monitor_up ib_monitor VDD VSS comparator

* ceiling
xceil   ceil_p ceil_n above ib_ceiling VDD VSS comparator

* control logic, standard cells
xlogic  EN done monitor_up above at_floor pump_up pump_down fast READY VDD VSS bias_control

* pump and well driver
xpump   pump_up pump_down fast vhold ib_pump VDD VDDIO VSS charge_pump
xdrv    VNW VNW vhold EN done ceil_p ceil_n at_floor ib_driver ib_ceil_shift VDD VDDIO VSS
+       well_driver
.ends azowellbias
