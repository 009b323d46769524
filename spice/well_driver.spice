* ============================================================================
* well_driver.spice   n-well driver, hold capacitor and ceiling shift
* ============================================================================

* ----------------------------------------------------------------------------
* Level shifter, VDD logic to VDDIO logic
* ----------------------------------------------------------------------------
* OUTH follows IN at VDDIO level and OUTL is its complement. The two small
* capacitors make OUTH come up low when VDDIO rises before VDD.
.subckt wd_level_shift IN OUTH OUTL VDD VDDIO VSS
* input inverter, long for low leakage
xinvn   inb  IN   VSS   VSS   sg13_lv_nmos w=0.5u l=0.5u
xinvp   inb  IN   VDD   VDD   sg13_lv_pmos w=1u   l=0.5u
* pull-downs wide enough to win against the latch at VDD = 1.08 V, ss
xpullh  OUTL IN   VSS   VSS   sg13_hv_nmos w=2u   l=0.45u
xpulll  OUTH inb  VSS   VSS   sg13_hv_nmos w=2u   l=0.45u
* weak cross-coupled latch
xlatchh OUTH OUTL VDDIO VDDIO sg13_hv_pmos w=0.3u l=5u
xlatchl OUTL OUTH VDDIO VDDIO sg13_hv_pmos w=0.3u l=5u
* power-up default, 37 fF each
xcaph   OUTH VSS   cap_cmim w=5u l=5u
xcapl   OUTL VDDIO cap_cmim w=5u l=5u
.ends wd_level_shift

* ----------------------------------------------------------------------------
* Well driver
* ----------------------------------------------------------------------------
* FB is the regulators' sense of the well, wired to VNW at the top level and
* kept as a port so that a bench can break the loop there.
.subckt well_driver VNW FB VHOLD EN RELEASE CEILP CEILN FLOOR IBN IBC VDD VDDIO VSS

* bias diode, ten 10 nA units of hv NMOS
* The lv NMOS leaks nA at ff 70 C with its gate at VSS, so every nA mirror in
* this cell uses hv NMOS of W = 2 um, L = 10 um and scales by L or count.
xbias    IBN   IBN   VSS   VSS   sg13_hv_nmos w=2u l=10u m=10

* enable and release shifters
xshen    EN      enh enl VDD VDDIO VSS wd_level_shift
xshrel   RELEASE rlh rll VDD VDDIO VSS wd_level_shift

* driver n-well, the higher of VDDIO and VNW
xwellio  well  VNW   VDDIO well  sg13_hv_pmos w=1u l=0.5u
xwellnw  well  VDDIO VNW   well  sg13_hv_pmos w=1u l=0.5u

* ----------------------------------------------------------------------------
* Driver mirror, 1 : 60
* ----------------------------------------------------------------------------
* The driver is a mirror of a diode at VDDIO, so its gate follows VDDIO and a
* VDDIO step does not reach VNW. Diode current is the fixed minimum plus the
* rectified regulator current.
xdiode   dg    dg    VDDIO well  sg13_hv_pmos w=1u l=2u
* 60 units carry 630 nA near the ceiling in weak inversion
xdrive   VNW   dg    VDDIO well  sg13_hv_pmos w=1u l=2u m=60
* off switch, on while enh is low
* It ties the gate to the driver well, not to VDDIO, so with VDDIO missing the
* gate follows VNW and the driver cannot conduct from VNW back into VDDIO.
xoff     dg    enh   well  well  sg13_hv_pmos w=0.5u l=0.5u

* minimum current, 3.3 nA from IBN, which is 200 nA at the driver
* IBN and IBC are both copies of IBIAS, so the minimum stays 1.6 times the
* ceiling sense current that VNW must always supply.
xfix     fixd  IBN   VSS   VSS   sg13_hv_nmos w=2u l=30u
xfixcas  dg    EN    fixd  VSS   sg13_hv_nmos w=1u l=1u

* regulated current, copy of the sum node
xctrl    ctrld sum   VSS   VSS   sg13_hv_nmos w=2u l=10u
xctrlcas dg    EN    ctrld VSS   sg13_hv_nmos w=1u l=1u

