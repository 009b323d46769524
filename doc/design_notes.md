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

For a negligible channel share the null lies where I_ch (1 - k/s) = (k - 1) I_j, which asks for k near 2 s/(s + 1), 1.97 to 2.00 here. The bottom device's source junction, the gate current and the sense drains' own voltage (a unit loses about 10 % of its channel current per 0.1 V on its drain) all lower the null, so k = 2 put the slow 70 C null 57 mV below the natural crossing and the junction-case null 26 mV below. k = 11/6 (60 single units against 110 stacked ones) balanced the two cases while the junction case put all its extra current on the sense drains. k = 9/5 was also tried then, with nominal errors of 20, 20 and 14 mV, but one mismatch sample at slow_cold stopped the monitor bench's DC sweep ("timestep too small" at 462 mV).

Real junction current splits between drain and source diffusions, 81 to 83 % on the drain of a unit held 300 mV above its supply at 70 C (design review E3). Array A's source share flows to VDD and is never sensed, while array B senses both junctions of its bottom device, the source's through the middle node. With the extra current split in that ratio, k = 11/6 put the junction-case null 42, 25 and 51 mV below the crossing at typ, slow_cold and fast_hot. k is now 55/32, 64 single units against 110 stacked ones. The table below gives the nominal null less the crossing at 70 C for the ratios tried (`signoff sim ... monitor --at temp=70 --at junction=0,1 --samples 0`, 2026-12-23, with the sweep of 0.25 mV/us then in use).

| k (instances of A and B) | Junction case, typ | slow_cold | fast_hot | Natural case, slow_cold |
|---|---|---|---|---|
| 11/6 (15 x 4, 22 x 5) | -42.3 mV | -25.3 mV | -51.4 mV | -29.1 mV |
| 5/3 (15 x 4, 20 x 5) | +5.1 mV | +16.8 mV | -0.7 mV | null above 500 mV, +6.9 mV |
| 55/32 (16 x 4, 22 x 5) | -11.5 mV | +1.3 mV | -18.5 mV | -5.2 mV |

Over 20 samples the junction-case null spreads by 11 to 12 mV sigma at every corner, so 5/3 and 55/32 give about the same worst case. 55/32 keeps the 22 middle nodes and keeps both slow_cold nulls near their crossings.

The table below gives the stack factor I_A/I_B of the total currents and the channel factor s, from `make characterise`-style runs of `benches/characterise.sp` at each corner (`signoff sim ... characterise --at temp=0,27,70`, 2026-12-23).

| Corner | 0 C | 27 C | 70 C |
|---|---|---|---|
| typ | 1.97 to 10.5, s 402 to 1251 | 4.54 to 29.5, s 306 to 854 | 7.74 to 53.5, s 226 to 561 |
| slow_cold | 1.15 to 2.85, s 89 to 281 | 1.72 to 8.26, s 79 to 216 | 1.59 to 10.1, s 71 to 219 |
| fast_hot | 4.11 to 27.4, s 940 to 3060 | 9.87 to 64.2, s 665 to 1945 | 24.6 to 132, s 445 to 1141 |

Without the up-bias the arrays alone null falsely at slow_cold at 0 C (155 mV) and 27 C (470 mV), where gate current dominates both arrays. The up-bias of about 1.9 nA is far above the arrays' own difference there (-0.53 nA at 0 C and 0.5 V), so the monitor asks for more bias at every point of the range, and the loop goes to the ceiling, which is the correct rest at cold. A transient of the monitor chain alone at slow_cold (400 us, supplies ramped, a deck that was not kept) gave outputs of +16.0, +8.1 and +6.2 mV at 0, 0.25 and 0.5 V at 0 C, and +58.4, +19.9 and +8.8 mV at 27 C.

## 3 Sense array and mirrors

Array A is 64 reference units, drawn as sixteen instances of four. It carries 25.6 nA at slow 70 C at the top of the range (25.4 nA in the lowest of 20 samples), against the specification's 20 nA (design review D7), and 8.8 uA at fast 70 C at zero bias (nominal monitor runs at 70 C, 2026-12-24). Array B is 110 stacked units in 22 instances of five. Four or five units share an instance to keep the loop's device count at 147 instances, where every unit drawn alone would need 448. The kit draws its W and L offsets once an instance, which overstates the spread of the units that share one, but the 2 nm L offset moves a unit by only 2.4 %, under 3 mV of null over sixteen instances, and array B's channel share is under 1.4 %.

Sense drains sit on the NMOS mirror diodes at 0.05 to 0.2 V. Each mirror device is eight instances of two 2/2 um units. With eight single units the worst null error of 20 samples at slow_cold was 60 mV (null sigma 19 mV), and sixteen units brought it to 52 mV (sigma 14.7 mV). Every cascode gate is tied to VCM, so each cascode runs with VDS equal to its VGS at the transimpedance input, and every mirror device keeps at least 0.2 V up to the 11.1 uA that entered array A's diode at fast 70 C at zero bias in the junction case with sixty units. With 64 units and the split injection that current is 11.6 uA, and the headroom was not checked again, though the monitor asks for more bias at zero bias at fast_hot in every run. A first version biased the NMOS cascodes from a long diode fed by 25 nA. At fast_hot and 70 C that diode sat at only 0.12 V, the output devices were driven into triode and the copies fell to a third of the sense current. Tying the cascode gates to VCM fixed it. In a deck of the array with the inputs held at VCM (not kept), each copy's offset was within 1.8 % of I_A near the null (3.0 % on the INP copy in the slow natural case), 0.05 to 0.9 % of the differential signal, and the copy gain was 1.09 to 1.25, equal for A and B.

With a known extra current in every sense unit, which moves the crossing to 300 mV at 70 C (`monitor` with `junction = 1`), the monitor bench draws that current from VNW and splits it as above. The top devices of array B carry 2.5 % of a bottom device's junction current, and their diffusions get the unit's source share times the ratio of their source junction to the unit's (1/16 at every corner). Taken from a held stack instead, whose middle node needs 50 to 200 us to settle, that share read 12 to 14 % low after the 1 us pre-run. The split and fixed units of the bench are drawn without mismatch (mm_ok = 0), so every sample is judged against the process's own crossing. With mismatch on those two units, their independent offsets moved the junction-case crossing from 210 to 394 mV over 20 samples and the worst error reached 80.2 mV at fast_hot, while the arrays average their own spread. The figures of the sign-off run are in the README. The whole loop in the same case is in section 8.4.

The table below lists the failures met in this redesign.

| Symptom | Cause | Fix |
|---|---|---|
| Third series device or full-width stack put the slow 70 C null 190 to 200 mV below the crossing | the middle node's drain and source diffusion leaks through the bottom device | narrow, long top device |
| With k near 2 s/(s + 1) the slow 70 C null lay 57 mV and the junction-case null 26 mV below their crossings | gate current, the bottom source junction and the sense drains' voltage all lower the null | k = 11/6 |
| With the extra current split between drain and source, the junction-case null lay 25 to 51 mV below the crossing at k = 11/6 | array A's source junctions drain to VDD unsensed, while array B senses both junctions of its bottom device | k = 55/32 |
| 20-sample junction null up to 80.2 mV at fast_hot | the split unit and the unit that sets the extra current drew independent mismatch | both drawn without mismatch |
| One of the 60 junction-case monitor runs (typ, sample 4) stopped with "timestep too small" at 372 us | 1 us steps with the loosened trtol at the comparator's decision edge | 0.5 us steps on the junction sweep, over a span of 200 mV at 1 mV/us instead of 300 mV, so the run costs no more (section 8.1.1) |
| `null_error` 60 mV worst of 20 samples at slow_cold | copy mismatch with eight mirror units | sixteen units per mirror device, 52 mV |
| signoff read 2.0 mV of null error as a figure without its prefix | its missing-prefix check | `as_printed = ["null_error_mv"]` on the monitor bench |
| Monitor bench at slow 70 C on the extracted stage: inputs' common mode 0.16 V and the null at 0 mV | Newton failed, and ngspice's transient fallback settled in a wrong state | nodesets at mid-rail on VCM and the stage's four nodes |

## 4 Bias network

