# azowellbias design notes

## 1 Sense characterisation

One sense unit (sg13_lv_pmos, W = 80 um in 16 fingers, L = 0.13 um) and one stacked unit were split with `make characterise`, which runs `benches/characterise.sp` through `signoff sim` at every corner and at 0, 27 and 70 C. The drains are at VSS, as in an off logic gate, and the well is swept from VDD to VDD + 0.5 V in 5 mV steps. The components are the PSP operating-point outputs of the single device. The table below gives the run of 2026-12-22 (currents in pA, S in mV, k = 4/3 in the monitor column).

| Corner, temperature | Channel at 0 V | Channel at 0.5 V | Junction at 0.5 V | Gate at 0.5 V | Crossing | Leakage minimum | S | I_A/I_B | Monitor null |
|---|---|---|---|---|---|---|---|---|---|
| typ, 0 C | 665 | 70.4 | 0.12 | 57.7 | none | at 500 mV | 223 | 1.70 to 3.32 | none |
| typ, 27 C | 2850 | 346 | 3.5 | 71.4 | none | at 500 mV | 237 | 2.74 to 3.70 | none |
| typ, 70 C | 20900 | 3015 | 264 | 96.7 | none | at 500 mV | 258 | 3.08 to 3.63 | none |
| slow_cold, 0 C | 27.7 | 2.51 | 0.11 | 12.8 | none | at 500 mV | 208 | 1.12 to 2.00 | 275 mV |
| slow_cold, 27 C | 162 | 17.1 | 3.1 | 15.9 | none | at 500 mV | 223 | 1.48 to 2.95 | none |
| slow_cold, 70 C | 1757 | 225 | 232 | 21.5 | 495 mV | at 500 mV | 243 | 1.24 to 2.92 | 465 mV |
| fast_hot, 0 C | 8550 | 1037 | 0.14 | 249 | none | at 500 mV | 237 | 2.76 to 4.03 | none |
| fast_hot, 27 C | 29100 | 4000 | 4.0 | 308 | none | at 500 mV | 252 | 3.88 to 4.24 | none |
| fast_hot, 70 C | 158800 | 25500 | 302 | 418 | none | at 500 mV | 273 | 3.79 to 4.31 | none |

The I_A/I_B and monitor columns are those of the first stacked unit, two reference devices in series with k = 4/3. Section 2 gives the stack as built.

The kit's junction current is not negligible at 70 C, but a crossing falls inside the range only at slow_cold and 70 C, at 495 mV, where leakage at the crossing is 1.006 times the minimum. Everywhere else the channel current dominates up to 500 mV and the least leakage lies at the top of the range, so the loop must rest at the ceiling. Gate tunnelling from the drain overlap is the largest non-channel part at 0 and 27 C, and it does not depend on the well bias. GIDL is small.

## 2 Choice of k

A stack of two reference devices suppresses the channel current only about three times, not the ten or more assumed in the plan, because the kit's 0.13 um device has strong drain-induced barrier lowering. With that stack the stack factor was 1.1 to 4.3 over the corners and temperatures, and k = 4/3 (twelve single units against sixteen stacked ones) placed the null at the crossing for a stacked channel factor of 2 only. In the junction case (section 3) the null then lay 182 to 198 mV above its crossing (design review D6).

The stacked unit is now a reference device with a narrow, long top device (5/1 um, one finger) above it. Its channel factor s is 71 to 3060 over the corners at 0, 27 and 70 C, so array B carries junction, gate and GIDL current almost alone, and k depends on junction areas rather than on the channel. A third series device, or a full-width top device, was tried first. Each put a second drain diffusion on the middle node, whose junction current flows out through the bottom device, so array B carried about three drain junctions against array A's one, and the slow 70 C null fell 189 and 202 mV below the crossing (per-unit analysis with the drains at 0 V and no up-bias).

For a negligible channel share the null lies where I_ch (1 - k/s) = (k - 1) I_j, which asks for k near 2 s/(s + 1), 1.97 to 2.00 here. The bottom device's source junction, the gate current and the sense drains' own voltage (a unit loses about 10 % of its channel current per 0.1 V on its drain) all lower the null, so k = 2 put the slow 70 C null 57 mV below the natural crossing and the junction-case null 26 mV below. k = 11/6 (60 single units against 110 stacked ones) balances the two cases. k = 9/5 was also tried, with nominal errors of 20, 20 and 14 mV, but one mismatch sample at slow_cold stopped the monitor bench's DC sweep ("timestep too small" at 462 mV).