* ----------------------------------------------------------------------------
* Proportional path
* ----------------------------------------------------------------------------
* 40 nA tail sets the loop crossover near 20 kHz with 200 pF and 60 units.
xptail   ptail IBN   VSS   VSS   sg13_hv_nmos w=2u l=10u m=4
xpin1    pd1   VHOLD ptail VSS   sg13_hv_nmos w=2u l=4u
xpin2    pd2   FB    ptail VSS   sg13_hv_nmos w=2u l=4u
* unity mirrors, difference into the sum node
xpdio1   pd1   pd1   VDDIO VDDIO sg13_hv_pmos w=1u l=4u
xpout1   sum   pd1   VDDIO VDDIO sg13_hv_pmos w=1u l=4u
xpdio2   pd2   pd2   VDDIO VDDIO sg13_hv_pmos w=1u l=4u
xpout2   pm    pd2   VDDIO VDDIO sg13_hv_pmos w=1u l=4u
xpmdio   pm    pm    VSS   VSS   sg13_hv_nmos w=2u l=10u
xpmout   sum   pm    VSS   VSS   sg13_hv_nmos w=2u l=10u

* ----------------------------------------------------------------------------
* Integral path
* ----------------------------------------------------------------------------
* 4 nA tail into 2 pF puts the PI zero near a fifth of the crossover.
xitail   itail IBN   VSS   VSS   sg13_hv_nmos w=2u l=25u
xiin1    vc    VHOLD itail VSS   sg13_hv_nmos w=2u l=4u
xiin2    id2   FB    itail VSS   sg13_hv_nmos w=2u l=4u
xidio    id2   id2   VDDIO VDDIO sg13_hv_pmos w=1u l=8u
xiout    vc    id2   VDDIO VDDIO sg13_hv_pmos w=1u l=8u
* integrator capacitor to VDDIO, so a VDDIO step leaves the current unchanged
xcint    vc    VDDIO cap_cmim w=36.5u l=36.5u
xinteg   sum   vc    VDDIO VDDIO sg13_hv_pmos w=1u l=4u

* sum node diode, which also clips the sum at zero
xsumdio  sum   sum   VSS   VSS   sg13_hv_nmos w=2u l=10u

* integrator clamp
* vc stops about 90 mV above the gate voltage for 1 nA in xinteg, so the
* integral current winds down to 0.1 nA at the floor and recovers at once.
xclampt  cl2   IBN   VSS   VSS   sg13_hv_nmos w=2u l=100u
xclamp1  cl1   cl1   VDDIO VDDIO sg13_hv_pmos w=1u l=4u
xclamp2  cl2   cl2   cl1   cl1   sg13_hv_pmos w=1u l=4u
xclamp   VSS   cl2   vc    vc    sg13_hv_pmos w=1u l=16u

* EN low, 5 nA pushes the integrator into its clamp
xrelsrc  relf  pb    VDDIO VDDIO sg13_hv_pmos w=1u l=8u
xrelsw   vc    enh   relf  VDDIO sg13_hv_pmos w=0.5u l=0.5u

* wind-up between EN and release
* The zero-bias switch still holds VNW at VDD, so the integrator would see no
* error. A 20 nA pull on vc makes it regulate about 8 mV above VHOLD instead,
* so at release the driver already carries the well's load with some excess,
* and the release kick below covers the rest of its offset. The tail is
* raised to 54 nA meanwhile, so the wind-up takes about 50 us, well inside
* the shortest DONE delay.
xwind1   vc    enh   wind1 VSS   sg13_hv_nmos w=0.5u l=0.5u
xwind2   wind1 rll   wind2 VSS   sg13_hv_nmos w=0.5u l=0.5u
xwind    wind2 IBN   VSS   VSS   sg13_hv_nmos w=2u l=10u m=2     $ 20 nA, two units
xboost1  itail enh   boost1 VSS  sg13_hv_nmos w=0.5u l=0.5u
xboost2  boost1 rll  boost2 VSS  sg13_hv_nmos w=0.5u l=0.5u
xboost   boost2 IBN  VSS   VSS   sg13_hv_nmos w=2u l=10u m=5     $ 50 nA, five units

* ----------------------------------------------------------------------------
* Pull-down sink from VNW into VDD
* ----------------------------------------------------------------------------
* 20 nA replica with its source at VDD
xsbn     pb    IBN   VSS   VSS   sg13_hv_nmos w=2u l=10u
xsbdio   pb    pb    VDDIO VDDIO sg13_hv_pmos w=1u l=4u
xsbout   snkg  pb    VDDIO VDDIO sg13_hv_pmos w=1u l=4u m=2
xsnkrep  snkg  snkg  VDD   VSS   sg13_hv_nmos w=1u l=50u
* 500 nA in moderate inversion
* The sink is a current source only above about 0.2 V. Below that its triode
* resistance sets the floor, about 15 mV above VDD at the minimum current.
xsink    VNW   snkg  VDD   VSS   sg13_hv_nmos w=1u l=2.3u