The IBIAS fold first ran 25 % high (157 nA where 125 nA was due). The IBIAS diode sits at only 0.18 V in this kit, and the copy device had 0.77 V across it, so drain-induced barrier lowering raised its current even at L = 4 um. The PMOS outputs had only 60 mV across them under a single-diode cascode bias. The fold is now a cascoded mirror whose cascode diode sets the copy's VDS, and the PMOS cascode gate comes from two stacked diodes. IB_CEIL was then within 1 % of half of IBIAS at typ and slow_cold, and the fold's units set the ceiling's spread with mismatch (section 8.2.1). The ceiling no longer takes its current from IBIAS (section 12). The output is now IB_REF, a single 12.5 nA unit that sets the ceiling reference's REF_OK threshold and its start-up pull, and DONE rises only once the timer has run out and REF_OK is high.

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
| Common-mode loop gain at 1 Hz, where its phase is -180 deg | 40.6 dB | 35.7 dB | 44.6 dB |

The common-mode loop gain starts at -180 deg at DC, while the differential one starts at 0 deg. This was first read as a possible sign slip in the bench's common-mode injection, and was checked as follows (2026-12-24, the bench deck of `signoff sim signoff/azowellbias.toml ota_loop` edited in a scratch folder, not committed):

- The injection is right. With CMGATE driven by a DC source and SENSE left to the stage, a sweep of CMGATE from 0.58 to 0.63 V at typ gives the outputs at VDD below about 0.605 V and at VSS above about 0.606 V, so the open loop inverts, as the circuit says it should. Between the two, a sweep in 0.1 mV steps from 0.605 V finds a third branch, through the working point, on which SENSE rises by 107 mV per mV of CMGATE. The opened loop is bistable, and the working point lies on its middle branch.
- The cause is an inner positive loop. With CMGATE held, the outputs' common mode reaches the inputs through the feedback resistors and moves the tail node, and the tail's output conductance turns that into first-stage current of the sign that moves the outputs further. With the tail device replaced by an ideal 200 nA source (schematic, typ), the loop gain at 1 Hz is +93 dB at 0 deg, the usual shape.
- The closed loop is stable. The middle branch of the opened loop means one right-half-plane pole, and the Nyquist curve of the computed loop gain (1 Hz to 100 MHz and its mirror) goes once anticlockwise round -1 at each of typ, slow_cold and fast_hot, so the closed loop has none. The stage's start-up settles its common mode within 7 mV of VCM at every corner (`startup`), which agrees.

So the margin at the unity crossing is read as usual, and the reading of `ota_margin_common_mode` stands. What the inner loop adds is a lower gain margin: the common-mode amplifier must keep its loop gain above 1 against the inner loop, and it does so by the gain at 1 Hz in the table, which `ota_loop` now prints as `cm_low_gain_margin_db` together with the phase at 1 Hz (`phase_cm_dc`; runs of 2026-12-24 at each corner, extracted OTA). A cascoded tail would remove the inner loop; it was not built, because every figure of the stage is met with the margin above.

Magic's extraction adds about 2.7 fF of rhigh body capacitance at each segment node, and the kit's rhigh model adds its own as well. Leaving Magic's part out moved the common-mode margin by only 0.6 deg, so the double count is left in.

## 7 Charge pump and well driver

The plan held the bias on a capacitor from the driver gate to VNW. With it, a 100 mV VDDIO rise or VDD fall within the supply ranges moves VNW - VDD by about 100 mV. The bias is now held on 10 pF to VDD, and a local PI loop regulates VNW to it through a 1:60 hv PMOS mirror from VDDIO, with a 500 nA sink into VDD. The driver always carries 200 nA. A second pair gives the regulator pull-down authority for fast VDD falls (design review D4, E1), and the regulators sense the well through the port FB, which the top level ties to VNW, so that `driver_loop` can break the loop there (D8).

The pull-down pair acts above about 2.4 mV of error, set by one 10 nA unit of offset against a 300 nA tail, and sinks 300 times the error current above it from VNW into VDD. A clamp holds its rectifier node near the diode's threshold, so the sink idles at about 30 nA and needs no time to turn on. The pair's offset against the integrator's has about 7 mV sigma, more than the threshold, so a copy of the rectified current winds the integrator down, which bounds the standing sink current to a few hundred nA in mismatch. The pull-down now also sets the floor, 4.3 to 4.6 mV above VDD, and adds about 0.2 uA from VDDIO.

The zero-bias switch is 20/0.5 um, so it holds the junction case's 8.4 uA at fast 70 C within 6.3 mV of VDD with EN low (design review E2). Between EN and release the integrator winds up against a 20 nA pull, with 50 nA of extra tail, and regulates about 8 mV above VHOLD while the switch still holds the well, so at release the driver already carries the well's load with some excess. A 74 fF capacitor from the release gate lifts VHOLD 20 to 25 mV above VDD at release, so the regulator's offset can never settle VNW below VDD before the pump moves VHOLD. Between EN and release the driver therefore pushes about 10 uA of excess through the switch into VDD, and after release the well overshoots to 40 to 56 mV above VDD before the regulator takes it back. Both last a few hundred microseconds at start-up only.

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
| From VDD + 480 mV, the height the loop holds (design review E1), the same fall reached 519 to 521 mV | a 15 mV threshold, and the rectifier node still started each event from VSS and took 1.5 us to climb back | one 10 nA offset unit against a 300 nA tail, and a translinear clamp that holds the rectifier near its threshold |
| Still 497 mV with the clamp | the gates of 300 sink units of 1/1 um slowed the last node | 150 units of 1/0.5 um with a five-unit replica, gain 2 : 10 : 30; 492.6 to 493.3 mV |
| With the low threshold, 1 to 3 uA of sink and still rising at 0.7 ms in mismatch | the pull-down pair and the integrator differ by about 7 mV sigma, so they fought | a copy of the rectified current winds the integrator down; at most 220 nA over 20 samples |
| A junction load drawn from VNW gave -30 mV with EN low and -303 mV at release (design review E2) | the switch was sized for 200 nA, and the integrator sat in its clamp until release | 20 um switch, integrator wind-up between EN and release; -6.3 and +8.6 mV |
| With the wind-up alone, VNW settled 1 to 2 mV below VDD after release | the regulator's offset, with VHOLD preset at VDD | 74 fF kick from the release gate onto VHOLD |
| VHOLD 14 mV below VDD at ss 70 C before release | the preset switch sat in the driver well with 2 V of body bias | its body tied to VNW |
| Larger pairs in the integrator and the pull-down made the fast fall's excursion 21 mV and moved the hold point by 2.6 mV | slower nodes in both | only the pull-down pair and its mirrors enlarged |
| Holding the integrator still while the sink acted bounded the fight but could lock in uA of excess after release | the integrator kept its wound-up state | dropped for the wind-down copy |

The figures of the driver rows are in the README. The driver bench starts its 120 mV fall in 10 us from VHOLD = VDD + 480 mV, above the highest bias that the loop holds at the locked corners (471 mV), and `make vdd-fall` runs the same fall in the whole loop (section 8.6). Over 20 fixed-seed samples at typ (runs outside CI, 2026-12-23) the fall peaked at 496.6 mV at most, where the driver before these changes reached about 531 mV, and the standing sink current at the hold was at most 160 nA.

`driver_release` runs the driver alone at 70 C with the junction case's load drawn from VNW (170 units, drain share to VSS and source share to VDD), EN at 100 us and release 150 us later, and no pump current after release. Over 20 samples at fast_hot the lowest bias after release was 2.9 to 13.5 mV.

The pump bench's DC sweeps at slow_cold reached their first operating point only through ngspice's transient fallback, because Newton from zero found no state of UP's level shifter, a latch, with UP low. Each sweep now starts from that state by a nodeset. The off-leakage figure there moved from 1.2 pA, read from the fallback's unsettled state, to 0.0013 pA, and the four currents did not move.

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

