* ============================================================================
* charge_pump.spice   current-starved pump into the hold capacitor
* ============================================================================

* ----------------------------------------------------------------------------
* Level shifter, VDD logic to VDDIO logic
* ----------------------------------------------------------------------------
.subckt cp_level_shift IN OUTH OUTL VDD VDDIO VSS
* input inverter, long for low leakage
xinvn   inb  IN   VSS   VSS   sg13_lv_nmos w=0.5u l=0.5u
xinvp   inb  IN   VDD   VDD   sg13_lv_pmos w=1u   l=0.5u
* pull-downs wide enough to win against the latch at VDD = 1.08 V, ss
xpullh  OUTL IN   VSS   VSS   sg13_hv_nmos w=2u   l=0.45u
xpulll  OUTH inb  VSS   VSS   sg13_hv_nmos w=2u   l=0.45u
* weak cross-coupled latch
xlatchh OUTH OUTL VDDIO VDDIO sg13_hv_pmos w=0.3u l=5u
xlatchl OUTL OUTH VDDIO VDDIO sg13_hv_pmos w=0.3u l=5u
.ends cp_level_shift

* ----------------------------------------------------------------------------
* Charge pump
* ----------------------------------------------------------------------------
.subckt charge_pump UP DOWN FAST VHOLD IBN VDD VDDIO VSS

* bias diode, twenty 1 nA units
* Every unit is hv NMOS of W = 2 um, L = 10 um in weak inversion. The lv NMOS
* would leak a large part of 1 nA at ff 70 C and has a poor output resistance.
xbias  IBN   IBN   VSS   VSS   sg13_hv_nmos w=2u l=10u m=20

* ----------------------------------------------------------------------------
* Steering inputs
* ----------------------------------------------------------------------------
* The logic gives UP and DOWN already gated by its run state, so each edge of
* the direction switches only the down side's inverter and the up side's
* level shifter here.
xdnbp  dnb   DOWN  VDD   VDD   sg13_lv_pmos w=0.5u l=0.5u
xdnbn  dnb   DOWN  VSS   VSS   sg13_lv_nmos w=0.5u l=0.5u

* gear
xfbp   fastb FAST  VDD   VDD   sg13_lv_pmos w=0.5u l=0.5u
xfbn   fastb FAST  VSS   VSS   sg13_lv_nmos w=0.5u l=0.5u

* up steering at VDDIO level
xshup  UP    uph   upl   VDD   VDDIO VSS cp_level_shift

* ----------------------------------------------------------------------------
* Down current
* ----------------------------------------------------------------------------
* one unit always, three more in fast gear
xdn1   dunit IBN   VSS   VSS   sg13_hv_nmos w=2u l=10u
xdn2   dfast IBN   VSS   VSS   sg13_hv_nmos w=2u l=10u
xdn3   dfast IBN   VSS   VSS   sg13_hv_nmos w=2u l=10u
xdn4   dfast IBN   VSS   VSS   sg13_hv_nmos w=2u l=10u
xdnfon dunit FAST  dfast VSS   sg13_hv_nmos w=1u l=1u
xdnfof VDD   fastb dfast VSS   sg13_hv_nmos w=1u l=1u
* steering pair, which also cascodes the units
* Idle current goes to VDD, so the units keep running between pulses and a new
* pulse starts at full current. Only the stop switch below halts them, while
* VHOLD sits at VDD.
xdnon  VHOLD DOWN  dsum  VSS   sg13_hv_nmos w=1u l=1u
xdnoff VDD   dnb   dsum  VSS   sg13_hv_nmos w=1u l=1u
* stop switch between the units and the steering pair, open while VHOLD is at
* or below VDD. On this side no node is left floating between two off devices.
xdnstp dsum  above dunit VSS   sg13_hv_nmos w=1u l=1u

* ----------------------------------------------------------------------------
* Up current
* ----------------------------------------------------------------------------
* same units as the down side
xup1   usum  IBN   VSS   VSS   sg13_hv_nmos w=2u l=10u
xup2   ufast IBN   VSS   VSS   sg13_hv_nmos w=2u l=10u
xup3   ufast IBN   VSS   VSS   sg13_hv_nmos w=2u l=10u
xup4   ufast IBN   VSS   VSS   sg13_hv_nmos w=2u l=10u
xupfon usum  FAST  ufast VSS   sg13_hv_nmos w=1u l=1u
xupfof VDD   fastb ufast VSS   sg13_hv_nmos w=1u l=1u
* cascode gate at VDD, so the up units sit at the drain voltage of the down units
xupcas pg    VDD   usum  VSS   sg13_hv_nmos w=1u l=1u

* cascoded unity PMOS mirror, 32 um2 devices for matching
xpdio  pd1   pg    VDDIO VDDIO sg13_hv_pmos w=4u l=8u
xpdcas pg    pc    pd1   VDDIO sg13_hv_pmos w=4u l=8u
xpout  po1   pg    VDDIO VDDIO sg13_hv_pmos w=4u l=8u
xpocas uo    pc    po1   VDDIO sg13_hv_pmos w=4u l=8u

* cascode bias, 1 nA in a device 64 times weaker
* This leaves about 90 mV across the mirror devices in fast gear.
xpcn   pc    IBN   VSS   VSS   sg13_hv_nmos w=2u l=10u
xpcdio pc    pc    VDDIO VDDIO sg13_hv_pmos w=0.5u l=64u

* steering at VDDIO level
xupon  VHOLD upl   uo    VDDIO sg13_hv_pmos w=1u l=1u
xupoff VDD   uph   uo    VDDIO sg13_hv_pmos w=1u l=1u

* ----------------------------------------------------------------------------
* Stop detector
* ----------------------------------------------------------------------------
* A single device that cuts the down current off near VDD only does so
* exponentially, and VHOLD would creep on below VDD. This comparator blocks
* the down current outright once VHOLD falls to VDD.
* 2 nA tail
xstail stail pc    VDDIO VDDIO sg13_hv_pmos w=0.5u l=32u
* 16 um2 input pair for low offset
xsinh  sout  VHOLD stail VDDIO sg13_hv_pmos w=4u l=4u
xsinr  sref  VDD   stail VDDIO sg13_hv_pmos w=4u l=4u
xsldio sref  sref  VSS   VSS   sg13_hv_nmos w=2u l=10u
xslout sout  sref  VSS   VSS   sg13_hv_nmos w=2u l=10u

* second stage against a 1 nA load from VDD, above is high while VHOLD > VDD
xvbn   pv    IBN   VSS   VSS   sg13_hv_nmos w=2u l=10u
xvbdio pv    pv    VDD   VDD   sg13_lv_pmos w=1u l=4u
xsload above pv    VDD   VDD   sg13_lv_pmos w=1u l=4u
xsinv  above sout  VSS   VSS   sg13_hv_nmos w=1u l=1u

.ends charge_pump