The table below gives the stack factor I_A/I_B of the total currents and the channel factor s, from `make characterise`-style runs of `benches/characterise.sp` at each corner (`signoff sim ... characterise --at temp=0,27,70`, 2026-12-23).

| Corner | 0 C | 27 C | 70 C |
|---|---|---|---|
| typ | 1.97 to 10.5, s 402 to 1251 | 4.54 to 29.5, s 306 to 854 | 7.74 to 53.5, s 226 to 561 |
| slow_cold | 1.15 to 2.85, s 89 to 281 | 1.72 to 8.26, s 79 to 216 | 1.59 to 10.1, s 71 to 219 |
| fast_hot | 4.11 to 27.4, s 940 to 3060 | 9.87 to 64.2, s 665 to 1945 | 24.6 to 132, s 445 to 1141 |

Without the up-bias the arrays alone null falsely at slow_cold at 0 C (155 mV) and 27 C (470 mV), where gate current dominates both arrays. The up-bias of about 1.9 nA is far above the arrays' own difference there (-0.53 nA at 0 C and 0.5 V), so the monitor asks for more bias at every point of the range, and the loop goes to the ceiling, which is the correct rest at cold. A transient of the monitor chain alone at slow_cold (400 us, supplies ramped, a deck that was not kept) gave outputs of +16.0, +8.1 and +6.2 mV at 0, 0.25 and 0.5 V at 0 C, and +58.4, +19.9 and +8.8 mV at 27 C.

## 3 Sense array and mirrors

Array A is sixty reference units, drawn as fifteen instances of four. It carries 24.1 nA at slow 70 C at the top of the range, against the specification's 20 nA (design review D7), and 8.4 uA at fast 70 C at zero bias. Array B is 110 stacked units in 22 instances of five. Four or five units share an instance to keep the loop's device count at 147 instances, where every unit drawn alone would need 448. The kit draws its W and L offsets once an instance, which overstates the spread of the units that share one, but the 2 nm L offset moves a unit by only 2.4 %, under 3 mV of null over fifteen instances, and array B's channel share is under 1.4 %.

Sense drains sit on the NMOS mirror diodes at 0.05 to 0.2 V. Each mirror device is eight instances of two 2/2 um units. With eight single units the worst null error of 20 samples at slow_cold was 60 mV (null sigma 19 mV), and sixteen units brought it to 52 mV (sigma 14.7 mV). Every cascode gate is tied to VCM, so each cascode runs with VDS equal to its VGS at the transimpedance input, and every mirror device keeps at least 0.2 V up to the 11.1 uA that enters array A's diode at fast 70 C at zero bias in the junction case. A first version biased the NMOS cascodes from a long diode fed by 25 nA. At fast_hot and 70 C that diode sat at only 0.12 V, the output devices were driven into triode and the copies fell to a third of the sense current. Tying the cascode gates to VCM fixed it. In a deck of the array with the inputs held at VCM (not kept), each copy's offset was within 1.8 % of I_A near the null (3.0 % on the INP copy in the slow natural case), 0.05 to 0.9 % of the differential signal, and the copy gain was 1.09 to 1.25, equal for A and B.

With a known extra current in every sense unit, which moves the crossing to 300 mV at 70 C (`monitor` with `junction = 1`), the null lies 0, 8 and 2 mV from the crossing at slow_cold, typ and fast_hot (`signoff sim ... monitor --at temp=70 --at junction=1 --samples 0`, schematic stage, 2026-12-23). The whole loop in the same case is in section 8.4.

The table below lists the failures met in this redesign.

| Symptom | Cause | Fix |
|---|---|---|
| Third series device or full-width stack put the slow 70 C null 190 to 200 mV below the crossing | the middle node's drain and source diffusion leaks through the bottom device | narrow, long top device |
| With k near 2 s/(s + 1) the slow 70 C null lay 57 mV and the junction-case null 26 mV below their crossings | gate current, the bottom source junction and the sense drains' voltage all lower the null | k = 11/6 |
| `null_error` 60 mV worst of 20 samples at slow_cold | copy mismatch with eight mirror units | sixteen units per mirror device, 52 mV |
| signoff read 2.0 mV of null error as a figure without its prefix | its missing-prefix check | `as_printed = ["null_error_mv"]` on the monitor bench |
| Monitor bench at slow 70 C on the extracted stage: inputs' common mode 0.16 V and the null at 0 mV | Newton failed, and ngspice's transient fallback settled in a wrong state | nodesets at mid-rail on VCM and the stage's four nodes |