The loop bench now runs for 2.1 ms. EN rises at 0.1 ms, the swept reference ramps up from 0.2 to 1.15 ms and back down to 2.1 ms, and the hold window is the last 0.4 ms, which begins after the loop has settled at every corner. The `reference` bench compares the averaged sweep with a DC sweep of the same device at each corner: 0.0045 % at typ, 0.018 % at slow_cold and 0.0037 % at fast_hot (sign-off run of 2026-12-23, started at 23:12 UTC).

### 8.1 Run time of the loop

The loop runs to the end at every corner. In the sign-off run of 2026-12-23, started at 05:38 UTC, each 5 ms loop run took 11.8 minutes at typ, 10.2 at slow_cold and 14.9 at fast_hot of wall time, with eight runs sharing the eight cores, against the budget of 6 minutes of CPU on one core. The budget is not met, and three kinds of attempt are recorded below: faster solver settings, a circuit with fewer switching nodes at each edge, and those settings again on that circuit. The runs have since been shortened to 2.1 ms (below).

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

In the sign-off run of 2026-12-23, started at 10:28 UTC, the 5 ms loop runs took 11.0, 8.8 and 14.8 minutes at typ, slow_cold and fast_hot, and the 3 ms runs of the junction case 10.4, 7.2 and 14.3 minutes. At the monitor's null the loop limit-cycles at about 45 edges a millisecond at fast_hot (traced run of 2026-12-23), and each edge takes about 350 time points, so the junction case costs more for each millisecond than the hold at the ceiling.

**Shorter runs.** Most of the 5 ms run waited for the swept reference. Its ramp is now 0.95 ms each way, where the averaged sweep still agrees with a DC sweep within 0.02 % (section 8), and the loop stops at 2.1 ms; the junction case, which needs no sweep and settles within 1.0 ms of EN, stops at 1.6 ms. In the sign-off run of 2026-12-23, started at 23:12 UTC (`make check`, eight runs sharing the eight cores, wall time from each deck written to its log closed), the loop runs took 9.9, 7.0 and 12.9 minutes at typ, slow_cold and fast_hot, the runs with IBIAS at either end of its tolerance 9.8 and 10.3 minutes, and the junction case 12.6, 8.4 and 17.8 minutes. Each run is one ngspice thread, so its wall time is close to its CPU time, and the plan's 6 minutes are still not met. In the clean-clone `.ci/run` of 2026-12-24, started at 02:33 UTC, on a faster machine, the same runs took 4.1, 3.0 and 5.9 minutes, 4.4 for each IBIAS end, and 5.5, 3.5 and 8.1 in the junction case, so only the junction case at fast_hot still misses the budget. In the clean-clone run started at 03:18 UTC, on the same machine with the logic's flow running beside them, they took 6.0, 3.8 and 7.6 minutes, 5.7 and 5.9, and 7.2, 4.6 and 10.2, so the run time of a loop run varies by about 30 % from one run to the next on one machine.

### 8.1.1 CPU time of the sign-off

The whole `make check` of that run took 34 minutes of wall time and 200 minutes of user CPU (`/usr/bin/time`), against the 160 CPU minutes that CI may take on a two-core machine. By bench, from the same wall times: the eight loop runs 89 minutes, the 120 monitor runs 75, start-up 12, sequencing 11, the comparator's 23 runs 7 and the rest 6. The 60 runs of the junction-case null, 20 fixed-seed samples at each corner (design review E3), are about 35 of those minutes.

The monitor bench then changed twice, each time run over all 120 runs with `signoff sim -j 8 ... monitor`, started at 23:53 UTC on 2026-12-23 and at 00:04 UTC on 2026-12-24. The first line's CPU time is the sum of its runs' wall times in the sign-off run, the others are user time under `/usr/bin/time`.

| Monitor sweep | Runs failed | User CPU | Worst null error, natural / junction case |
|---|---|---|---|
| natural 0 to 0.5 V at 0.5 mV/us, 1 us steps; junction 0.15 to 0.45 V at 1 mV/us, 1 us steps (sign-off run of 23:12 UTC) | 1 of 60 junction-case runs (typ, sample 4) | about 75 min | 25.9 mV / not read |
| steps of 2 us on the natural sweep and 0.5 us on the junction sweep (23:53 UTC) | 2 of 60 natural runs (slow_cold) | 73 min | not read / 38.0 mV |
| natural 0 to 0.55 V at 1 mV/us, 1 us steps; junction 0.2 to 0.4 V at 1 mV/us, 0.5 us steps (00:04 UTC, kept) | none | 64 min | 26.2 mV / 37.9 mV |

Each failure was "timestep too small" at a decision edge. A reltol of 1e-3 in the monitor deck ran the failed junction sample through, but stopped a natural sample at slow 70 C the same way (single runs, not kept). Over the 20 slow 70 C samples the kept sweep reads the null from 1.6 mV lower to 2.3 mV higher than the sweep at 0.5 mV/us, and the crossing from 0.3 mV lower to 0.6 mV higher.

What remains is the figures' own cost: eight loop runs of several minutes each, 120 monitor runs of about a quarter to half a minute, each spending about 40 % of its time points in the 0.2 ms start of the supplies and the stage, and two whole-circuit benches at three corners. The clean-clone `.ci/run` of 2026-12-24, started at 01:10 UTC, took 30.3 minutes of wall time on 8 cores and 179.6 minutes of user CPU, over the budget. By bench, from its runs' wall times: the eight loop runs 81 minutes (8.4, 6.1 and 12.5 at typ, slow_cold and fast_hot, 9.0 for each IBIAS end, and 12.5, 7.7 and 15.7 in the junction case), the monitor 64, start-up 12, sequencing 11, the comparator 7 and the rest 5.

The next clean-clone `.ci/run`, started at 02:33 UTC on a different machine, took 14.8 minutes of wall time and 82.7 minutes of user CPU, within the budget. Its benches differ from the earlier run's only in the block benches' IBIAS copies, which moved into one shared subcircuit (`driver`, `driver_loop`, `driver_release` and `pump`), which moved four of their figures at typ in the fifth or sixth significant digit (their other corners were not compared with the earlier run). By bench, from its runs' wall times: the loop 38.7 minutes, the monitor 27.4, start-up 5.4, sequencing 4.9, the comparator 3.1 and the rest 1.4. Every bench, and each of the eight loop runs, took less than half its time in the earlier run, so the budget is met on this machine and was not on the earlier one. The clean-clone run started at 03:18 UTC, which added the logic's bench and flow (section 10), took 19.1 minutes of wall time and 106.9 minutes of user CPU. Its loop runs took 50.9 minutes, the monitor 32.8, start-up 8.1, sequencing 5.4, the comparator 4.7 and the rest 2.8, and the logic's flow about 1 minute.

The clean-clone `.ci/run` of commit 557eaaf (2026-12-25, started at 13:31 UTC, with an empty HOME and nothing else running on 8 cores), on the circuit with the ceiling reference (section 12), took 32.8 minutes of wall time and 207.1 minutes of user CPU, over the budget. By bench, from its runs' wall times: the model bench 60.7 minutes, the loop 60.1, the monitor 33.6, the ceiling 11.6, start-up 10.4, `vddio_late` 9.0 and the rest 13.8. The loop runs took 7.3, 5.9 and 9.8 minutes at typ, slow_cold and fast_hot, 6.3 and 6.2 at the IBIAS ends and 8.1, 5.2 and 11.4 in the junction case, and the model bench's loops 4.7 to 8.8 minutes. The budget stays open in `signoff/pending`.

### 8.2 Mismatch at slow_cold

`make mismatch-slow-cold` ran 20 fixed-seed mismatch samples of the loop at slow_cold with the nominal IBIAS, plus the nominal run, on the circuit of sections 2 to 7 with 2.1 ms runs (2026-12-24, started at 00:41 UTC, 22.5 minutes of wall time and 154 minutes of user CPU on 8 cores). No run failed. Over the 20 samples the leakage ratio is 1.006 to 1.049 (at most 1.5), the highest bias 430.7 to 491.9 mV (at most 500), settling 1.35 to 1.56 ms from EN (at most 5), and the monitor asks up at DONE in every sample, with IUP of 1.77 to 2.04 nA. Every sample settles at least 0.04 ms before the hold window begins. The run of 2026-12-23 at 11:44 UTC, on the circuit before the mended driver and k = 55/32, with 5 ms runs and the settled leakage read with `abs`, had given 1.129 to 1.184, 433.5 to 487.2 mV and 1.39 to 1.62 ms.

