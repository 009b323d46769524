* ----------------------------------------------------------------------------
* well_load.spice  bench model of the retained-logic n-well
* ----------------------------------------------------------------------------
* The kit has no n-well/substrate diode, so its dantenna (n+ in p-substrate)
* stands for that junction. Its area gives 200 pF at VNW = 1.5 V and its
* reverse current is the well's junction leakage, with the kit's temperature
* law. The p+ diffusions of the logic in the well are dpantenna diodes, half
* held at VDD (sources) and half at VSS (drains).
.subckt well_load VNW VDD VSS
xwell   VSS VNW dantenna  l=550u w=550u
xsource VDD VNW dpantenna l=100u w=100u
xdrain  VSS VNW dpantenna l=100u w=100u
.ends well_load