## 4 Bias network

The IBIAS fold first ran 25 % high (157 nA where 125 nA was due). The IBIAS diode sits at only 0.18 V in this kit, and the copy device had 0.77 V across it, so drain-induced barrier lowering raised its current even at L = 4 um. The PMOS outputs had only 60 mV across them under a single-diode cascode bias. The fold is now a cascoded mirror whose cascode diode sets the copy's VDS, and the PMOS cascode gate comes from two stacked diodes. IB_CEIL is then within 1 % of half of IBIAS at typ and slow_cold.

## 5 Comparator

The failures below were met while the comparator was designed, with their fixes.

| Symptom | Cause | Fix |
|---|---|---|
| OUT glitched at every decision | drain switches on the high-impedance output node coupled their gate edges | switching moved off that node |
| Delay 5.1 us and gain loss at fast_hot | large load replica as gain device; NMOS load diode at 0.04 V | small gain device, 0.5/60 um loads in moderate inversion |
| Chatter (six edges on one slow triangle) | hysteresis device gated by INP kicked the input near mid-rail | a bias-derived current steered into the load nodes |
| No decision at fast_hot | NMOS steering joined both load nodes at mid-rail, a stable state with 26 uA | PMOS steering pair with separate drains |
| Hysteresis 0.28 to 0.99 mV over corners | narrow 0.15 um source tracked the tail poorly | 1 um wide, 250 um long source |
| Offset 1.4 mV at fast_hot, then 6.3 us delay at slow_cold | gain stage tripped 12 mV below the diode voltage; a short clamp then clamped too high | replica-biased gain-stage load and a 0.5/0.5 um clamp |

## 6 OTA and transimpedance stage

| Symptom | Cause | Fix |
|---|---|---|
| Only 51 dB of gain at fast_hot | a single lv NMOS loses about 0.4 of its current per volt of drain swing even at L = 20 um | 8/4 um device stacked over a 1/20 um one |
| Outputs latched at VDD | with the outputs at VDD the inputs follow through Rf and turn the PMOS pair off | two small devices with gates at VCM carry the tail into both first-stage nodes |
| Common-mode loop gain of 0.4 dB | CMFB shared the input tail, and the input common mode follows the outputs through Rf | a separate CMFB tail |

The transimpedance gain follows rhigh: 2.71, 4.00 and 5.31 Mohm at fast_hot, typ and slow_cold.

The output stage can source only about 200 nA above its sense-resistor load. At fast 70 C the monitor signal at zero bias is several uA, so in the start-up bench at fast_hot one output sat at VSS, the other was held by its source current, and the common mode stayed 343 mV below VCM. In a deck of the stage alone with a slow current ramp, the loop was lost between 200 and 250 nA. Four clamp devices now turn on with the voltage across each feedback resistor and steer the excess current from the input that receives it to a rail (an lv PMOS to VSS on one input and an lv NMOS from VDD on the other, for each sign). The amplifier stays in its loop, so the common mode stays within 10 mV of VCM up to 8 uA in that deck, and the outputs stop at about 0.75 V of difference at fast_hot. At the null every clamp device is off, and the matched pairs' leakage cancels between the inputs. A clamp from the inputs to each other would not work, because the loop holds the two inputs together. Clamps across the feedback resistors would still draw their current from the output stage.

The clamp's leakage lowers the small-signal transimpedance at fast 70 C (0.85 against 1.57 Mohm a side at 20 nA in that deck), but the monitor signal there is hundreds of times larger per mV of bias than at slow_cold, so by estimate the null moves by well under 1 mV. Every monitor and loop figure below is taken with the clamp in place.

### 6.1 Layout

The OTA and its common-mode sense are drawn by `layout/ota.py` from the kit's PCells, in rows of NMOS bias stacks, drivers with the first-stage loads, the PMOS 2/4 um mirror devices, the input pair and the passives. The input pair is placed A B B A B A A B with dummies at both ends, the common-mode amplifier S R R S with dummies, and the first-stage loads of the two sides are interleaved with equal centroids. Each sense resistor is 38 straight rhigh segments of 32.5 um in series. Terminals rise on Metal2 to Metal3 tracks in the channel above each row, and Metal4 trunks join the channels. The cell is 187 by 156 um (29,237 um2) and passes the kit's KLayout DRC and signoff's LVS (`signoff run signoff/ota.toml`, 2026-12-23). Its wiring adds 964 fF, of which first_p and first_n carry 64 and 71 fF.