The highest bias spreads by 16.4 mV sigma over the 20 samples, from mismatch in the ceiling's path (its comparator, the IBIAS mirrors and the ceiling resistors; the spread was not split further). The model's Monte Carlo (datasheet, section 1.1, `make monte-carlo` started at 08:25 UTC on 2026-12-24) splits the spread: the level shift's zero spreads by 13.2, 13.2 and 13.1 mV sigma over 20 samples at typ, slow_cold and fast_hot at 70 C, and the ceiling comparator's offset by 0.6 to 0.8 mV, so the copies of IBIAS, the shift's sinks and its resistors carry it. The top sample holds within 9 mV of the 500 mV limit at slow_cold, where a 120 mV VDD fall would leave the supply range. The loop's highest bias with mismatch has not been run at typ or fast_hot on the built circuit, and the fall from the top sample stays open in `signoff/pending`; section 8.2.1 gives the attempts since.

The table below gives each run.

| Sample | Leakage ratio | Highest bias | Settling | Decision at DONE | IUP at DONE |
|---|---|---|---|---|---|
| nominal | 1.030 | 457.2 mV | 1.45 ms | up | 1.90 nA |
| 1 | 1.038 | 442.2 mV | 1.35 ms | up | 1.84 nA |
| 2 | 1.027 | 457.8 mV | 1.48 ms | up | 1.88 nA |
| 3 | 1.035 | 449.5 mV | 1.43 ms | up | 1.85 nA |
| 4 | 1.032 | 454.6 mV | 1.51 ms | up | 1.91 nA |
| 5 | 1.020 | 470.1 mV | 1.47 ms | up | 1.95 nA |
| 6 | 1.019 | 471.8 mV | 1.36 ms | up | 1.94 nA |
| 7 | 1.049 | 430.7 mV | 1.39 ms | up | 1.79 nA |
| 8 | 1.017 | 471.7 mV | 1.55 ms | up | 1.93 nA |
| 9 | 1.006 | 491.9 mV | 1.37 ms | up | 2.04 nA |
| 10 | 1.047 | 434.5 mV | 1.35 ms | up | 1.77 nA |
| 11 | 1.021 | 467.6 mV | 1.50 ms | up | 1.96 nA |
| 12 | 1.022 | 465.3 mV | 1.39 ms | up | 1.95 nA |
| 13 | 1.016 | 478.6 mV | 1.56 ms | up | 1.97 nA |
| 14 | 1.034 | 452.1 mV | 1.51 ms | up | 1.92 nA |
| 15 | 1.024 | 463.2 mV | 1.47 ms | up | 1.87 nA |
| 16 | 1.043 | 439.0 mV | 1.45 ms | up | 1.80 nA |
| 17 | 1.023 | 461.2 mV | 1.49 ms | up | 1.92 nA |
| 18 | 1.031 | 450.4 mV | 1.38 ms | up | 1.87 nA |
| 19 | 1.008 | 486.3 mV | 1.35 ms | up | 2.01 nA |
| 20 | 1.025 | 462.1 mV | 1.43 ms | up | 1.94 nA |

### 8.2.1 Ceiling spread and the IBIAS fold

This section records the ceiling as it was before section 12: its bench and make target were removed with it. The spread of the ceiling was then split with `benches/ceiling_spread.sp` (`make ceiling-spread`), which ramps the well slowly past the ceiling and prints the bias where the level shift's two outputs meet, and IB_CEIL over IBIAS. With `copy=1` the shift takes an exact half of the current of a second copy of the bench's rppd reference, so what remains is the shift's own spread and that of the second reference's resistors. The first runs were made with the same deck in a scratch copy of the project, with the bias network edited as in each row; each row is 20 fixed-seed samples at typ unless it says otherwise (2026-12-24, between 12:00 and 12:35 UTC).

| Bias network | Ceiling sigma | IB_CEIL / IBIAS sigma |
|---|---|---|
| as built: fold NMOS four 2/4 um units against two, PMOS diode and IB_CEIL one m = 10 instance of 2/4 um each | 16.0 mV (slow_cold 17.3, fast_hot 14.2) | 3.2 % |
| exact half of a second reference copy (`copy=1`): the level shift's own sinks and resistors, and the second reference's resistors | 3.8 mV | none |
| fold NMOS units 2/16 um, four against two | 9.3 mV | 1.6 % |
| fold NMOS units 2/16 um, sixteen against eight | 8.0 mV | 1.2 % |
| the same, and every PMOS unit 2/16 um, still m = 10 instances | 5.8 mV (slow_cold 6.1, fast_hot 5.6) | 0.9 % |
| as built, but the four mirror ends drawn as repeated units | 20.2 mV | 4.0 % |
| A: fold NMOS 2/16 um, sixteen against eight repeated units, every PMOS unit 2/16 um, the diode and IB_CEIL as ten repeated units each | 3.4 mV (slow_cold 3.5, fast_hot 3.6) | 0.74 % (slow_cold 0.81, fast_hot 0.75) |
| B: as A, but every PMOS unit 2/4 um as built | 4.4 mV (slow_cold 4.7) | 1.1 % |

So the fold's NMOS pair, 32 um2 against 16 um2 of lv NMOS at 62.5 nA a unit, carries most of the spread: the ceiling is IB_CEIL times 20 rppd units, so 1 % of IB_CEIL is 4.6 mV of ceiling. Repeated units at the old sizes did not help; four times the length and four times the count in the fold did. The kit draws the width and length offsets once for an instance whatever its m, so the m = 10 instances overstate the spread, and repeated units are what a layout would hold. Rows A and B were run with `make ceiling-spread`: A at 13:31 UTC on the project's working tree, not committed (copy=1: 4.34, 4.43 and 4.18 mV), and B, committed as 83e396b, from 14:45 UTC until the run was stopped at 15:05 UTC, with all 20 samples at typ and slow_cold and 5 at fast_hot (4.15 mV over those 5; copy=1: 4.34 and 4.43 mV). With A or B the spread with the network's copy is no larger than with an exact one, so the bias network no longer sets it there.

A raised the start-up bench's time at slow_cold from 212.8 to 224.2 us and moved the nominal ceiling by less than 2 mV. The whole loop with A, 20 fixed-seed samples at slow_cold (`make mismatch-slow-cold`) and 20 at fast_hot and 70 C (`make mismatch-fast-hot`, a new target), both started at 12:36 UTC with `JOBS=4` each on the same working tree, gave the figures below. `make mismatch-fast-hot` first stopped after its simulations, because the quiescent rows, which hold at typ only, miss at fast_hot; its exit status is now printed and not used, and its figures were printed by the target's own command. No run failed.

| Figure, circuit A | slow_cold, 0 C | fast_hot, 70 C |
|---|---|---|
| Highest bias, nominal | 457.4 mV | 472.2 mV |
| Highest bias over 20 samples | 448.9 to 469.0 mV, 4.9 mV sigma | 464.0 to 483.8 mV, 4.7 mV sigma |
| Leakage ratio | 1.017 to 1.034 | 1.069 to 1.135 |
| Settling from EN | 1.40 to 1.53 ms | 0.95 to 1.02 ms |
| Decision at DONE | up in every sample | up in every sample |

The highest bias at slow_cold had spread by 16.4 mV sigma with the built network (section 8.2). With A, the driver bench's 120 mV fall in 10 us from 484 mV, the top of the 40 samples, peaked at 496.6 to 497.3 mV at the locked corners, and from 487 mV, just above the three-sigma top at fast_hot (472.2 + 3 x 4.7 = 486.4 mV), at 499.6, 499.8 and 500.3 mV at slow_cold, typ and fast_hot (`signoff sim signoff/azowellbias.toml driver --at fast_start=0.484` and `0.487`, 2026-12-24; the driver bench takes its currents from the reference directly, not from the bias network). A stronger pull-down does not lower that peak: with 225 and 300 units in the pull-down sink in place of 150 (edited copies, not kept), the fall from 487 mV peaked at 500.4 and 500.6 mV at fast_hot.