* ----------------------------------------------------------------------------
* Pull-down authority
* ----------------------------------------------------------------------------
* When VDD falls fast, VHOLD follows it through its capacitor and the sum node
* clips, so the driver can only drop to its minimum. This pair then compares
* VNW with VHOLD on its own, and above about 2.5 mV of error a sink from VNW
* into VDD grows with the error, 300 times the error current above a 10 nA
* offset. A 120 mV fall in 10 us into 213 pF needs 2.6 uA of it.
* 300 nA tail, thirty 10 nA units; the rectifier node charges from it
xqtail   qtail IBN   VSS   VSS   sg13_hv_nmos w=2u l=10u m=30
* pair of 4/8 um, four times the proportional pair's area, which lowers its
* offset against the 2.5 mV threshold
xqin1    qd1   VHOLD qtail VSS   sg13_hv_nmos w=4u l=8u
xqin2    qd2   FB    qtail VSS   sg13_hv_nmos w=4u l=8u

* unity mirrors, VNW side into qneg, VHOLD side out of it
xqdio1   qd1   qd1   VDDIO VDDIO sg13_hv_pmos w=2u l=8u
xqout1   qm    qd1   VDDIO VDDIO sg13_hv_pmos w=2u l=8u
xqdio2   qd2   qd2   VDDIO VDDIO sg13_hv_pmos w=2u l=8u
xqout2   qneg  qd2   VDDIO VDDIO sg13_hv_pmos w=2u l=8u
xqmdio   qm    qm    VSS   VSS   sg13_hv_nmos w=2u l=10u
xqmout   qneg  qm    VSS   VSS   sg13_hv_nmos w=2u l=10u

* offset, one 10 nA unit
xqoff    qneg  IBN   VSS   VSS   sg13_hv_nmos w=2u l=10u

* rectifier, the error current above the offset
xqndio   qneg  qneg  VSS   VSS   sg13_hv_nmos w=1u l=1u

* rectifier clamp
* Left alone, qneg falls to VSS between events and took 1.5 us to climb back
* to the diode's threshold. The follower supplies the deficit instead and
* holds qneg near that threshold. It and the rectifier diode form a
* translinear loop with the replica stack, so the diode keeps about 0.1 nA,
* which is 30 nA in the sink, and takes over smoothly as the deficit vanishes.
xqclf    VDD   qcb   qneg  VSS   sg13_hv_nmos w=1u l=1u
xqcr2    qcb   qcb   qcm   VSS   sg13_hv_nmos w=1u l=1u
xqcr1    qcm   qcm   VSS   VSS   sg13_hv_nmos w=1u l=1u m=10
* a few nA from pb, five times the diode's length, into the replica stack
xqcsrc   qcb   pb    VDDIO VDDIO sg13_hv_pmos w=1u l=20u

* gain of 300 to the sink, 2 : 10 : 30
xqnout   qs    qneg  VSS   VSS   sg13_hv_nmos w=1u l=1u m=2
xqsdio   qs    qs    VDDIO VDDIO sg13_hv_pmos w=1u l=1u m=2
xqsout   qg    qs    VDDIO VDDIO sg13_hv_pmos w=1u l=1u m=10
* short units, so the sink's gate is only 80 um2
xqrep    qg    qg    VDD   VSS   sg13_hv_nmos w=1u l=0.5u m=5
xqsink   VNW   qg    VDD   VSS   sg13_hv_nmos w=1u l=0.5u m=150

* integrator wind-down
* The pair's offset against the integrator's is several mV, more than the
* 2.5 mV threshold. Where the integrator holds VNW above the threshold, it
* would wind the driver up against the sink without limit. A copy of the
* rectified current pushes vc up through the integrator's mirror, so it
* balances the integrator at a few hundred nA of sink, and it also winds the
* driver down after release and after each fall.
* one rectifier unit, a copy of the rectified current
xqinj    id2   qneg  VSS   VSS   sg13_hv_nmos w=1u l=1u

