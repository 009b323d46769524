* ----------------------------------------------------------------------------
* ibias_reference.spice  bench IBIAS, 0.5 V over a kit rppd
* ----------------------------------------------------------------------------
* The SoC reference is modelled as 0.5 V over 2 Mohm of rppd made of the same
* units as the ceiling resistors, so IBIAS follows the sheet resistance at each
* corner. A current-controlled source copies it into the pin from VDD. The
* scale parameter sets the end of the stated IBIAS tolerance.
.subckt ibias_reference VDD IBIAS VSS scale=1
vref  ref   VSS {0.5*scale}
xr    ref   sense VSS rppd w=0.5u l=3892u
vsense sense VSS 0
fcopy VDD IBIAS vsense 1
.ends ibias_reference