Neither A nor B was kept. With A, the model bench's monitor deck stopped with "timestep too small" at the IBIAS pin in `make monte-carlo`: first in the slow_cold run at 70 C, 56 us into the bias network's start. With 100 fF on the bench reference's output it ran through there, but the typ junction run at 70 C and one of its samples then stopped at 543 us, at the monitor comparator's decision; that run stopped at the same time with 0, 100 fF, 1 pF or 10 pF on the pin, with `method=gear`, `reltol=1e-4` or `trtol=7`, and with a cascoded start-up-done output, and ran through with the built network and with the NMOS change alone. With B, which passed that deck, the slow_cold run at 0 C, which the sign-off's `model` bench also runs, stopped the same way at 832 us. Its cause was not found in the time given to it, so the bias network, the bench reference and the driver bench's start of 480 mV are as signed off (commit e3c8f47), and the ceiling's spread stays open in `signoff/pending`. The bench and the two make targets stay for the next attempt, which should first find why the IBIAS pin stops the monitor deck with the longer fold units.

### 8.3 Corner crossings

`make crossings` runs each block's short bench at three corners that the locked ones do not hold, the monitor's junction case there at 70 C, the loop at typ at 0 and 70 C, and the loop at slow_cold beside ss_passives_bcs (section 8.5). Its corners are in `signoff/crossings/azowellbias-crossings.toml`, which CI does not sign off: ff at 1.08 V and 70 C with VDDIO at 3.0 V (ff_low_supply), ss at 1.08 V and 0 C with the fast passives (ss_passives_bcs), and ff at 1.32 V and 70 C with the slow passives (ff_passives_wcs). slow_cold is already ss at 1.08 V and 0 C. Mismatch samples are left out. Run of 2026-12-24 on the circuit of sections 2 to 7, started at 00:13 UTC with `JOBS=6`, beside the first run of `make vdd-fall`; it took 19.5 minutes of wall time. The run of 2026-12-23 at 06:56 UTC, on the circuit before the sense arrays of section 3, the overload clamp and the drawn OTA, missed start-up at both ff crossings and the junction-case null at all three; every row below is met.

| Row | ff_low_supply | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|
| comparator hysteresis, delay | 0.55 mV, 3.47 us | 0.58 mV, 4.05 us | 0.56 mV, 4.13 us |
| pump matching | 0.09 % | 0.04 % | 0.30 % |
| driver floor, 100 mV VDD step, VDDIO step | 4.78, 7.00, 0.11 mV | 4.51, 6.17, 0.04 mV | 4.34, 7.05, 0.27 mV |
| highest bias, 120 mV VDD step in 10 us from VDD + 480 mV (at most 500) | 493.8 mV | 492.0 mV | 494.0 mV |
| driver loop phase margin | 64.2 deg | 66.5 deg | 64.2 deg |
| driver with the junction load at 70 C: lowest bias with EN low, from release | -6.97, 9.13 mV | -0.25, 9.73 mV | -6.26, 8.17 mV |
| OTA margins, differential and common mode | 60.6, 59.9 deg | 65.8, 53.8 deg | 71.7, 57.0 deg |
| monitor, natural case at the corner's temperature | no crossing | no crossing | no crossing |
| monitor null, junction case at 70 C, against the crossing (at most 80) | 21.6 mV (278.5 against 300.2) | 5.0 mV (305.0 against 300.0) | 18.5 mV (281.9 against 300.4) |
| latched start-up (at most 500) | 131.1 us | 143.6 us | 231.8 us |
| DONE margin, output common mode at DONE | 53.2 us, 5.8 mV | 62.5 us, 7.2 mV | 141.6 us, 7.6 mV |
| swept reference against DC | 0.004 % | 0.018 % | 0.004 % |

| Loop at typ | leakage ratio | settled bias | highest bias | settling | ripple | quiescent | decision at DONE |
|---|---|---|---|---|---|---|---|
| 0 C | 1.088 | 455.4 mV | 462.1 mV | 1.19 ms | 4.30 mV | 3.77 uA | up |
| 70 C | 1.125 | 458.5 mV | 465.1 mV | 1.21 ms | 4.43 mV | 4.99 uA | up |

### 8.4 Monitor deciding in closed loop

At every locked corner the loop rests at the ceiling, because no crossing lies inside the range there (section 1), so those runs would read the same with the monitor stuck at up. In the junction case the loop deck adds the known current of the monitor bench's junction case, which moves the crossing to 300 mV at 70 C, and the crossing is read from the swept reference device on its rising branch. The current comes out of VNW, as junction current does, and splits between drain and source in the kit's own ratio (section 3). Taken from the bench's ground instead, as at first, it left the well unloaded; drawn from VNW it is 8.4 uA at fast 70 C, which the zero-bias switch and the driver now carry (section 7, design review E2). The run stops at 1.6 ms with the hold window in its last 0.4 ms.

The table below gives the loop in that case (sign-off run of 2026-12-23, started at 23:12 UTC).

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Settled bias | 288.5 mV | 300.9 mV | 281.3 mV |
| Crossing | 300.3 mV | 300.4 mV | 300.0 mV |
| Ripple | 2.27 mV | 6.78 mV | 3.01 mV |
| Settling from EN | 0.79 ms | 1.00 ms | 0.62 ms |
| READY at the end | high | high | high |
| Lowest VNW - VDD with EN low | -1.06 mV | -0.11 mV | -6.46 mV |
| Lowest VNW - VDD from release | 8.93 mV | 9.17 mV | 8.75 mV |

The open-loop monitor bench puts the nominal nulls of the same case 11.5 mV below, 1.3 mV above and 18.5 mV below the crossing at typ, slow_cold and fast_hot (section 2), so the closed loop adds little to the monitor's own error. Over 20 fixed-seed samples the open-loop null lies 262 to 317 mV against crossings of 300.3 to 300.5 mV, and the worst errors are 29.2, 25.9 and 37.9 mV (`signoff sim -j 8 ... monitor`, 2026-12-24, 00:04 UTC).

### 8.5 Settled leakage at slow_cold and ss_passives_bcs

slow_cold and ss_passives_bcs hold the same ss devices at 1.08 V and 0 C, and differ only in the passives and VDDIO, so the reference device at the bias that each loop holds must read the same leakage (design review E6). The loop deck had averaged `abs` of the device's drain and well currents over the hold window, which counts the ripple's displacement current through the device's junctions as leakage, and the drain junction twice; the two corners read 1.155 and 1.248. It now sums the signed drain and well currents less the drain junction, and averages them between the first and last upward crossings of the settled bias in the hold window, so whole ripple periods only. The swept device's two branches are summed the same way.

In the crossings run (2026-12-24, 00:13 UTC) the two loops hold 450.84 and 450.60 mV with ripple of 5.98 and 4.80 mV, and read 17.542 and 17.540 pA of settled leakage against minima of 17.033 and 17.030 pA: leakage ratios of 1.02987 and 1.02993, which agree within 0.006 %. The earlier reading, 12.8 % high at slow_cold from the displacement current, is gone.

### 8.6 Fast VDD fall in the whole loop

`make vdd-fall` runs the whole loop with VDD falling by 120 mV in 10 us at 1.8 ms, inside the hold window, at typ (27 C) and fast_hot (70 C), and prints the bias at the fall and the highest bias after it (design review E1). The typ run was made by `make vdd-fall` at 00:13 UTC on 2026-12-24 (7.6 minutes of wall time). The target then stopped, because `signoff sim` judges the loop's rows on these runs too, and the fall in the hold window misses the ripple row (22.3 mV) and the leakage row (1.52) by design of the run; its exit status is no longer used, and a missing figure still fails the target. The fast_hot run was made with the target's own command at 00:23 UTC (8.8 minutes).

| Corner | Settled bias | Bias at the fall | Highest bias after it (at most 500) |
|---|---|---|---|
| typ | 455.2 mV | 455.4 mV | 468.2 mV |
| fast_hot | 463.6 mV | 463.2 mV | 476.6 mV |

