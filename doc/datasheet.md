# azowellbias datasheet

## 1 Description

azowellbias is an adaptive n-well bias generator for the always-on domain of a low-power radio on IHP SG13G2. It holds the n-well of the retained logic (VNW) between VDD and VDD + 0.5 V at the reverse bias of least leakage, with no clock and no trim. A leakage monitor compares an array of 64 single off sg13_lv PMOS devices with an array of 110 stacked off pairs in the driven well. A fully differential transimpedance stage (the drawn OTA with 2 x 2 Mohm feedback) and a hysteretic comparator turn their difference into a direction, and asynchronous standard-cell logic steers a current-starved charge pump. The pump moves a hold voltage on 10 pF to VDD, and an sg13_hv PMOS driver from VDDIO regulates VNW to it. A second comparator stops the well at a ceiling near VDD + 462 mV, where the kit's devices leak least at nearly every corner. The ceiling is set inside the IP by a bandgap reference on VDDIO through ratios of one rppd unit (section 2.3), so neither IBIAS nor the sheet resistance moves it.

At the three sign-off corners the channel current dominates the devices' leakage up to the top of the range, so the loop limit-cycles at the ceiling. Where junction current is large enough to move the crossing of the two arrays inside the range, the monitor turns the loop there instead. The junction case of the benches adds a known junction current to every sense unit at 70 C, drawn from VNW and split between drain and source as the kit splits it, which moves the crossing to 300 mV.

### 1.1 Error budget

The error model (`model/`) takes its parameters from block simulations at each corner and solves for the held bias of the bang-bang loop (section 4). `make monte-carlo` draws 100,000 samples a corner with seed 1. Each mismatch source is a Gaussian of the spread seen over 20 fixed-seed mismatch samples of the blocks, taken in the plain case at the corner's own temperature (27, 0 and 70 C) and in the junction case at 70 C. The PNP pair of the ceiling reference, which the kit gives no mismatch model, is a hand term of 0.3 mV sigma of VEB difference times the model's `ceiling_pnp_gain` (design notes, section 12). IBIAS is 250 nA with 3 % taken as three sigma, temperature is uniform from 0 to 70 C over the nominal runs at 0, 27 and 70 C, and noise is the `.noise` estimate of section 4. The bias error is the held bias less the model's nominal held bias at the corner's own temperature, and the highest bias of a draw is its held bias plus half the ripple of the cycle that holds it. Each source's share is its own variance over the sum of all sources' variances, each from a run with that source alone. A draw outside the swept leakage table fails the run, and so does a corner where more than 0.135 % of the draws peak above 500 mV.

The table below gives the budget of the plain case, from the run of `make monte-carlo` inside `make plots`, started at 11:56 UTC on 2026-12-25 on the circuit of commit 33fa55d, written by `model/monte_carlo.py` as `build/monte-carlo/budget.md`. The three sigma of each source is from a run with that source alone.

| Source | typ 3-sigma, share | slow_cold 3-sigma, share | fast_hot 3-sigma, share |
|---|---|---|---|
| ceiling comparator offset | 3.54 mV, 45.0 % | 3.61 mV, 45.8 % | 3.48 mV, 42.5 % |
| ceiling level shift | 3.00 mV, 32.2 % | 2.95 mV, 30.5 % | 3.09 mV, 33.4 % |
| PNP pair (hand term) | 2.40 mV, 20.6 % | 2.41 mV, 20.4 % | 2.39 mV, 20.0 % |
| temperature | 0.61 mV, 1.3 % | 0.83 mV, 2.4 % | 0.30 mV, 0.3 % |
| noise | 0.42 mV, 0.6 % | 0.41 mV, 0.6 % | 1.01 mV, 3.6 % |
| ceiling hysteresis, delay and pump | 0.28 mV, 0.3 % | 0.24 mV, 0.2 % | 0.26 mV, 0.2 % |
| IBIAS tolerance | 0.00 mV, 0.0 % | 0.00 mV, 0.0 % | 0.00 mV, 0.0 % |
| Held bias, nominal | 458.64 mV | 457.29 mV | 459.18 mV |
| Bias error, mean and 3-sigma of all draws | +0.00 mV, 5.29 mV | +0.55 mV, 5.34 mV | -0.04 mV, 5.35 mV |
| Highest bias, nominal | 460.75 mV | 459.20 mV | 461.37 mV |
| Draws with highest bias above 500 mV | 0.000 % of draws (limit 0.135 %) | 0.000 % of draws (limit 0.135 %) | 0.000 % of draws (limit 0.135 %) |
| Settled leakage over its minimum, mean and 99.865 % point | 1.118, 1.143 | 1.060, 1.081 | 1.131, 1.152 |

