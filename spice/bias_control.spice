* ----------------------------------------------------------------------------
* bias_control.spice  generated standard-cell netlist
* ----------------------------------------------------------------------------
* Written by flow/spice_netlist.py from the Yosys netlist of rtl/bias_control.sv
* (make logic). Do not edit.
.subckt bias_control en done monitor_up above_ceiling at_floor pump_up pump_on fast ready VDD VSS
xu0 u8_D VDD VSS sg13g2_tiehi
xu1 pump_on en done VDD VSS sg13g2_and2_1
xu2 fast fell rose VDD VSS sg13g2_nand2_1
xu3 u4_A above_ceiling monitor_up VDD VSS sg13g2_nand2b_1
xu4 pump_up u4_A VDD VSS sg13g2_inv_1
xu5 u6_A fell rose at_floor u4_A VDD VSS sg13g2_a22oi_1
xu6 ready u6_A pump_on VDD VSS sg13g2_nor2b_1
xu7 fell u4_A u8_D pump_on VDD VSS sg13g2_dfrbpq_1
xu8 rose pump_up u8_D pump_on VDD VSS sg13g2_dfrbpq_1
.ends bias_control
