# ----------------------------------------------------------------------------
# synth.tcl  bias_control to sg13g2 standard cells
# ----------------------------------------------------------------------------
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

yosys read_slang rtl/bias_control.sv
yosys synth -top bias_control -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean
yosys rename -enumerate -pattern u% t:sg13g2_*
yosys autoname
yosys stat -liberty $liberty

file mkdir build/logic
yosys write_verilog -noattr build/logic/bias_control.v
yosys write_json build/logic/bias_control.json