The table below gives the budget of the junction case at 70 C, where the monitor sets the bias.

| Source | typ 3-sigma, share | slow_cold 3-sigma, share | fast_hot 3-sigma, share |
|---|---|---|---|
| current mirrors | 32.75 mV, 82.3 % | 32.00 mV, 95.5 % | 27.34 mV, 61.7 % |
| sense arrays | 15.17 mV, 17.7 % | 6.18 mV, 3.6 % | 21.55 mV, 38.3 % |
| noise | 0.91 mV, 0.1 % | 1.45 mV, 0.2 % | 0.56 mV, 0.0 % |
| stage offset | 0.36 mV, 0.0 % | 2.30 mV, 0.5 % | 0.37 mV, 0.0 % |
| monitor comparator offset | 0.21 mV, 0.0 % | 1.72 mV, 0.3 % | 0.05 mV, 0.0 % |
| monitor hysteresis, delay and pump | 0.13 mV, 0.0 % | 0.18 mV, 0.0 % | 0.14 mV, 0.0 % |
| Held bias, nominal | 288.42 mV | 301.29 mV | 281.58 mV |
| Bias error, mean and 3-sigma of all draws | -0.01 mV, 36.08 mV | -0.00 mV, 32.73 mV | -0.01 mV, 34.78 mV |
| Highest bias, nominal | 289.40 mV | 302.01 mV | 282.59 mV |
| Draws with highest bias above 500 mV | 0.000 % of draws (limit 0.135 %) | 0.000 % of draws (limit 0.135 %) | 0.000 % of draws (limit 0.135 %) |

In the plain case the ceiling comparator's offset, referred to the well 2.25 times by the shift's divider, the reference and shift, and the PNP hand term set the error, each between 0.8 and 1.2 mV sigma, for 5.3 mV of three sigma in all. IBIAS does not move the ceiling. No draw at any corner peaks above 500 mV, and the settled leakage stays within 1.152 of its minimum at the 99.865 % point. In the junction case the copies of the array currents into the stage set most of the error, and the arrays themselves the rest. The noise estimate is under 1.5 mV of three sigma in both cases.

### 1.2 Model against transistors

The model's held bias is compared with a run of the whole loop on transistors at each corner, in the plain case by `model_agreement` and in the junction case by `model_junction`, both at most 15 mV. The table below gives the clean-clone CI run of 2026-12-25, started at 13:31 UTC (commit 557eaaf).

| Case | Figure | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| plain | Model held bias | 458.64 mV | 457.29 mV | 459.18 mV |
| plain | Transistors' held bias | 458.71 mV | 457.33 mV | 459.23 mV |
| plain | Difference (at most 15 mV) | 0.07 mV | 0.04 mV | 0.05 mV |
| plain | Model ripple | 4.23 mV | 3.82 mV | 4.38 mV |
| plain | Transistors' ripple | 4.35 mV | 6.36 mV | 4.61 mV |
| junction, 70 C | Model held bias | 288.42 mV | 301.29 mV | 281.58 mV |
| junction, 70 C | Transistors' held bias | 288.46 mV | 301.00 mV | 281.33 mV |
| junction, 70 C | Difference (at most 15 mV) | 0.04 mV | 0.29 mV | 0.25 mV |
| junction, 70 C | Model ripple | 1.95 mV | 1.44 mV | 2.01 mV |
| junction, 70 C | Transistors' ripple | 2.29 mV | 6.51 mV | 3.01 mV |

## 2 Ports and operating conditions

### 2.1 Ports

