* ============================================================================
* comparator.spice   continuous-time hysteretic comparator
* ============================================================================
.subckt comparator INP INN OUT IBN VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* IBN diode and turnaround, 25 nA units. The turnaround sits at a much
* higher drain voltage than the diode and runs about 30 % above its unit, so
* the tail carries about 130 nA at typical.
xbias1    IBN     IBN     VSS     VSS  sg13_lv_nmos w=1u    l=10u
xbias2    IBN     IBN     VSS     VSS  sg13_lv_nmos w=1u    l=10u
xturn     pbias   IBN     VSS     VSS  sg13_lv_nmos w=1u    l=10u

* PMOS unit diode and tail, four units
xpbias    pbias   pbias   VDD     VDD  sg13_lv_pmos w=1u    l=4u
xtail1    tail    pbias   VDD     VDD  sg13_lv_pmos w=1u    l=4u
xtail2    tail    pbias   VDD     VDD  sg13_lv_pmos w=1u    l=4u
xtail3    tail    pbias   VDD     VDD  sg13_lv_pmos w=1u    l=4u
xtail4    tail    pbias   VDD     VDD  sg13_lv_pmos w=1u    l=4u

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* PMOS for its lower mismatch and input capacitance. Four 5/2 um units a side
* (40 um2) give about 0.5 mV sigma in weak inversion. The pair has its own
* well tied to the tail.
xinp1     drainp  INP     tail    tail sg13_lv_pmos w=5u    l=2u
xinp2     drainp  INP     tail    tail sg13_lv_pmos w=5u    l=2u
xinp3     drainp  INP     tail    tail sg13_lv_pmos w=5u    l=2u
xinp4     drainp  INP     tail    tail sg13_lv_pmos w=5u    l=2u
xinn1     drainn  INN     tail    tail sg13_lv_pmos w=5u    l=2u
xinn2     drainn  INN     tail    tail sg13_lv_pmos w=5u    l=2u
xinn3     drainn  INN     tail    tail sg13_lv_pmos w=5u    l=2u
xinn4     drainn  INN     tail    tail sg13_lv_pmos w=5u    l=2u

* ----------------------------------------------------------------------------
* Cascodes and mirror load
* ----------------------------------------------------------------------------
* The cascodes hold the pair drains still. Without them the output swing
* kicks INP through the pair's gate-drain capacitance, and behind 5 Mohm the
* kick is larger than the hysteresis. Gates at VSS, and long and narrow, so
* the pair drains sit at 0.6 to 0.7 V at every corner.
xcasp     outb    VSS     drainp  VDD  sg13_lv_pmos w=0.4u  l=15u
xcasn     outa    VSS     drainn  VDD  sg13_lv_pmos w=0.4u  l=15u

* Eight long units a side: moderate inversion lifts the diode to about 0.17 V or
* more at the fast corner, so the output side keeps its gain, and the area
* (240 um2) holds the NMOS mismatch near that of the pair
xloada1   outa    outa    VSS     VSS  sg13_lv_nmos w=0.5u  l=60u
xloada2   outa    outa    VSS     VSS  sg13_lv_nmos w=0.5u  l=60u
xloada3   outa    outa    VSS     VSS  sg13_lv_nmos w=0.5u  l=60u
xloada4   outa    outa    VSS     VSS  sg13_lv_nmos w=0.5u  l=60u
xloada5   outa    outa    VSS     VSS  sg13_lv_nmos w=0.5u  l=60u
xloada6   outa    outa    VSS     VSS  sg13_lv_nmos w=0.5u  l=60u
xloada7   outa    outa    VSS     VSS  sg13_lv_nmos w=0.5u  l=60u
xloada8   outa    outa    VSS     VSS  sg13_lv_nmos w=0.5u  l=60u
xloadb1   outb    outa    VSS     VSS  sg13_lv_nmos w=0.5u  l=60u
xloadb2   outb    outa    VSS     VSS  sg13_lv_nmos w=0.5u  l=60u
xloadb3   outb    outa    VSS     VSS  sg13_lv_nmos w=0.5u  l=60u
xloadb4   outb    outa    VSS     VSS  sg13_lv_nmos w=0.5u  l=60u
xloadb5   outb    outa    VSS     VSS  sg13_lv_nmos w=0.5u  l=60u
xloadb6   outb    outa    VSS     VSS  sg13_lv_nmos w=0.5u  l=60u
xloadb7   outb    outa    VSS     VSS  sg13_lv_nmos w=0.5u  l=60u
xloadb8   outb    outa    VSS     VSS  sg13_lv_nmos w=0.5u  l=60u

* Output clamp a few hundred mV above the diode side, to keep the cascodes
* saturated and to shorten the swing back to the trip point
xclamp    outb    outb    outa    VSS  sg13_lv_nmos w=0.5u  l=0.5u

* ----------------------------------------------------------------------------
* Hysteresis
* ----------------------------------------------------------------------------
* A current of 1/70 of a tail unit (about 0.7 % of one side) is steered into
* the output side while OUT is low and into the diode side while OUT is high.
* The trip points then sit about n Ut / 140 either side of the offset, and
* the hysteresis stays positive whatever the mismatch of the large devices.
* The source has the tail unit's width, so the ratio holds within 5 % over
* the corners, where a narrow device drifts by a factor of three.
xhyst     hyst    pbias   VDD     VDD  sg13_lv_pmos w=1u    l=250u

* Steering pair, PMOS with separate drains. NMOS switches to the two load
* nodes join them while OUT crosses mid-rail and hold the comparator there
* at the fast corner.
xsteera   outa    outx    hyst    VDD  sg13_lv_pmos w=0.15u l=2u
xsteerb   outb    OUT     hyst    VDD  sg13_lv_pmos w=0.15u l=2u

* MOS capacitor from outx, so each edge pushes the output node the way it
* is going and outweighs the steering gates' own coupling
xkick     outb    outx    outb    VSS  sg13_lv_nmos w=0.3u  l=0.3u

* ----------------------------------------------------------------------------
* Gain stage and output
* ----------------------------------------------------------------------------
* The gain stage load copies a replica of the gain device that is driven from
* the diode side, so the output node trips at the diode voltage at every
* corner. The clamp then carries nothing at the trip point and the mirror
* sees equal drain voltages. Long and narrow for 10 to 25 nA and a small
* Miller load on the output node.
xreplica  repd    outa    VSS     VSS  sg13_lv_nmos w=0.3u  l=15u
xrepload  repd    repd    VDD     VDD  sg13_lv_pmos w=1u    l=4u
xgain     gain    outb    VSS     VSS  sg13_lv_nmos w=0.3u  l=15u
xgainload gain    repd    VDD     VDD  sg13_lv_pmos w=1u    l=4u

* first inverter long, to limit the crowbar current on the slow gain node
xinv1n    outx    gain    VSS     VSS  sg13_lv_nmos w=0.15u l=0.5u
xinv1p    outx    gain    VDD     VDD  sg13_lv_pmos w=0.3u  l=0.5u

* output inverter, minimum size for one standard-cell input
xinv2n    OUT     outx    VSS     VSS  sg13_lv_nmos w=0.3u  l=0.13u
xinv2p    OUT     outx    VDD     VDD  sg13_lv_pmos w=0.6u  l=0.13u

.ends comparator