Before the pull-down of section 7 the same fall peaked at 502.8 mV at typ and 509.9 mV at fast_hot. The highest bias after the fall is 13 mV above the bias at the fall at both corners, and it includes the ceiling's own limit cycle, whose peaks reach 463 and 471 mV without a fall (section 8). The driver bench's row, started from VDD + 480 mV, is met at 492.6 to 493.3 mV at the locked corners and 492.0 to 494.0 mV at the crossings.

### 8.1.2 CPU time with the model

The model bench adds six runs to the sign-off and three to the fault run of `ceiling_inputs_swapped`, a fault since replaced by `reference_r2_unit_missing` on a short row (section 12). In the clean-clone `.ci/run` of 2026-12-24, started at 07:57 UTC, with other simulations sharing the machine for its first 28 minutes, the plain-case runs took 7.3, 5.3 and 9.9 minutes at typ, slow_cold and fast_hot and the junction-case runs 4.7, 3.4 and 5.0 minutes, of which the block decks are 2 to 3 minutes each. The fault's three runs take about 4.8 minutes each, because the faulted loop rests flat at its floor. The whole run took 36.8 minutes of wall time and 150.2 minutes of user CPU, within the 160 that CI may use. The run before it (07:10 UTC), with the plain-IBIAS sweeps run separately at every corner and a Monte Carlo of four jobs beside it all through, took 163.7 minutes; the sweeps now run in one deck and only in the plain case, and the comparators' slowest triangle moved from 0.02 to 0.05 mV/us. The next clean-clone run, started at 09:03 UTC on the same code with a Monte Carlo and `signoff run --release` beside it all through, took 35.0 minutes of wall time and 160.4 minutes of user CPU, just over the budget. The clean-clone run of the next commit, started at 09:38 UTC with nothing else running, took 31.5 minutes of wall time and 150.7 minutes of user CPU, within the budget on this machine.

The clean-clone `.ci/run` of commit e3c8f47 (2026-12-24, started at 15:05 UTC, on an otherwise idle machine), whose circuit is that of the run of 07:57 UTC and whose `ota_loop` bench prints two more figures (section 6.1), was green: SIGNOFF PASS for both configurations (48 of 48 spec items, 3 of 3 and 1 of 1 faults) and 185 pytest tests passed, in 31.3 minutes of wall time and 152.0 minutes of user CPU. Its `model_agreement` and `model_junction` figures equal those of the 07:57 run to the digits printed.

## 9 Supply sequencing

`sequencing` ramps VDD with VDDIO at 0 (EN low, then high) and then VDDIO with VDD at 0, in 0.5 ms; it runs at every corner in sign-off, and `make sequencing` runs it alone. At typ (run of 2026-12-22) VNW fell 243 mV below VDD while VDDIO was off, because the zero-bias switch could not close and the driver conducted from VNW into VDDIO (design review D1). With both mended, VNW stays within 0.12 to 0.16 mV below VDD while VDDIO is off, and never rises above it (sign-off run of 2026-12-23, started at 23:12 UTC). With VDD at 0 and VDDIO up, VNW is at most 0.28 to 0.36 V, falling from VDD as the supply goes, so the driver stays off.

## 10 Control logic

`bias_control` is synthesised by `flow/synth.tcl` into 14 sg13g2 cells (two flip-flops and a tie cell among them), and the loop benches simulate that netlist at transistor level. The reversal flags have no clock of their own. `fell` is set by the falling edge of the direction and `rose` by its rising edge, both are cleared while EN or DONE is low, and each flag holds its own clock still once it is set.

### 10.1 Logic bench and reset test

`tb/logic_sim.py` runs two Icarus testbenches on the RTL and on the gate netlist that the loop simulates, with the kit's cell models, and sums their counts (`logic_sim`, `make logic-sim`). Icarus stops at the `ifnone` edge paths of the kit's cell models, so the script writes a run-time copy in which each becomes an always-true condition. Every path delay in those models is zero, so the function is unchanged.

The logic bench `tb/bias_control_tb.sv` closes a behavioural loop round `bias_control`. VNW moves at 0.4 mV/us in the fast gear and 0.1 mV/us in the slow one, the driver stops it at an 8 mV floor, and two comparators with 0.6 mV of hysteresis and a 4 us delay decide the monitor's direction against a null and the ceiling at 465 mV. EN and DONE are unknown at power-up. The monitor output toggles every 3.5 us for the first 100 us after EN, while DONE is low, as the transimpedance stage does while it settles. Every 100 ns the bench compares the four outputs with a reference of the logic (the pump follows the direction while EN and DONE are high and is idle otherwise, the slow gear follows both reversals since DONE, and READY follows the slow gear or the floor while the direction is down), and checks that they are known and that the pump never steers both ways. The scenarios are listed below.

| Scenario | What it checks |
|---|---|
| power-up with EN low | outputs known, idle, fast gear |
| null at 300 mV | toggles before DONE ignored, climb in the fast gear with READY low at the floor, two reversals, slow gear and READY, limit cycle within 3 mV of the null |
| EN dropped while settled, raised again | cleared at once, a second climb in the fast gear, READY again |
| EN dropped during the climb | cleared at once |
| null at 495 mV | the ceiling overrides the monitor, slow gear and READY at the ceiling |
| null at -40 mV, then at 60 mV | down with READY at the floor in the fast gear, then a rise and a fall in that order, slow gear and READY at the new null |

The reset test `tb/bias_control_reset_tb.sv` starts with every input unknown, and samples the outputs ten times over 1 us after EN low at power-up, DONE low with EN unknown, EN high before DONE, and EN or DONE dropped after two reversals, with the comparator outputs unknown whenever EN is low. It counts every unknown output bit.

The planted fault `logic_flags_cleared_by_en` clears the flags with EN alone, so the toggles before DONE set both of them. In the clean-clone CI run started at 03:18 UTC, `signoff run` showed it caught by `logic_bench` with 112856 failed checks.

### 10.2 Place, route and timing

`flow/logic_flow.py` runs the stock OpenROAD flow (`$FLOW_HOME`, platform ihp-sg13g2) on `rtl/bias_control.sv` with `flow/config.mk` and `flow/bias_control.sdc`, in one thread, and times the routed design with `flow/logic_sta.tcl` at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, one corner loaded at a time, with the wiring parasitics of the final layout, propagated clocks and a derate of 1.05 late and 0.95 early (`logic_flow`, `make logic-flow`). The flow synthesises the RTL itself, so the routed netlist is not the one that the loop simulates, although both come from the same RTL.

Each comparator output is a clock of 1 us period (`monitor` and `ceiling`), because either can reverse the direction. A comparator decides in no less than 3.5 us (`comparator_delay` at fast_hot), so the direction cannot complete a cycle in less than about 7 us. EN, DONE and the floor flag have an input delay of 200 ns against the monitor clock, which times the recovery and removal of the flags' clear, and the outputs have an output delay of 200 ns and a 5 fF load. Each flag's output gates its own clock, which is a timing loop through the flip-flop. The SDC cuts the loop at the flag's input of the gate, so that no clock arc is lost, and the timing script stops if the tool breaks a loop by itself, if a flip-flop has no clock, or if either clear lacks its recovery or removal check. The pulse that a flag ends is about 0.15 ns long at the fast corner and 0.36 to 0.40 ns at the slow one, against a minimum pulse width of 0.06 to 0.08 ns and 0.14 to 0.22 ns in the Liberty files. That margin was estimated by hand from the routed netlist's delays and is not a scripted check.

The table below gives the timing of the routed design in the run of `signoff sim ... logic_flow` on 2026-12-24, whose figures the clean-clone CI run started at 03:18 UTC repeated.

| Corner | Worst setup slack | Worst hold slack | Worst recovery slack |
|---|---|---|---|
| slow | 298.56 ns (`rose` to READY) | 199.93 ns (DONE to the clear of `rose`, removal) | 299.96 ns |
| fast | 299.40 ns | 199.97 ns | 299.99 ns |

The detailed router left no violation. The slack is set almost wholly by the 200 ns budgets at the ports, because the logic has two gate levels. The failures met on the way to the first clean run are listed below.