* ----------------------------------------------------------------------------
* Floor flag
* ----------------------------------------------------------------------------
* flr rises when the regulated current falls below 1.5 nA.
xvbn     vbnd  IBN   VSS   VSS   sg13_hv_nmos w=2u l=10u
xvbdio   vbnd  vbnd  VDD   VDD   sg13_lv_pmos w=1u l=4u
xthr     flr   vbnd  VDD   VDD   sg13_lv_pmos w=1u l=27u
xflrn    flr   sum   VSS   VSS   sg13_hv_nmos w=2u l=10u
* two inverters square up the slow threshold node
xfb1n    flb   flr   VSS   VSS   sg13_lv_nmos w=0.5u l=1u
xfb1p    flb   flr   VDD   VDD   sg13_lv_pmos w=0.5u l=1u
xfb2n    FLOOR flb   VSS   VSS   sg13_lv_nmos w=0.5u l=0.5u
xfb2p    FLOOR flb   VDD   VDD   sg13_lv_pmos w=1u   l=0.5u

* ----------------------------------------------------------------------------
* Release switches and hold capacitor
* ----------------------------------------------------------------------------
* zero-bias switch, 8.4 uA at 6.3 mV at ff 70 C
* Its own n-well is tied to VNW: in the driver well it had 2 V of reverse body
* bias and could not turn on from VDD. The gate is low (on) while release is
* low or VDDIO is missing, and at VDDIO (off) once released. It is sized for
* the junction case's sense-array load, which comes out of VNW.
xzero    VNW   rlh   VDD   VNW   sg13_hv_pmos w=20u l=0.5u

* VHOLD preset, in the same well as the zero-bias switch
* In the driver well its threshold rose with 2 V of body bias, and at ss and
* 70 C it left VHOLD 14 mV below VDD.
xpreset  VHOLD rlh   VDD   VNW   sg13_hv_pmos w=1u l=0.5u

* 10 pF to VDD: 4 nA slews 0.4 mV/us
xhold    VHOLD VDD   cap_cmim w=81.6u l=81.6u

* release kick, 74 fF from the release gate
* rlh rises by about 2.7 V after the preset opens, so VHOLD starts 20 to
* 25 mV above VDD, and the regulator's offset cannot settle VNW below VDD
* before the pump moves VHOLD.
xkick    VHOLD rlh   cap_cmim w=7u l=7u