The top cell `azowellbias` (`spice/azowellbias.spice`) has the ports below.

| Port | Type | Range | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | core supply |
| VDDIO | supply | 3.0 to 3.6 V | supply of the well driver and the pump output |
| VSS | ground | 0 V | ground and substrate |
| EN | input | 0 or VDD | high runs the loop, low holds VNW at VDD |
| IBIAS | current input | 250 nA sunk, 3 % tolerance | sets the bias currents; the ceiling does not depend on it (section 2.3) |
| VNW | output | VDD to VDD + 0.5 V | well bias, for 200 pF of n-well and its junction leakage |
| READY | output | 0 or VDD | high once the loop holds its bias, or rests at the floor |

### 2.2 Operating conditions

The IP is verified over the conditions below. Each supply step is a row of the specification or of the design review, judged at every corner with the driver bench.

| Condition | Value | Figure | Run |
|---|---|---|---|
| VDD | 1.08 to 1.32 V | | |
| VDDIO | 3.0 to 3.6 V | | |
| Temperature | 0 to 70 C | | |
| IBIAS | 250 nA, 3 % tolerance; 0.7 to 1.3 times for the ceiling | highest bias 464.6 mV with IBIAS 3 % high at typ (at most 500 mV); set point moved by at most 0.19 mV from 0.7 to 1.3 times | CI run of 2026-12-25, 13:31 UTC |
| VDD fall | 100 mV in 50 us at the ceiling | 6.85 mV at most of excursion (at most 40 mV) | CI run of 2026-12-25, 13:31 UTC |
| Fast VDD fall | 120 mV in 10 us from a held bias of VDD + 480 mV | 493.3 mV at most highest bias (at most 500 mV) | CI run of 2026-12-25, 13:31 UTC |
| VDDIO rise | 100 mV in 50 us at the ceiling | 0.12 mV at most of excursion (at most 20 mV) | CI run of 2026-12-25, 13:31 UTC |
| Supply order | either supply first, EN low or high | VNW at most 0.13 mV below VDD with VDDIO at 0; with VDDIO 500 us after EN, VNW within 0.13 mV of VDD and READY low until VDDIO arrives | CI run of 2026-12-25, 13:31 UTC |

The fast fall of the row starts from 480 mV, above every bias that the loop holds. The loop's highest bias is 462.9 to 465.1 mV at the three corners, at most 3.2 mV over the nominal set point, and the set point's mean plus three sigma over 20 mismatch samples at typ is 467.9 mV (section 3). From 472 mV, that top plus the loop's largest overshoot, the same fall peaked at 484.8 mV at typ and 485.3 mV at fast_hot (design notes, section 12.1).

### 2.3 IBIAS and the ceiling

The ceiling is set by `ceiling_reference` on VDDIO, whose bandgap current through one of two equal rppd dividers makes the set point a bandgap voltage times ratios of unit counts of one rppd unit (design notes, section 12). IBIAS therefore need not track the rppd sheet resistance. A plain IBIAS from 0.7 to 1.3 times 250 nA moves the set point by at most 2 mV at every corner (row `ceiling_plain_ibias`, section 3).

## 3 Characteristics

The table below gives every row of the specification and of the project at every corner, with its margin to the limit. Each figure says whether it comes from the model, the schematic or the extracted layout. The benches simulate the blocks from their schematics, the drawn OTA from its extracted layout with wiring capacitance, and the logic from its synthesised standard-cell netlist. The table is written by `doc/results.py` from the report of the clean-clone CI run of 2026-12-25, started at 13:31 UTC (commit 557eaaf). A statistic over mismatch samples names itself beside its figure, and mismatch samples run at typ.