| Failure | Cause | Fix |
|---|---|---|
| Floorplan stopped with PDN-0185 | a 35 um core is narrower than the platform's TopMetal1 straps need (about 54 um) | a 60 um core |
| Synthesis timed a clock period of 0 | the stock flow reads the period from the SDC's `clk_period` variable, and the first SDC gave it inline | the SDC sets `clk_period` |
| Detailed routing took 58 and 245 s on one Metal3 spacing error | the `monitor_up` pin sat against the vias of the VDD ring, 1.26 um from the die edge with the platform's 17.5 um margin | a 20 um core margin, after which routing took 6 to 8 s |

## 11 Error and noise model

`model/` is the error and noise model, run as the command bench `model` (`python3 -m model.bench`). At the bench's corner it simulates the blocks through signoff's header and cell netlist, the extracted OTA included, fits the parameters below, and solves for the held bias. It then runs the whole loop on transistors and prints `bias_error_mv`, the difference between the two settled biases. `model_agreement` judges it at every corner in the plain case, and the project row `model_junction` in the junction case at 70 C, where the monitor and not the ceiling sets the bias (design review E5).

| Deck | What it gives |
|---|---|
| `ceiling.sp`, well ramped up and down at 2 mV/us | the ceiling shift's zero and gain, with IBIAS from the rppd reference and with a plain 250 and 257.5 nA, and the reference's operating point for the PNP pair's gain |
| `ceiling.sp`, triangles of 5, 8 and 16 mV at the comparator's input (11, 18 and 36 mV of well at the shift's gain of 0.44) at 0.05, 0.2 and 0.8 mV/us of well | the ceiling comparator's trip points against ramp rate |
| `comparator.sp`, triangles of 5, 8 and 16 mV at 0.05, 0.2 and 0.8 mV/us | the monitor comparator's trip points against ramp rate |
| `monitor.sp`, well ramped up and down at 1 mV/us | the arrays' difference, the stage's input current and its output against bias, each the mean of the two branches |
| `monitor.sp`, well held for 600 us | the stage's settled output at the bias where the loop would turn |
| `monitor.sp`, well ramped through that bias at 0.25 mV/us | the stage's lag |
| `pump.sp` | the slow gear's slews and the well's overshoot past each reversal, with the junction load |
| `noise.sp`, `comparator_noise.sp` | `.noise` of the stage with the well held at the null, and of the comparator at its trip point |
| `reference.sp` | the reference device's leakage against bias (DC) |

The comparators' trip points are fitted to trip = static + sqrt(2 q r) + t0 r against the ramp rate r of their input. The loop cycles between the ceiling's or the monitor's up trip at the up slew plus the driver's overshoot, and its down trip at the down slew less the overshoot, and holds at whichever turns it down first. The noise is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient: the output noise is integrated from 1 Hz to a band of 1/(2 t_d), where t_d is the comparator's decision time at the loop's ramp rate, and referred to the well by the monitor's slope or the level shift's gain.

In the clean-clone CI run of 2026-12-24, started at 07:57 UTC, the model's held bias agreed with the transistors' within 0.08, 0.05 and 0.06 mV at typ, slow_cold and fast_hot in the plain case, and within 0.04, 0.28 and 0.27 mV in the junction case (datasheet, section 1.2). Its ripple is smaller than the transistors', 3.8 against 6.0 mV at slow_cold in the plain case and 1.4 against 6.5 mV in the junction case, The model is not judged on ripple, and the cause of the difference at slow_cold was not looked into.

The transistor figure costs a loop run in each case. In the plain case the bench runs the loop deck as the loop bench does, over 2.1 ms from enable with the last 0.4 ms as hold window, because a faster start drove the monitor down at slow_cold (below). In the junction case the hold is lifted by 190 mV over 140 us from 330 us, after DONE at every corner, and the run stops at 0.9 ms with the last 0.25 ms as hold window, where the loop bench's junction rows run for 1.6 ms. The short runs held 288.46, 301.00 and 281.33 mV at typ, slow_cold and fast_hot (`signoff sim ... model`, 2026-12-24, 06:45 UTC), where the loop bench's own runs hold 288.5, 300.9 and 281.3 mV (section 8.4), so the start leaves the figure unchanged within 0.1 mV. Both figures are means over whole ripple periods of the hold window, read by the bench from the run's waveform.

The failures met on the way are listed below.

| Symptom | Cause | Fix |
|---|---|---|
| The monitor's null at slow_cold, plain case, read 306 mV, and the loop was still asking up at 383 mV | the stacked pairs' middle nodes and the stage's pA mirrors settle over hundreds of microseconds at 0 C, so a ramp of 1 to 2 mV/us shows a transfer far from the settled one; the sweep had also begun at 200 us, before DONE at slow_cold (313 us) | every monitor run starts at 450 us, and the ramp's transfer is moved to the stage's output after a 600 us hold at the bias where the loop would turn |
| A DC sweep of the monitor took 3.5 minutes for 11 points | every point of the extracted stage fell back to a transient operating point | not used |
| The noise run at slow_cold took 3.7 minutes | Newton, gmin and source stepping failed in turn before ngspice's transient fallback | `optran 0 0 0 1u 500u 0` goes straight to a 500 us transient; 10 us left the stage 206 mV off its common mode |
| The short loop run at slow_cold, plain case, never settled | a lift of the hold at 2 or 19 mV/us after DONE drove the monitor down with the sense arrays' displacement current, and the slow gear then climbed at 0.08 mV/us | the plain case runs from enable over 2.1 ms, as the loop bench does |
| Junction case: a 20 us lift ended under the null at typ and fast_hot, but a 190 us lift of 230 mV overshot the null by 30 to 45 mV, and a 60 us lift of 170 mV drove the monitor down at slow_cold | the fast gear climbs by 0.3 to 0.45 mV/us during the lift, and a lift above a few mV/us trips the monitor | 190 mV over 140 us, stopping at 0.9 ms |
| One slow_cold mismatch sample of `make monte-carlo` stopped the model bench: no rising edge on the 0.5 mV/us triangle | a span of 10 mV was less than the ceiling comparator's delay at that rate plus the sample's offset | spans of 4, 8 and 16 mV |
| The loop's own cycle measures printed errors where the loop rests flat | no upward crossing in the hold window | the bench reads the waveform and takes the mean over whole periods itself; a flat loop's window mean stands for its bias |

## 12 Ceiling reference

The ceiling is set inside the IP by `ceiling_reference` on VDDIO, in place of a copy of IBIAS through rppd. A current-mode bandgap core with the kit's pnpMPA (Q2 : Q1 = 24 : 1) makes I = VEB/R1 + dVBE/R2 in each of two branches, and an hv NMOS amplifier holds the branch nodes equal by driving the gates of degenerated hv PMOS mirrors. A copy of half a branch current lifts one of two equal dividers, so the ceiling comparator trips where VNW - VDD = I_C Ra = (Ra/R1)(I_C/I)(VEB + (R1/R2) dVBE). Every resistor is built from one rppd unit, so the sheet resistance and its temperature coefficient cancel, and IBIAS only biases the comparator, two of the amplifier's tail units and the start-up pull, and sets REF_OK's threshold.

| Element | Value | Reason |
|---|---|---|
| Q2 : Q1 | 24 : 1 | dVBE = VT ln 24 = 83 mV at 27 C; a PNP or amplifier offset reaches the well 2.62 times, against about 4 with 8 : 1 (the gain goes as 1/ln N) |
| R1, R2 | 53 (54 under Q1) and 8 units | the zero rises by 0.9 mV from 0 to 70 C at typ; 52 and 53 units put it 5 mV higher, closer to the limit of `ceiling_top` |
| Branch current | 124 nA, PNP 57 nA | 0.42 uA from VDDIO in all at typ |
| Mirrors | hv PMOS units of 2/20 um at 31 nA over 0.72 V of rppd | the degeneration sets the ratios by resistor counts; A against B acts as an offset of 0.2 V times their mismatch, because B's excess flows through R2 |
| Amplifier pair | 32 hv NMOS units of 6/8 um a side | 0.25 mV sigma of offset |
| Amplifier tail | half an auxiliary unit and two IB_REF units | quick settling while the core is still small |
| Dividers | 40 over 32 units | common mode 0.68 to 0.79 V; the comparator's offset reaches the well 2.25 times |
| Compensation | 0.5 pF at the amplifier output | 67 deg of phase margin at 10 to 11 kHz (`reference_loop`) |