* ----------------------------------------------------------------------------
* Ceiling level shift
* ----------------------------------------------------------------------------
* Ten repeated 12.5 nA units per branch, because the two sinks and the diode
* must match. CEILP - CEILN = VNW - VDD - IBC Rc.
xcdio1  IBC IBC sdio VSS sg13_hv_nmos w=2u l=10u
xcdio2  IBC IBC sdio VSS sg13_hv_nmos w=2u l=10u
xcdio3  IBC IBC sdio VSS sg13_hv_nmos w=2u l=10u
xcdio4  IBC IBC sdio VSS sg13_hv_nmos w=2u l=10u
xcdio5  IBC IBC sdio VSS sg13_hv_nmos w=2u l=10u
xcdio6  IBC IBC sdio VSS sg13_hv_nmos w=2u l=10u
xcdio7  IBC IBC sdio VSS sg13_hv_nmos w=2u l=10u
xcdio8  IBC IBC sdio VSS sg13_hv_nmos w=2u l=10u
xcdio9  IBC IBC sdio VSS sg13_hv_nmos w=2u l=10u
xcdio10 IBC IBC sdio VSS sg13_hv_nmos w=2u l=10u
xcsp1  csp IBC ssp VSS sg13_hv_nmos w=2u l=10u
xcsp2  csp IBC ssp VSS sg13_hv_nmos w=2u l=10u
xcsp3  csp IBC ssp VSS sg13_hv_nmos w=2u l=10u
xcsp4  csp IBC ssp VSS sg13_hv_nmos w=2u l=10u
xcsp5  csp IBC ssp VSS sg13_hv_nmos w=2u l=10u
xcsp6  csp IBC ssp VSS sg13_hv_nmos w=2u l=10u
xcsp7  csp IBC ssp VSS sg13_hv_nmos w=2u l=10u
xcsp8  csp IBC ssp VSS sg13_hv_nmos w=2u l=10u
xcsp9  csp IBC ssp VSS sg13_hv_nmos w=2u l=10u
xcsp10 csp IBC ssp VSS sg13_hv_nmos w=2u l=10u
xcsn1  csn IBC ssn VSS sg13_hv_nmos w=2u l=10u
xcsn2  csn IBC ssn VSS sg13_hv_nmos w=2u l=10u
xcsn3  csn IBC ssn VSS sg13_hv_nmos w=2u l=10u
xcsn4  csn IBC ssn VSS sg13_hv_nmos w=2u l=10u
xcsn5  csn IBC ssn VSS sg13_hv_nmos w=2u l=10u
xcsn6  csn IBC ssn VSS sg13_hv_nmos w=2u l=10u
xcsn7  csn IBC ssn VSS sg13_hv_nmos w=2u l=10u
xcsn8  csn IBC ssn VSS sg13_hv_nmos w=2u l=10u
xcsn9  csn IBC ssn VSS sg13_hv_nmos w=2u l=10u
xcsn10 csn IBC ssn VSS sg13_hv_nmos w=2u l=10u
* source degeneration, four rppd units (91 mV) per branch
* In weak inversion the sinks alone mismatch by about 2 % sigma, which is
* 12 mV of ceiling. The degeneration cuts that about threefold.
xdsdio1 sdio dsdio1 VSS rppd w=0.5u l=358u
xdsdio2 dsdio1 dsdio2 VSS rppd w=0.5u l=358u
xdsdio3 dsdio2 dsdio3 VSS rppd w=0.5u l=358u
xdsdio4 dsdio3 VSS VSS rppd w=0.5u l=358u
xdssp1 ssp dssp1 VSS rppd w=0.5u l=358u
xdssp2 dssp1 dssp2 VSS rppd w=0.5u l=358u
xdssp3 dssp2 dssp3 VSS rppd w=0.5u l=358u
xdssp4 dssp3 VSS VSS rppd w=0.5u l=358u
xdssn1 ssn dssn1 VSS rppd w=0.5u l=358u
xdssn2 dssn1 dssn2 VSS rppd w=0.5u l=358u
xdssn3 dssn2 dssn3 VSS rppd w=0.5u l=358u
xdssn4 dssn3 VSS VSS rppd w=0.5u l=358u

* cascodes keep the sinks in saturation
xccasp   CEILP vcb   csp   VSS   sg13_hv_nmos w=2u l=1u
xccasn   CEILN vcb   csn   VSS   sg13_hv_nmos w=2u l=1u
xcbsrc   vcb   vbnd  VDD   VDD   sg13_lv_pmos w=1u l=4u
xcbdio   vcb   vcb   VSS   VSS   sg13_hv_nmos w=0.3u l=200u

* Rc, 20 units of 181.8 kohm (3.64 Mohm)
* Every rppd here and in the IBIAS reference (11 units, 2 Mohm) is the same
* w = 0.5 um, l = 358 um unit, so the ceiling is 0.25 V x 20 / 11 = 455 mV.
xrc1 VNW rc1 VSS rppd w=0.5u l=358u
xrc2 rc1 rc2 VSS rppd w=0.5u l=358u
xrc3 rc2 rc3 VSS rppd w=0.5u l=358u
xrc4 rc3 rc4 VSS rppd w=0.5u l=358u
xrc5 rc4 rc5 VSS rppd w=0.5u l=358u
xrc6 rc5 rc6 VSS rppd w=0.5u l=358u
xrc7 rc6 rc7 VSS rppd w=0.5u l=358u
xrc8 rc7 rc8 VSS rppd w=0.5u l=358u
xrc9 rc8 rc9 VSS rppd w=0.5u l=358u
xrc10 rc9 rc10 VSS rppd w=0.5u l=358u
xrc11 rc10 rc11 VSS rppd w=0.5u l=358u
xrc12 rc11 rc12 VSS rppd w=0.5u l=358u
xrc13 rc12 rc13 VSS rppd w=0.5u l=358u
xrc14 rc13 rc14 VSS rppd w=0.5u l=358u
xrc15 rc14 rc15 VSS rppd w=0.5u l=358u
xrc16 rc15 rc16 VSS rppd w=0.5u l=358u
xrc17 rc16 rc17 VSS rppd w=0.5u l=358u
xrc18 rc17 rc18 VSS rppd w=0.5u l=358u
xrc19 rc18 rc19 VSS rppd w=0.5u l=358u
xrc20 rc19 ceilmid VSS rppd w=0.5u l=358u

