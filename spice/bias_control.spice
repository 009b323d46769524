* ----------------------------------------------------------------------------
* bias_control.spice  generated standard-cell netlist
* ----------------------------------------------------------------------------
* Written by flow/spice_netlist.py from the Yosys netlist of rtl/bias_control.sv
* (make logic). Do not edit.
.subckt bias_control en done monitor_up above_ceiling at_floor pump_up pump_down fast ready VDD VSS
xu0 u13_D VDD VSS sg13g2_tiehi
xu1 fast rose fell VDD VSS sg13g2_nand2_1
xu10 rose_clock rose u9_B VDD VSS sg13g2_nor2_1
xu11 u11_Y fell u6_B VDD VSS sg13g2_nor2_1
xu12 fell u11_Y u13_D run VDD VSS sg13g2_dfrbpq_1
xu13 rose rose_clock u13_D run VDD VSS sg13g2_dfrbpq_1
xu2 u9_A en done VDD VSS sg13g2_nand2_1
xu3 run u9_A VDD VSS sg13g2_inv_1
xu4 u6_B above_ceiling monitor_up VDD VSS sg13g2_nor2b_1
xu5 u9_B above_ceiling monitor_up VDD VSS sg13g2_nand2b_1
xu6 pump_down u9_A u6_B VDD VSS sg13g2_nor2_1
xu7 u7_Y at_floor u9_B VDD VSS sg13g2_nand2_1
xu8 ready fast u7_Y u9_A VDD VSS sg13g2_a21oi_1
xu9 pump_up u9_A u9_B VDD VSS sg13g2_nor2_1
.ends bias_control