| Row | Limit | typ | slow_cold | fast_hot | Margin | Source |
|---|---|---|---|---|---|---|
| Settled leakage over its minimum, typical corner | at most 1.5 | 1.121 |  |  | 0.3791 | schematic, extracted OTA, `loop` |
| Reference-device leakage at the settled bias over its minimum from 0 to 0.5 V | at most 1.5 | 1.121 | 1.025 | 1.128 | 0.3725 | schematic, extracted OTA, `loop` |
| Highest well bias above VDD from enable to the end of the hold window | at most 500 mV | 464.5 | 462.9 | 465.1 | 34.86 mV | schematic, extracted OTA, `loop` |
| Lowest well bias above VDD while the loop runs, from the release of the zero-bias switch to the end of the hold window | at least 0 mV | 8.083 | 7.822 | 8.762 | 7.822 mV | schematic, extracted OTA, `loop` |
| Time from enable, at zero bias, to within 20 mV of the final bias | at most 5 ms | 1.203 | 1.469 | 0.9639 | 3.531 ms | schematic, extracted OTA, `loop` |
| Well ripple, peak to peak, over the hold window | at most 20 mV | 4.348 | 6.337 | 4.61 | 13.66 mV | schematic, extracted OTA, `loop` |
| Current from VDD and VDDIO together while holding | at most 8 uA | 4.14 |  |  | 3.86 uA | schematic, extracted OTA, `loop` |
| Monitor null against the sense devices' own crossing at 70 C, worst mismatch sample | at most 80 mV | no crossing in range | 28.44 (worst of 20) | no crossing in range | 51.56 mV | schematic, extracted OTA, `monitor` |
| Transimpedance stage phase margin, differential loop, with its feedback network | at least 55 deg | 70.13 | 79.95 | 60.55 | 5.549 deg | extracted OTA, `ota_loop` |
| Transimpedance stage phase margin, common-mode loop | at least 45 deg | 54.11 | 50.23 | 59.64 | 5.23 deg | extracted OTA, `ota_loop` |
| Enable to bias network and transimpedance outputs settled | at most 500 us | 183.1 | 212.3 | 156.6 | 287.7 us | schematic, extracted OTA, `startup` |
| Model settled bias against the transistors' at the same corner | at most 15 mV | 0.06656 | 0.04082 | 0.05057 | 14.93 mV | model against schematic, extracted OTA, `model` |
| Self-checking logic bench, failed checks | at most 0 | 0 |  |  | 0 | RTL and gate netlist, `logic_sim` |
| Outputs unknown after reset | at most 0 | 0 |  |  | 0 | RTL and gate netlist, `logic_sim` |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 298.6 |  |  | 298.6 ns | routed layout, `logic_flow` |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 199.9 |  |  | 199.9 ns | routed layout, `logic_flow` |
| Detailed-router violations after routing | at most 0 | 0 |  |  | 0 | routed layout, `logic_flow` |
| Comparator hysteresis at VDD/2 behind 5 Mohm sources (design review R1) | at most 1 mV | 0.6037 | 0.5837 | 0.5561 | 0.3963 mV | schematic, `comparator` |
| Output edges over one slow triangle; exactly two means no chatter and some hysteresis | exactly 2 | 2 | 2 | 2 | 0 | schematic, `comparator` |
| Comparator delay at 5 mV overdrive | at most 5 us | 4.379 | 4.845 | 3.499 | 0.1546 us | schematic, `comparator` |
| Comparator offset sigma over 20 fixed-seed samples (design review R1) | at most 1 mV | 0.6088 (sigma of 20 samples) |  |  | 0.3912 mV | schematic, `comparator` |
| Monitor null against a crossing moved to 300 mV by a known extra junction current in every sense unit, drawn from the well and split between drain and source as the kit splits it, at 70 C, worst of 20 fixed-seed samples (design review E3) | at most 80 mV | 33.11 (worst of 20) | 29.96 (worst of 20) | 39.67 (worst of 20) | 40.33 mV | schematic, extracted OTA, `monitor` |
| Highest well bias with IBIAS 3 % high, the top of its stated tolerance | at most 500 mV | 464.6 |  |  | 35.37 mV | schematic, extracted OTA, `loop` |
| Settled leakage over its minimum with IBIAS 3 % low, the bottom of its stated tolerance | at most 1.5 | 1.121 |  |  | 0.3791 | schematic, extracted OTA, `loop` |
| Settled bias against the crossing that a known extra junction current in every sense unit, drawn from the well, moves to 300 mV, whole loop at 70 C over 1.6 ms with the last 0.4 ms as hold window, so the monitor and not the ceiling sets the bias (design review D5, E2, E3) | at most 80 mV | 11.63 | 0.7692 | 18.68 | 61.32 mV | schematic, extracted OTA, `loop` |
| Well ripple, peak to peak, over the hold window in the same junction case (design review D5) | at most 20 mV | 2.264 | 6.712 | 3.009 | 13.29 mV | schematic, extracted OTA, `loop` |
| Enable to within 20 mV of the final bias in the same junction case (design review D5) | at most 5 ms | 0.7891 | 0.9973 | 0.6182 | 4.003 ms | schematic, extracted OTA, `loop` |
| READY high at the end of the hold window in the same junction case (1 high, 0 low; design review D5) | at least 1 | 1 | 1 | 1 | 0 | schematic, extracted OTA, `loop` |
| Lowest VNW - VDD with EN low in the same junction case, with its current drawn from the well (design review E2) | at least -10 mV | -1.064 | -0.1127 | -6.465 | 3.535 mV | schematic, extracted OTA, `loop` |
| Lowest VNW - VDD from the release of the zero-bias switch in the same junction case, with its current drawn from the well (design review E2) | at least 0 mV | 8.927 | 9.169 | 8.741 | 8.741 mV | schematic, extracted OTA, `loop` |
| Lowest VNW - VDD with EN low, from 50 us after the supplies are up until EN rises (design review D1) | at least -10 mV | -0.006299 | -0.009001 | -0.03883 | 9.961 mV | schematic, extracted OTA, `loop` |
| The monitor asks for more bias when DONE rises (1 up, 0 down), so the first direction is not left to offsets; IUP at DONE is printed beside it (design review D2) | at least 1 | 1 | 1 | 1 | 0 | schematic, extracted OTA, `loop` |
| Minimum of the loop deck's swept reference leakage against a DC sweep of the same device (design review D9) | at most 2 % | 0.004527 | 0.01768 | 0.003713 | 1.982 % | configured, `reference` |
| Lowest VNW - VDD with VDDIO at 0, from 50 us after VDD is up, EN low and then high (design review D1) | at least -50 mV | -0.1043 | -0.1251 | -0.1284 | 49.87 mV | schematic, extracted OTA, `sequencing` |
| Time from the transimpedance stage's settling, common mode within 100 mV of VCM, to DONE, in a start from the latched state (design review D3); a stage stuck at a rail leaves none | at least 10 us | 97.2 | 103.7 | 66.07 | 56.07 us | schematic, extracted OTA, `startup` |
| Transimpedance output common mode against VCM at DONE, in a start from the latched state (design review D3) | at most 100 mV | 5.509 | 6.69 | 4.673 | 93.31 mV | schematic, extracted OTA, `startup` |
| Enable to bias network and transimpedance outputs settled, in the plain start that begins every loop run; the startup bench times the latched start | at most 500 us | 183.1 | 212.3 | 156.6 | 287.7 us | schematic, extracted OTA, `loop` |
| Time from the stage's settling to DONE in the plain start (design review D3) | at least 10 us | 115.8 | 119.1 | 112.9 | 102.9 us | schematic, extracted OTA, `loop` |
| Output common mode against VCM at DONE in the plain start (design review D3) | at most 100 mV | 5.509 | 6.691 | 4.673 | 93.31 mV | schematic, extracted OTA, `loop` |
| VNW above VDD with the driver at its minimum-current clamp (design review R5) | at least 0 mV | 4.605 | 4.54 | 4.779 | 4.54 mV | schematic, `driver` |
| Excursion of VNW - VDD for a 100 mV VDD fall in 50 us at the ceiling, so the ceiling plus the step stays under 500 mV | at most 40 mV | 6.499 | 6.349 | 6.851 | 33.15 mV | schematic, `driver` |
| Highest well bias for a 120 mV VDD step in 10 us each way from VHOLD = VDD + 480 mV, above the highest bias the loop holds, inside the supply range (design review D4, E1) | at most 500 mV | 492.8 | 492.6 | 493.3 | 6.739 mV | schematic, `driver` |
| Phase margin of the well driver's regulation loop with the 200 pF well and its leakage, worst of the ceiling and a quarter of the range (design review D8) | at least 45 deg | 65.91 | 67.68 | 63.36 | 18.36 deg | schematic, `driver_loop` |
| Lowest VNW - VDD with EN low, the junction case's 170 units of extra current drawn from the well at 70 C (design review E2) | at least -10 mV | -0.9951 | -0.07766 | -6.181 | 3.819 mV | schematic, `driver_release` |
| Lowest VNW - VDD from release, with the same load and no pump current to help (design review E2) | at least 0 mV | 8.915 | 9.19 | 8.649 | 8.649 mV | schematic, `driver_release` |
| Excursion of VNW - VDD for a 100 mV VDDIO rise in 50 us at the ceiling | at most 20 mV | 0.1065 | 0.1225 | 0.1085 | 19.88 mV | schematic, `driver` |
| Up and down pump currents matched over the hold range, both gears | at most 10 % | 0.05811 | 0.03778 | 0.2626 | 9.737 % | schematic, `pump` |
| Model settled bias against the transistors' in the junction case at 70 C, where the monitor and not the ceiling sets the bias (design review E5) | at most 15 mV | 0.03976 | 0.2925 | 0.2505 | 14.71 mV | model against schematic, extracted OTA, `model` |
| Ceiling set point, the well bias at which the ceiling comparator trips on a 0.25 mV/us ramp, reference to comparator, worst of 20 fixed-seed samples (design review G1) | at most 473 mV | 466.9 (worst of 20) |  |  | 6.07 mV | schematic, `ceiling` |
| Sigma of the same 20 set points, at most 2.5 mV so that three sigma is at most 7.5 mV (design review G1) | at most 2.5 mV | 1.784 (sigma of 20 samples) |  |  | 0.7155 mV | schematic, `ceiling` |
| Mean plus three sigma of the same 20 set points, so that with the held overshoot of the limit cycle, about 7 mV, the held bias stays under the 480 mV start of the fast VDD fall (design review G1) | at most 473 mV | 467.9 (3sigma of 20 samples) |  |  | 5.125 mV | schematic, `ceiling` |
| Ceiling set point without mismatch | at most 473 mV | 462 | 461 | 461.9 | 11.04 mV | schematic, `ceiling` |
| Largest move of the set point with a plain IBIAS of 0.7 and 1.3 times 250 nA that does not track the sheet resistance (design review E4) | at most 2 mV | 0.1668 | 0.1948 | 0.06 | 1.805 mV | schematic, `ceiling` |
| Ceiling reference current from VDDIO | at most 0.6 uA | 0.4246 |  |  | 0.1754 uA | schematic, `ceiling` |
| Highest less lowest zero of the ceiling shift from 0 to 70 C (design review F4) | at most 3 mV | 0.8861 |  |  | 2.114 mV | schematic, `ceiling_bow` |
| Phase margin of the ceiling reference's amplifier loop | at least 45 deg | 66.96 | 67.3 | 67.05 | 21.96 deg | schematic, `reference_loop` |
| Largest magnitude of VNW - VDD with VDDIO still off, from 50 us after VDD is up, EN high from 50 us and VDDIO arriving 500 us later (design review F5) | at most 10 mV | 0.1058 | 0.1264 | 0.1206 | 9.874 mV | schematic, extracted OTA, `vddio_late` |
| READY high at any time before VDDIO arrives (1 high, 0 low; design review F5) | at most 0 | 0 | 0 | 0 | 0 | schematic, extracted OTA, `vddio_late` |
| Well bias gained from VDDIO arriving at 550 us to 800 us, as REF_OK and DONE rise and the pump climbs (design review F5) | at least 50 mV | 116.9 | 94.12 | 145.9 | 44.12 mV | schematic, extracted OTA, `vddio_late` |
| Highest well bias of the plain loop run, under the 480 mV start of the fast VDD fall (design review G1) | at most 480 mV | 464.5 | 462.9 | 465.1 | 14.86 mV | schematic, extracted OTA, `loop` |
| Open-loop differential gain of the ota at 10 Hz, loaded by the stage's 2 Mohm and 1.35 pF feedback and 20 fF on each output | at least 60 dB | 76.49 | 77.62 | 63.39 | 3.385 dB | extracted OTA, `ota_open` |