* Rs on the VNW side, 26 units (4.73 Mohm)
xrsp1 ceilmid rsp1 VSS rppd w=0.5u l=358u
xrsp2 rsp1 rsp2 VSS rppd w=0.5u l=358u
xrsp3 rsp2 rsp3 VSS rppd w=0.5u l=358u
xrsp4 rsp3 rsp4 VSS rppd w=0.5u l=358u
xrsp5 rsp4 rsp5 VSS rppd w=0.5u l=358u
xrsp6 rsp5 rsp6 VSS rppd w=0.5u l=358u
xrsp7 rsp6 rsp7 VSS rppd w=0.5u l=358u
xrsp8 rsp7 rsp8 VSS rppd w=0.5u l=358u
xrsp9 rsp8 rsp9 VSS rppd w=0.5u l=358u
xrsp10 rsp9 rsp10 VSS rppd w=0.5u l=358u
xrsp11 rsp10 rsp11 VSS rppd w=0.5u l=358u
xrsp12 rsp11 rsp12 VSS rppd w=0.5u l=358u
xrsp13 rsp12 rsp13 VSS rppd w=0.5u l=358u
xrsp14 rsp13 rsp14 VSS rppd w=0.5u l=358u
xrsp15 rsp14 rsp15 VSS rppd w=0.5u l=358u
xrsp16 rsp15 rsp16 VSS rppd w=0.5u l=358u
xrsp17 rsp16 rsp17 VSS rppd w=0.5u l=358u
xrsp18 rsp17 rsp18 VSS rppd w=0.5u l=358u
xrsp19 rsp18 rsp19 VSS rppd w=0.5u l=358u
xrsp20 rsp19 rsp20 VSS rppd w=0.5u l=358u
xrsp21 rsp20 rsp21 VSS rppd w=0.5u l=358u
xrsp22 rsp21 rsp22 VSS rppd w=0.5u l=358u
xrsp23 rsp22 rsp23 VSS rppd w=0.5u l=358u
xrsp24 rsp23 rsp24 VSS rppd w=0.5u l=358u
xrsp25 rsp24 rsp25 VSS rppd w=0.5u l=358u
xrsp26 rsp25 CEILP VSS rppd w=0.5u l=358u

* Rs on the VDD side, 26 units
xrsn1 VDD rsn1 VSS rppd w=0.5u l=358u
xrsn2 rsn1 rsn2 VSS rppd w=0.5u l=358u
xrsn3 rsn2 rsn3 VSS rppd w=0.5u l=358u
xrsn4 rsn3 rsn4 VSS rppd w=0.5u l=358u
xrsn5 rsn4 rsn5 VSS rppd w=0.5u l=358u
xrsn6 rsn5 rsn6 VSS rppd w=0.5u l=358u
xrsn7 rsn6 rsn7 VSS rppd w=0.5u l=358u
xrsn8 rsn7 rsn8 VSS rppd w=0.5u l=358u
xrsn9 rsn8 rsn9 VSS rppd w=0.5u l=358u
xrsn10 rsn9 rsn10 VSS rppd w=0.5u l=358u
xrsn11 rsn10 rsn11 VSS rppd w=0.5u l=358u
xrsn12 rsn11 rsn12 VSS rppd w=0.5u l=358u
xrsn13 rsn12 rsn13 VSS rppd w=0.5u l=358u
xrsn14 rsn13 rsn14 VSS rppd w=0.5u l=358u
xrsn15 rsn14 rsn15 VSS rppd w=0.5u l=358u
xrsn16 rsn15 rsn16 VSS rppd w=0.5u l=358u
xrsn17 rsn16 rsn17 VSS rppd w=0.5u l=358u
xrsn18 rsn17 rsn18 VSS rppd w=0.5u l=358u
xrsn19 rsn18 rsn19 VSS rppd w=0.5u l=358u
xrsn20 rsn19 rsn20 VSS rppd w=0.5u l=358u
xrsn21 rsn20 rsn21 VSS rppd w=0.5u l=358u
xrsn22 rsn21 rsn22 VSS rppd w=0.5u l=358u
xrsn23 rsn22 rsn23 VSS rppd w=0.5u l=358u
xrsn24 rsn23 rsn24 VSS rppd w=0.5u l=358u
xrsn25 rsn24 rsn25 VSS rppd w=0.5u l=358u
xrsn26 rsn25 CEILN VSS rppd w=0.5u l=358u

.ends well_driver