The table below lists the failures met while drawing it.

| Symptom | Cause | Fix |
|---|---|---|
| The first open-loop gain bench read -84 dB at typ | its DC feedback went through 1 GH inductors, which ngspice's transient operating point could not settle | the stage's own 2 Mohm and 1.35 pF feedback, with the gain taken as output over input at the pins |
| Differential margin 57.7 deg at fast_hot in the first layout | first_p and first_n ran on neighbouring tracks over 160 um, 39 fF between them | the two nets at opposite ends of every channel, a 1.2 um track pitch, and the drivers moved into the load rows |
| Common-mode margin about 16 deg below the schematic at every corner | the kit's rhigh model puts a single instance's body capacitance at its two ends, and 38 segments spread it along the resistor | none, because the schematic drawn as 38 segments already gives 56.4 deg at typ; 50.2 deg at slow_cold remains above 45 |

The extracted figures of `ota_loop`, with the overload clamp in place, are below (`signoff sim signoff/azowellbias.toml ota_loop`, run of 2026-12-23).

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Differential phase margin | 70.1 deg | 80.0 deg | 60.5 deg |
| Common-mode phase margin | 54.1 deg | 50.2 deg | 59.6 deg |
| Differential unity-gain frequency | 519 kHz | 557 kHz | 461 kHz |
| Transimpedance, both sides | 3.85 Mohm | 5.29 Mohm | 2.20 Mohm |

Magic's extraction adds about 2.7 fF of rhigh body capacitance at each segment node, and the kit's rhigh model adds its own as well. Leaving Magic's part out moved the common-mode margin by only 0.6 deg, so the double count is left in.

## 7 Charge pump and well driver

The plan held the bias on a capacitor from the driver gate to VNW. With it, a 100 mV VDDIO rise or VDD fall within the supply ranges moves VNW - VDD by about 100 mV. The bias is now held on 10 pF to VDD, and a local PI loop regulates VNW to it through a 1:60 hv PMOS mirror from VDDIO, with a 500 nA sink into VDD. The driver always carries 200 nA, so VNW rests 12 to 19 mV above VDD at the floor. A second pair gives the regulator pull-down authority for fast VDD falls (design review D4), and the regulators sense the well through the port FB, which the top level ties to VNW, so that `driver_loop` can break the loop there (D8).

The pump takes UP and DOWN from the logic already gated by its run state; both low is idle. Its stop detector opens a switch between the down units and their steering pair once VHOLD falls to VDD.

| Symptom | Cause | Fix |
|---|---|---|
| Mirror ratios 3 % to 45 % off | weak-inversion lv NMOS at L = 10 um changes its current by about 50 % between 0.1 and 1.2 V | hv NMOS units scaled by count or length |
| No floor at fast_hot, VNW 43 mV up | lv NMOS copies of the sum node leak nA at 70 C with their gates near 0 V | those copies moved to hv NMOS |
| VNW lagged a 100 mV VDD fall by 36 mV | the proportional path was too weak to cut the driver to its minimum | 1:60 mirror, 40 nA tail and a 2 pF integrator; lag now 13 mV |
| Ceiling shift mismatch sigma 14 mV | weak-inversion sinks mismatch by about 2 % | four rppd units of degeneration per branch; sigma 3.8 mV |
| Pump up and down mismatch up to 8.9 % over five samples | 8 um2 PMOS mirror | 32 um2 mirror; 4.7 % |
| Pump bench slow and wrong | a second pump on a floating capacitor broke every operating point | one pump with a link raised to 1e15 ohm before the last transient |
| VNW 0.46 to 0.55 V below VDD with EN low (design review D1) | the zero-bias switch sat in the driver well, with 2 V of reverse body bias, and could not turn on from VDD | the switch has its own n-well tied to VNW |
| With VDDIO at 0, VNW still 163 to 329 mV below VDD after that fix | the driver's off switch pulled the driver gate to VDDIO, which was 0 V, so the driver conducted from VNW into VDDIO | the off switch ties the gate to the driver well, the higher of VDDIO and VNW |
| A 120 mV VDD fall in 10 us from the ceiling lifted the bias to 557.6 mV (driver bench, typ; D4) | once the sum node clips, only the fixed 500 nA sink pulls VNW down, about 2 mV/us into 213 pF | a second pair compares FB with VHOLD and drives a sink of 300 units from VNW into VDD above an offset |
| That first pull-down reached 532.7 mV | 100 nA tail, and the gates of 200 sink units were charged by at most 80 nA | 1 : 10 into the replica branch; 500.4 mV |
| Still 500.4 mV | the rectifier node starts each event from VSS and took about 3 us to turn on | 200 nA tail with a 40 nA offset, rectifier devices of half the length; 494.2 to 495.7 mV at the three corners |