REF_OK compares a copy of the core current with IB_REF, 12.5 nA from the bias network, and rises once the core carries 40 % of its current. While it is low, a PMOS gated by the comparison node lets eight IB_REF units pull the amplifier output down and start the core. DONE waits for REF_OK, so with VDDIO missing, or with the core stuck at zero current, the logic stays cleared, the zero-bias switch holds VNW at VDD and READY stays low; the loop starts by itself when VDDIO comes up (`vddio_late`). EN low pulls the amplifier output to VDDIO through the level shifter that the well driver also uses, now a cell of its own.

The kit has no mismatch model for pnpMPA, so the samples leave out the PNP pair. It is a hand term: an assumed 0.3 mV sigma of VEB difference, which reaches the set point 2.62 times (0.79 mV sigma) by the model's `ceiling_pnp_gain`. The gain was checked once against a 1 mV source in series with Q2's emitter in a scratch copy of an earlier cell, which moved the zero by 2.619 mV at typ, where the model bench printed 2.617 mV/mV.

The failures met on the way are listed below. The runs were `signoff sim` runs of the `ceiling`, `ceiling_bow` and `reference_loop` benches, scratch decks of the cell alone, and one clean-clone CI run, on 2026-12-24 and 25.

| Symptom | Cause | Fix |
|---|---|---|
| The cell's operating point had no current at any corner | a self-biased bandgap core has a second state at zero current, which DC finds first | a start-up path while REF_OK's comparison node is low |
| With the start-up a switch to VSS, the core reached 4 uA while VDDIO ramped and took about 200 us to settle | the switch held the amplifier output at VSS until the core passed REF_OK's threshold, and the amplifier's 15 nA tail then slewed 2 pF back | the pull is eight IB_REF units, 100 nA, through a PMOS from the amplifier output gated by the comparison node, which goes off by itself once the core runs |
| With EN low and node A held at VSS, 65 nA still flowed from VDDIO 250 us after EN fell | the amplifier turns the mirrors off only as fast as its own tail, a copy of the dying core current, lets it, so the current fell as 1/t | EN, shifted to VDDIO, pulls the amplifier output to VDDIO: 14 pA |
| The core alone spread by 2.1 mV sigma over 40 samples at typ | the amplifier's offset, 0.55 mV sigma from 384 um2 a side, times 2.62, and 2/10 um mirror units | 768 um2 a side and 2/20 um units: 1.66 mV |
| The set point spread by 2.2 to 2.3 mV sigma with dividers of 40 over 20 units, and its mean plus three sigma reached 472.7 mV at fast_hot | the comparator's offset, about 0.5 mV sigma here, reached the well three times through a divider of a third | dividers of 40 over 28 and then 32 units; the comparator bench at slow_cold, run with its inputs at 0.5 to 0.7 V, kept its offset and gave 0.58 to 0.65 mV of hysteresis |
| A `ceiling` run took 18 to 20 s of CPU | about 330 rppd instances, each an OSDI device | strings of four units drawn as one, whose mismatch matches four in series within the sample noise (0.056 against 0.068 % over 60 seeds, for eight units); R2 stays eight single units |
| `ceiling_spread` read 472.7 mV against a 7.5 mV limit | signoff's statistic "3sigma" is the mean plus or minus three sigma, not the spread | `ceiling_spread` is a sigma of at most 2.5 mV, and `ceiling_top` holds the mean plus three sigma to 473 mV |
| The plain-IBIAS runs of the `ceiling` bench found no trip | the threshold `half` was a vector of the first run's plot | a shell variable |
| The reference current read 0.575 uA at typ | it was averaged at 60 to 100 us, while the core still settled | averaged over the last 70 us of the run |
| Clean-clone CI: the set point spread by 2.92 mV sigma over the 20 samples at typ (the shift's zero by 2.09 mV), over the 2.5 mV limit, and its mean plus three sigma reached 474.2 mV | the mirror A against B, whose excess current flows through R2, and the amplifier's offset; 40 samples of the cell alone gave 1.68 mV, so these 20 read high, with too little margin | degeneration doubled to 0.72 V and the pair to 1536 um2 a side: 1.78 mV sigma over the same 20 seeds, mean plus three sigma 467.9 mV |
| With the larger degeneration, REF_OK's comparison node settled 0.75 V under VDDIO and the start-up inverter's PMOS drew 60 to 150 nA | the inverter's PMOS sat on VDDIO | the inverter was replaced by the PMOS from the amplifier output, which is off once the node rises above that output |
| The reference took 500 us to settle at slow_cold, and at 0.7 times IBIAS its set point read 1.9 mV high | with the PNPs still off, equal R1s hold both branch nodes equal at any current, so the amplifier sees no error and the core rested at a third of its current | one more R1 unit under Q1, whose drop pushes the core up until the PNPs conduct; two IB_REF units in the amplifier's tail and 0.5 pF; the bench holds the well 250 us, and 600 us in the plain-IBIAS runs |
| `ceiling_bow` and `reference_loop` found wrong operating points, a bow of 25 mV at fast_hot and phase margins of 264 deg | DC found states with the core off, with its PNPs off, or with the EN level shifter latched low, and the second sweep of a nested `.dc` started from the first's last point | nodesets on the shifter, the amplifier output, the comparison node and the branch nodes, and two sweeps each from its own operating point; at fast_hot the bow sweep still starts in a state with the core off below 40 C, which a transient at ff and 0 C does not reach, so the row is read at typ only |
| Sample 13 of the plain case at typ stopped the model bench in `make monte-carlo`: no rising edge on the slowest triangle of the ceiling comparator | the triangles' spans were set in well volts for a shift of gain 1, and the divider's gain refers the comparator's offset to the well over twice | spans of 5, 8 and 16 mV at the comparator's input, divided by the shift's measured gain |
| Four of 20 slow_cold samples at 0 C stopped the model's monitor deck with timestep too small, named at the IBIAS pin, two at 105 and 821 us and two at the monitor comparator's decision near 800 us | the first two: DONE's new NOR gate had st's PMOS at VDD, so the stack's middle node floated between two off devices while the timer ran; the other two: the deck's trtol of 30 at the comparator's edge | REF_OK's PMOS at VDD, which ties the middle node to VDD while the reference runs; the model's monitor deck at trtol 7, with which all 20 samples ran through (17 s of CPU each); the `monitor` bench keeps trtol 30 and ran through in CI |
| The datasheet, the README and the pending list still described the ceiling that the reference replaced, a copy of IBIAS through 20 rppd units: they asked for an IBIAS made over rppd, gave the bias error as about 42 mV of three sigma from the ceiling's shift, and kept `ceiling_mismatch` open | those sections were not rewritten when the reference landed, and no bench reads prose | the sections were rewritten from runs of the shipped circuit: the clean-clone CI run, `make plots` with its Monte Carlo, and the runs of section 12.1 |

### 12.1 Ceiling reference in the whole loop

The two runs below check the reference beyond its rows, on the shipped circuit, on 2026-12-25.

| Run | Result |
|---|---|
| `signoff sim signoff/azowellbias.toml driver --at fast_start=0.472`, at typ and then fast_hot, started at 12:00 UTC: the 120 mV VDD fall in 10 us from the set point's mean plus three sigma at typ (467.9 mV in the clean-clone CI run of 13:31 UTC) with the loop's largest overshoot of its nominal set point on top (3.2 mV at fast_hot) | held bias 471.7 and 471.4 mV before the fall, peak 484.8 mV at typ and 485.3 mV at fast_hot, against 500 mV |
| `signoff sim signoff/azowellbias.toml model --corner typ` on a copy with the planted fault `reference_r2_unit_missing`, started at 12:04 UTC | the model's held bias 489.47 mV and the transistors' 489.53 mV, against 458.64 and 458.71 mV without the fault in the clean-clone CI run of 13:31 UTC (commit 557eaaf); `model_agreement` stays met at 0.06 mV, so the model follows the reference's resistor ratio |