Written by `doc/results.py` from the values of the clean-clone CI run of 2026-12-25, started at 13:31 UTC (commit 557eaaf).

## 4 Error model

The model reads as its equations (`model/equations.py`). The bias V is VNW - VDD. In the slow gear the hold moves at s_up and s_down, and the well follows it and overshoots by d_top and d_bottom past each reversal. A comparator's trip point moves with the ramp rate r of its input as trip(r) = static + sqrt(2 q r) + t0 r, the static trip point, the overdrive charge q that it integrates before it turns, and its pure delay t0. The loop cycles between peak = V_up(s_up) + d_top and trough = V_down(s_down) - d_bottom, and holds at their mean. The ceiling turns the loop where its level shift crosses zero, with the comparator's trip points referred to the well by the shift's gain. The monitor turns it where the stage output A(V) = R_t (I_arr(V) + dI_m) + A_os meets the monitor comparator's trip points, with the stage's lag adding s t_lag. The loop holds at whichever turns it down first.

Every parameter comes from block simulations that the model's own bench runs at the same corner (design notes, section 11), and no figure is typed in. The stage's noise and the comparator's are taken from `.noise`, the stage's with the well held at the null. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is an estimate: each output noise is integrated from 1 Hz to a band of 1/(2 t_d), where t_d is the comparator's decision time at the loop's ramp rate, and referred to the well by the monitor's slope or the level shift's gain. At the ceiling at fast_hot the stage runs on its overload clamp, so the stage's noise is counted only where the monitor sets the bias.