The driver bench holds VHOLD at VDD + 455 mV. In the whole loop the ceiling's limit cycle peaks 8 to 16 mV higher (463 to 471 mV), so the same fall there would leave less margin; the whole loop with this fall has not been run. The pull-down pair adds about 0.4 uA from VDDIO.

In the pump bench at slow_cold, three of the DC sweeps now reach their first operating point only through ngspice's transient fallback (sign-off notes this), since the stop switch moved below the steering pair; its four currents agree with the pump before the change within 0.1 % and its stop level within 0.3 mV. Not mended.

## 8 Whole loop

| Symptom | Cause | Fix |
|---|---|---|
| No operating point of the whole circuit | the flip-flops, level shifters and well switch have more than one solution, and the fallback transient failed | every whole-circuit bench starts from zero (uic) with the supplies ramped in 10 us |
| Timestep too small within 26 us | 1 ohm in series with each supply made a stiff node with no capacitance | supplies driven directly |
| Timestep too small at 25 us in the loop bench | the reference devices' supply was not ramped, so their sources forward-biased the well from t = 0 | reference supply ramped with VDD |
| Flip-flop state changing with no clock edge, and timestep too small at comparator edges | second-order gear with 1 us steps jumped latch nodes to the other state during the fast edges | first-order gear (maxord = 1) and 2 fF on every node (cshunt) |
| READY high for 50 us right after DONE | the driver sits at its minimum current at release, so FLOOR was high before the pump had moved | the floor counts for READY only while the loop asks to go down |
| Timestep too small at slow_cold when DONE rose | the start-up Schmitt trigger snapped too hard for the solver | feedback devices lengthened from 0.5 to 2 um, which was not enough; the trigger later lost its hysteresis (below) |
| READY and release times read as 0.108 ms | the threshold was half of VDD at t = 0, which is 0 V because the supplies ramp from zero | threshold taken from the highest VDD of the run |
| Start-up bench at slow_cold stopped at 0.79 ms | it ran on into the loop's ramp, where slow_cold still failed | bench ends at 0.6 ms, past the 500 us limit |
| Loop at slow_cold stopped with timestep too small near 0.41 ms, and every looser setting stopped at every corner | the kit's PSP model is an OSDI device without Newton limiting, so at a switching edge an iterate can move small internal nodes (inside the flip-flops, the pump's steering and gating, the comparators) by hundreds of volts; from there the iteration diverges to NaN within the same time point, and ngspice restarts each shorter step from that last iterate, so the step shrinks to nothing | 5 fF on every node as its wire load (was 2 fF), with reltol 1e-4 and first-order gear |
| Up-bias absent at every corner | the IUP port of sense_array was not connected inside the cell, so the up-bias device carried nothing and the monitor sat near its trip point until release at slow_cold | the port is array A's diode node; the up-bias is six unit devices in series instead of a narrow copy |
| DONE still stopped the loop at slow_cold with 5 fF a node | regeneration of the Schmitt trigger at a few nA | hysteresis removed; the timing ramp only rises |
| Loop at slow_cold with IBIAS 3 % high stopped with timestep too small at release (306 us) | the pump's stop switch, new then, sat above the down steering device and left a node between two off devices; iterates there and in the up mirror ran to hundreds of volts | the stop switch sits between the unit sources and the steering pair |
| Latched start of the start-up bench stopped with timestep too small at 150.5 us | an ideal switch released the outputs held at VDD in one step | the outputs are held through a conductance that falls to zero over 10 us |
| The worst of two in the pump, driver and start-up benches was always the first of the two | ngspice reads `>` in a `let` line as output redirection, so `let x = a > b ? a : b` set x to a and wrote a file named b | comparisons in `let` lines are written with `gt`; the pump's mismatch now includes the slow gear and the supply-step rows the downward excursion |
| Swept reference read its minimum 61 % high at slow_cold with a 2.4 ms ramp (22 % with the first 4.8 ms ramp, by the design review's finding D9) | displacement current of the ramp through the device's junctions | the well ramps up and back down and the two branches are averaged at equal bias |

The element that ngspice names when it stops ("trouble with darea-instance d.xload.xwell.d1") is only the first to fail its test once the solution is NaN. The out-of-range iterates were found with an evaluation wrapper loaded into ngspice for these experiments, which is not part of the project. With 2 fF a node and reltol 1e-4, the runs at typ and fast_hot had up to 77 iterates beyond 100 V and survived them; slow_cold did not. With 5 fF a node and the circuit as it is now, no iterate passed 100 V at any corner.

The up-bias is 0.165 to 0.168 of a 12.5 nA unit at every corner and at 0, 27 and 70 C (1.90 nA at slow_cold, 2.10 nA at typ, 2.37 nA at fast_hot), from an operating point of the bias network alone (a deck that was not kept). With it the monitor asks for more bias from 114 us at typ, 110 us at fast_hot and 169 us at slow_cold (EN rises at 100 us), while the transimpedance stage settles, and long before DONE (traced loop runs of 2026-12-23).

The averaged sweep was checked against a DC sweep of the same device in a standalone deck (not kept). The minimum agrees within 0.12 % at slow_cold, 0.59 % at typ and 0.04 % at fast_hot, where a single rising ramp read 61 %, 2.2 % and 0.04 % high.

### 8.1 Run time of the loop

The 5 ms loop runs to the end at every corner. In the sign-off run of 2026-12-23, started at 05:38 UTC, each loop run took 11.8 minutes at typ, 10.2 at slow_cold and 14.9 at fast_hot of wall time, with eight runs sharing the eight cores, against the budget of 6 minutes of CPU on one core. The budget is not met, and three kinds of attempt are recorded below: faster solver settings, a circuit with fewer switching nodes at each edge, and those settings again on that circuit.

**Where the time goes.** In the hold the loop limit-cycles at the ceiling, about 20 edges a millisecond (a period of about four loop delays). Each edge is a burst of standard-cell and level-shifter transitions within about 2 ns, which the solver takes in steps of a few ps. In traced runs at typ (runs of 2026-12-23) the points within 0.1 us of a hold edge were 71 % of all time points in the first circuit and are 62 % now.

**Solver settings.** Each was run over the whole 5 ms loop. "First circuit" is the loop before the changes of this section and section 8; "flip-flops held" is the circuit with the flip-flop clocks held and the pump steered from the logic (below). None is used, because every one ended in NaN at one corner or more.

| Setting | Circuit | Outcome |
|---|---|---|
| reltol 1e-3, 5 or 10 fF a node | first circuit, 5 fF | NaN at every corner |
| reltol 1e-3, 2 fF a node, largest step 0.25 or 0.5 us | first circuit, 2 fF | NaN at every corner |
| reltol 1e-3, 2 fF a node, largest step 0.1 us | up-bias connected, Schmitt trigger kept | NaN at every corner |
| reltol 1e-3, 2 fF a node, itl4 200, 500 or 1000 (ngspice raises any itl4 below 100 to 100) | first circuit, 5 fF | NaN at every corner |
| reltol 1e-4, trtol 14 | first circuit, 5 fF | typ finished in 8.2 CPU minutes; NaN at slow_cold; the fast_hot run was ended early and gave no result |
| reltol 1e-4, trtol 28 | first circuit, 5 fF | NaN at every corner |
| reltol 2e-4 | first circuit, 5 fF | typ finished in 8.8 CPU minutes; NaN at slow_cold; fast_hot not run |
| reltol 3e-4 or 5e-4 | first circuit, 5 fF | NaN at every corner |
| second-order gear, reltol 1e-4, 5 or 10 fF a node | first circuit, 5 fF | NaN at every corner |
| KLU, or pivrel 0.05 or 0.5, 2 fF a node | first circuit, 2 fF | NaN within 2 ms at slow_cold (reltol 1e-4) and at typ (reltol 1e-3) |
| trapezoidal, reltol 1e-4 | flip-flops held | NaN at every corner (at 1.88 ms at typ, at release at slow_cold and fast_hot) |
| reltol 1e-4, trtol 14 | flip-flops held | typ in 600 s and fast_hot in 764 s of CPU; NaN at slow_cold at release (312 us) |

**Fewer nodes at each edge.** The reversal flags' clocks are held once each flag is set, so the flip-flops stop switching in the hold, and the logic gives the pump UP and DOWN already gated, so the pump's own gates are gone. One traced edge at typ now switches 14 nodes where it switched 21. In standalone runs of the loop deck with few saved vectors (four to six runs at once on this machine, 2026-12-23) this cut the points at each hold edge from 402 to 288 at typ and the CPU time from 1105 to 750 s at typ, from 912 to 643 s at slow_cold and from 1299 to 1021 s at fast_hot, with the loop's figures unchanged within 0.1 mV.

**Why the budget is out of reach here.** Even with no cost at the edges, the remaining 38 % of the points would take about 4.7 minutes at typ at the cost per point of those runs. The edge rate is set by the delay round the ceiling loop, so fewer edges need a longer delay, and with it more ripple, or a ceiling that clamps linearly instead of limit-cycling, which changes the reviewed architecture. The budget therefore stays open with its best figure above.

In the sign-off run of 2026-12-23, started at 10:28 UTC, with the arrays of section 3 and the extracted OTA, the 5 ms loop runs took 11.0, 8.8 and 14.8 minutes at typ, slow_cold and fast_hot, and the 3 ms runs of the junction case (section 8.4) 10.4, 7.2 and 14.3 minutes, again with eight runs sharing the cores. The whole sign-off run took 23 minutes. At the monitor's null the loop limit-cycles at about 45 edges a millisecond at fast_hot (traced run of 2026-12-23), and each edge takes about 350 time points, so the junction case costs more for each millisecond than the hold at the ceiling. It therefore runs for 3 ms, with its hold window in the last millisecond, which the loop reaches by 1.1 ms at every corner.

### 8.2 Mismatch at slow_cold

`make mismatch-slow-cold` ran 20 fixed-seed mismatch samples of the loop at slow_cold with the nominal IBIAS, plus the nominal run, with the sense arrays of section 3, the overload clamp and the extracted OTA (2026-12-23, started at 11:44 UTC, 27 minutes of wall time on 8 cores). No run failed. Over the 20 samples the leakage ratio is 1.129 to 1.184 (at most 1.5), the highest bias 433.5 to 487.2 mV (at most 500), settling 1.39 to 1.62 ms (at most 5), and the monitor asks up at DONE in every sample, with IUP of 1.77 to 2.04 nA. The run of 05:59 UTC on the earlier circuit had given 1.125 to 1.190, 430.6 to 489.2 mV and 1.39 to 1.58 ms.

The table below gives each run.

| Sample | Leakage ratio | Highest bias | Settling | Decision at DONE | IUP at DONE |
|---|---|---|---|---|---|
| nominal | 1.155 | 457.2 mV | 1.50 ms | up | 1.90 nA |
| 1 | 1.161 | 456.9 mV | 1.58 ms | up | 1.84 nA |
| 2 | 1.158 | 458.2 mV | 1.51 ms | up | 1.88 nA |
| 3 | 1.182 | 447.8 mV | 1.50 ms | up | 1.85 nA |
| 4 | 1.147 | 462.9 mV | 1.59 ms | up | 1.91 nA |
| 5 | 1.172 | 470.8 mV | 1.50 ms | up | 1.95 nA |
| 6 | 1.170 | 481.5 mV | 1.39 ms | up | 1.94 nA |
| 7 | 1.184 | 433.5 mV | 1.52 ms | up | 1.79 nA |
| 8 | 1.152 | 467.1 mV | 1.61 ms | up | 1.93 nA |
| 9 | 1.129 | 487.2 mV | 1.40 ms | up | 2.04 nA |
| 10 | 1.175 | 435.2 mV | 1.42 ms | up | 1.77 nA |
| 11 | 1.143 | 469.7 mV | 1.54 ms | up | 1.96 nA |
| 12 | 1.156 | 462.3 mV | 1.47 ms | up | 1.95 nA |
| 13 | 1.138 | 484.8 mV | 1.56 ms | up | 1.97 nA |
| 14 | 1.163 | 449.6 mV | 1.45 ms | up | 1.92 nA |
| 15 | 1.145 | 472.8 mV | 1.50 ms | up | 1.87 nA |
| 16 | 1.162 | 441.6 mV | 1.44 ms | up | 1.80 nA |
| 17 | 1.146 | 463.3 mV | 1.62 ms | up | 1.92 nA |
| 18 | 1.171 | 454.0 mV | 1.42 ms | up | 1.87 nA |
| 19 | 1.179 | 480.1 mV | 1.45 ms | up | 2.01 nA |
| 20 | 1.174 | 463.6 mV | 1.49 ms | up | 1.94 nA |

### 8.3 Corner crossings

`make crossings` runs each block's short bench at three corners that the locked ones do not hold, and the loop at typ at 0 and 70 C. Its corners are in `signoff/crossings/azowellbias-crossings.toml`, which CI does not sign off: ff at 1.08 V and 70 C with VDDIO at 3.0 V (ff_low_supply), ss at 1.08 V and 0 C with the fast passives (ss_passives_bcs), and ff at 1.32 V and 70 C with the slow passives (ff_passives_wcs). slow_cold is already ss at 1.08 V and 0 C. Mismatch samples are left out. Run of 2026-12-23, started at 06:56 UTC, with its two commands side by side (bench runs 4 minutes and loop runs 14.5 minutes of wall time on 8 cores). That run was made before the sense arrays of section 3, the overload clamp and the drawn OTA, and it has not been repeated since, so the figures below are those of the earlier circuit. Its start-up misses at the two ff crossings had the same cause as the miss at fast_hot that the clamp has removed there, but no run shows the crossings mended.

| Row | ff_low_supply | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|
| comparator hysteresis, delay | 0.55 mV, 3.47 us | 0.58 mV, 4.05 us | 0.56 mV, 4.13 us |
| pump matching | 0.09 % | 0.04 % | 0.30 % |
| driver floor, 100 mV VDD step, VDDIO step | 19.8, 15.1, 0.14 mV | 15.9, 10.7, 0.06 mV | 16.8, 22.3, 0.34 mV |
| highest bias, 120 mV VDD step in 10 us (at most 500) | 496.3 mV | 494.9 mV | 494.9 mV |
| driver loop phase margin | 68.3 deg | 69.3 deg | 68.9 deg |
| OTA margins, differential and common mode | 64.2, 71.9 deg | 69.3, 69.0 deg | 75.1, 71.5 deg |
| monitor null, crossing moved to 300 mV (at most 80) | 152 mV (missed) | 198 mV (missed) | 184 mV (missed) |
| start-up (at most 500) | 550 us (missed) | 143.6 us | 550 us (missed) |
| output common mode at DONE (at most 100) | 222 mV (missed) | 7.2 mV | 245 mV (missed) |
| swept reference against DC | 0.05 % | 0.12 % | 0.04 % |

Both fast corners miss start-up for the cause that fast_hot has: the monitor signal at zero bias saturates one transimpedance output. The junction-case null misses as at the locked corners. Every other row is met.

| Loop at typ | leakage ratio | settled bias | highest bias | settling | ripple | quiescent | decision at DONE |
|---|---|---|---|---|---|---|---|
| 0 C | 1.086 | 455.4 mV | 462.1 mV | 1.24 ms | 4.29 mV | 3.50 uA | up |
| 70 C | 1.117 | 458.4 mV | 465.2 mV | 1.25 ms | 4.38 mV | 3.85 uA | up |

### 8.4 Monitor deciding in closed loop

At every locked corner the loop rests at the ceiling, because no crossing lies inside the range there (section 1), so those runs would read the same with the monitor stuck at up. In the junction case the loop deck adds the known current of the monitor bench's junction case to every sense drain, which moves the crossing to 300 mV at 70 C, and the crossing is read from the swept reference device on its rising branch. The current is taken from the bench's ground. Drawn from the well, its 16 uA at fast 70 C (49.5 nA a unit) pulled VNW 30 mV below VDD with EN low and 331 mV below at release, because neither the zero-bias switch nor the driver at its minimum current is sized for a load that large, and the specified well load is far smaller.

The table below gives the loop in that case (sign-off run of 2026-12-23, 10:28 UTC).

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Settled bias | 308.5 mV | 300.6 mV | 302.5 mV |
| Crossing | 300.1 mV | 300.2 mV | 300.1 mV |
| Ripple | 2.33 mV | 2.74 mV | 2.33 mV |
| Settling from EN | 0.89 ms | 1.05 ms | 0.70 ms |
| READY at the end | high | high | high |

The open-loop monitor bench puts the nulls of the same case 8.7, 0.6 and 2.6 mV from the crossing, so the closed loop adds little to the monitor's own error.

## 9 Supply sequencing

`sequencing` ramps VDD with VDDIO at 0 (EN low, then high) and then VDDIO with VDD at 0; it runs at every corner in sign-off, and `make sequencing` runs it alone. At typ (run of 2026-12-22) VNW fell 243 mV below VDD while VDDIO was off, because the zero-bias switch could not close and the driver conducted from VNW into VDDIO (design review D1). With both mended, VNW stays within 0.53 to 0.75 mV below VDD while VDDIO is off, and never rises above it (sign-off run of 2026-12-23, 05:38 UTC). With VDD at 0 and VDDIO up, VNW stays at 0.44 to 0.62 V, so the driver stays off.