## 5 Figures

Each figure is drawn by `doc/plots.py` from fresh runs that `make plots` makes: the loop and `ota_loop` benches at the three corners with their waveforms written, and the model runs and bias error of `make monte-carlo`. The figures in this folder come from the run of `make plots` started at 11:56 UTC on 2026-12-25 on the circuit of commit 33fa55d, whose loop and `ota_loop` runs started at 13:17 UTC.

The loop from enable to hold at each corner, with the hold window enlarged:

![Loop from enable to hold](loop_enable_to_hold.png)

The reference device's leakage against well bias, with the bias that the loop holds:

![Reference leakage against bias](reference_leakage.png)

The OTA's differential and common-mode loop gains:

![OTA loop gains](ota_loop_gains.png)

The common-mode loop gain starts at -180 deg. With the common-mode amplifier's gate held, the outputs' common mode moves the input pair's tail node through the feedback resistors, and the tail's output conductance closes an inner positive loop, so the opened loop has one right-half-plane pole. The closed loop is stable: the Nyquist curve goes once anticlockwise round -1, and the margin at the unity crossing is read as usual. The loop's gain at 1 Hz, 40.6 dB at typ, 35.7 dB at slow_cold and 44.6 dB at fast_hot (`signoff sim signoff/azowellbias.toml ota_loop`, 2026-12-24, extracted OTA), is its margin for a loss of common-mode gain (design notes, section 6.1).

The model's bias error over 100,000 draws a corner:

![Model bias error](model_bias_error.png)

The drawn OTA (`layout/ota.py`, picture by `layout/ota_png.py`):

![OTA layout](../layout/ota.png)

## 6 Open items

The items below stay open in `signoff/pending`, which CI prints. The figures are from the clean-clone CI run of 2026-12-25, started at 13:31 UTC (commit 557eaaf), and the design notes (section 8.1.1) split them by bench.

| Item | State |
|---|---|
| CPU time of a loop run | Ten of the fourteen loop runs of the sign-off take more than the plan's 6 minutes each, up to 11.4 minutes for the junction case at fast_hot. |
| CPU time of CI | The whole `.ci/run` took 207.1 minutes of user CPU against its 160, and 32.8 minutes of wall time on 8 cores. By their wall times, the eight loop runs and the model bench's six runs took about 121 of those minutes. |
