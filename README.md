# azowellbias

azowellbias is an adaptive n-well bias generator for the always-on domain of a low-power radio on IHP SG13G2. It drives the n-well of its own sense devices and of the radio's retained logic (VNW) between VDD and VDD + 0.5 V, to the reverse bias of least leakage. A leakage-component monitor compares an array of single off sg13_lv PMOS devices with an array of stacked off pairs in the driven well. A fully differential transimpedance stage and a hysteretic comparator turn the difference into a direction, and asynchronous standard-cell logic steers a current-starved charge pump. The pump sets a hold voltage on a capacitor to VDD, and an sg13_hv PMOS driver from VDDIO regulates VNW to it. A second comparator stops the well at a ceiling of VDD + 462 mV, where the kit's devices leak least at nearly every corner. The ceiling comes from the IP's own bandgap reference on VDDIO through ratios of one rppd unit, so neither IBIAS nor the sheet resistance moves it. No clock and no trim are used.

## 1 Block diagram

```
            VDD  VDDIO                                   EN    IBIAS
             |     |                                      |      |
   +---------+-----+--------------------------------------+------+------+
   | bias_network: IBIAS mirrors, VCM, up-bias, DONE (timer and REF_OK)  |
   +---+------------+----------------+---------------+------------+-----+
       |            |                |               |            |
 VNW->sense_array->transimpedance->comparator->bias_control->charge_pump
  ^   64 single,    ota + 2 x 2 Mohm  (monitor)   std cells,       |
  |   110 stacked   rhigh, cap_cmim,              no clock         v
  |   (k = 55/32)   overload clamp   comparator <- ceil_p/n      vhold
  |                                  (ceiling)       |             |
  +---> ceiling_reference: bandgap core 24:1 pnpMPA, |             |
  |     REF_OK, start-up, dividers 40/32 rppd -------+             |
  +------------------------------------------------ well_driver <--+
                                     10 pF hold to VDD, PI regulator,
                                     1:60 hv PMOS from VDDIO, 500 nA sink,
                                     fast pull-down, zero-bias switch held
                                     until the regulator carries the well,
                                     FLOOR
```
## 2 Ports

The top cell `azowellbias` (spice/azowellbias.spice) has the ports below.

| Port | Type | Range | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | core supply |
| VDDIO | supply | 3.0 to 3.6 V | supply of the well driver and the pump output |
| VSS | ground | 0 V | ground and substrate |
| EN | input | 0 or VDD | high runs the loop, low holds VNW at VDD |
| IBIAS | current input | 250 nA sunk, 3 % tolerance | biases the blocks; the loop's rows hold at 0.97 and 1.03 times, and the ceiling's set point moves by at most 2 mV from 0.7 to 1.3 times, with or without tracking the rppd sheet |
| VNW | output | VDD to VDD + 0.5 V | well bias |
| READY | output | 0 or VDD | high once the loop holds its bias, or rests at the floor |

## 3 Results

The datasheet (`doc/datasheet.md`) opens with the error budget from the model, and gives the ports, the operating conditions with IBIAS and the ceiling, and every row of the specification and of the project at every corner with its margin, written by `doc/results.py` from the sign-off's values. The OTA is drawn (`layout/ota.py`, picture in `layout/ota.png`), and every bench that contains it simulates its extracted layout with wiring capacitance. The other blocks are simulated from their schematics, the logic from its standard-cell netlist.

The figures below come from the clean-clone run of `.ci/run` of commit 557eaaf, whose circuit is the one shipped, on 2026-12-25, started at 13:31 UTC with an empty HOME and nothing else running on 8 cores: 32.8 minutes of wall time and 207.1 minutes of user CPU (`/usr/bin/time`), over the 160 CPU minutes that CI may take (open in `signoff/pending`). It ended SIGNOFF PASS for `signoff/azowellbias.toml`, with its 60 spec items passed and its four planted faults caught, and SIGNOFF PASS for `signoff/ota.toml` with its planted layout fault caught, and 203 pytest tests passed. The loop figures are from the `loop` bench at typ (tt, 1.2 V, 3.3 V, 27 C), slow_cold (ss, 1.08 V, 3.0 V, 0 C) and fast_hot (ff, 1.32 V, 3.6 V, 70 C), and the junction case at 70 C. The ceiling's mismatch samples run at typ.

The table below gives the main rows.

| Row | Limit | typ | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Settled leakage over its minimum | at most 1.5 | 1.121 | 1.025 | 1.128 | schematic, extracted OTA, `loop` |
| Highest bias above VDD | at most 500 mV (project: 480 mV) | 464.5 mV | 462.9 mV | 465.1 mV | schematic, extracted OTA, `loop` |
| Lowest bias above VDD after release | at least 0 mV | 8.08 mV | 7.82 mV | 8.76 mV | schematic, extracted OTA, `loop` |
| Settling to 20 mV | at most 5 ms | 1.20 ms | 1.47 ms | 0.96 ms | schematic, extracted OTA, `loop` |
| Ripple while holding | at most 20 mV | 4.35 mV | 6.34 mV | 4.61 mV | schematic, extracted OTA, `loop` |
| Quiescent current, both supplies | at most 8 uA (typ only) | 4.14 uA |  |  | schematic, extracted OTA, `loop` |
| Ceiling set point, nominal | at most 473 mV | 462.0 mV | 461.0 mV | 461.9 mV | schematic, `ceiling` |
| Ceiling set point over 20 samples: worst, sigma, mean plus three sigma | 473 mV, 2.5 mV, 473 mV | 466.9, 1.78, 467.9 mV |  |  | schematic, `ceiling` |
| Set point move with a plain IBIAS of 0.7 and 1.3 times 250 nA | at most 2 mV | 0.17 mV | 0.19 mV | 0.06 mV | schematic, `ceiling` |
| Ceiling shift's bow from 0 to 70 C | at most 3 mV (typ) | 0.89 mV |  |  | schematic, `ceiling_bow` |
| Ceiling reference current from VDDIO | at most 0.6 uA (typ) | 0.42 uA |  |  | schematic, `ceiling` |
| Ceiling reference loop phase margin | at least 45 deg | 67.0 deg | 67.3 deg | 67.1 deg | schematic, `reference_loop` |
| VDDIO 500 us after EN: VNW - VDD before it, well bias gained 250 us after it | at most 10 mV, at least 50 mV | 0.11, 116.9 mV | 0.13, 94.1 mV | 0.12, 145.9 mV | schematic, extracted OTA, `vddio_late` |
| Model held bias against the transistors', plain case | at most 15 mV | 0.07 mV | 0.04 mV | 0.05 mV | model against schematic, extracted OTA, `model` |
| Model held bias against the transistors', junction case at 70 C (E5) | at most 15 mV | 0.04 mV | 0.29 mV | 0.25 mV | model against schematic, extracted OTA, `model` |
| Model draws peaking above 500 mV, plain case (`make monte-carlo`, not CI) | at most 0.135 % | 0.000 % | 0.000 % | 0.000 % | model, run of 2026-12-25 11:56 UTC |
| Loop in the junction case at 70 C: settled bias against the crossing (D5) | at most 80 mV | 11.6 mV | 0.8 mV | 18.7 mV | schematic, extracted OTA, `loop` |
| Monitor null error in the junction case at 70 C, worst of 20 samples (E3) | at most 80 mV | 33.1 mV | 30.0 mV | 39.7 mV | schematic, extracted OTA, `monitor` |
| OTA phase margin, differential loop | at least 55 deg | 70.1 deg | 80.0 deg | 60.5 deg | extracted OTA, `ota_loop` |
| OTA phase margin, common-mode loop | at least 45 deg | 54.1 deg | 50.2 deg | 59.6 deg | extracted OTA, `ota_loop` |
| Start-up, EN to DONE and the stage settled | at most 500 us | 183.1 us | 212.3 us | 156.6 us | schematic, extracted OTA, `startup` |

The error budget from the model, with each source's share of the bias error and the 3-sigma total, leads the datasheet (section 1.1). The fraction of draws above 500 mV comes from `make monte-carlo`, which is not part of CI and took 81 minutes of wall time on 8 cores in the run of 2026-12-25 at 11:56 UTC, with a two-thread model run beside it for its first 20 minutes.

Rows not met yet are listed with their reasons in `signoff/pending`, which CI prints.

## 4 Use

The project needs the `signoff` command, ngspice 45 with the kit's OSDI models, Yosys with read_slang, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with pytest, NumPy and SciPy (and matplotlib for `make plots`), and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make` | synthesises the logic to a standard-cell SPICE netlist and runs the whole loop at the typical corner, printing its figures |
| `make layout` | draws the OTA into `build/gds/ota.gds` from the kit's PCells; `make layout-image` renews `layout/ota.png` from it |
| `make check` | runs `signoff run` on each configuration in `signoff/` (the whole IP, and the drawn OTA's DRC, LVS and row) and the pytest tests; this is what CI runs |
| `make characterise` | splits a sense unit into channel, junction, GIDL and gate current at 0, 27 and 70 C at every corner |
| `make sequencing` | runs the supply-sequencing bench alone at every corner |
| `make crossings` | runs each block's short bench at the corner crossings, the monitor's junction case there, the loop at typ at 0 and 70 C, and the loop at slow_cold beside ss_passives_bcs for the settled leakage (design notes, sections 8.3 and 8.5) |
| `make vdd-fall` | runs the whole loop at typ and fast_hot with a 120 mV VDD fall in 10 us at 1.8 ms and prints the bias before it and its peak (design notes, section 8.6) |
| `make logic-sim` | runs the logic bench and the reset test on the RTL and the gate netlist |
| `make logic-flow` | places and routes the logic with the stock OpenROAD flow and prints its slack and routing violations |
| `make monte-carlo` | runs the model bench's block simulations at 0, 27 and 70 C, 20 fixed-seed mismatch samples of the plain case at each corner's own temperature and 20 of the junction case at 70 C, then 100,000 draws a corner of the bias error, the highest bias and the settled leakage, writes the error budget to `build/monte-carlo/budget.txt` (datasheet, section 1.1), and fails where more than 0.135 % of a corner's draws peak above 500 mV |
| `make plots` | renews the datasheet's figures in `doc/` from fresh loop and `ota_loop` runs and the runs of `make monte-carlo` |
| `make mismatch-slow-cold` | runs 20 fixed-seed mismatch samples of the whole loop at slow_cold and prints each sample's leakage ratio, highest bias, settling and decision at DONE (22.5 minutes on 8 cores in the run of 2026-12-24 at 00:41 UTC; results in the design notes, section 8.2) |
| `make mismatch-fast-hot` | the same at fast_hot and 70 C, where the ceiling is highest (design notes, section 8.2.1) |

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, the top level, and the generated logic netlist |
| `benches/` | ngspice testbenches, the well load and the IBIAS reference |
| `rtl/`, `tb/`, `flow/` | the control logic, its Icarus testbenches and their runner, its Yosys script, the netlist writer, and the OpenROAD flow's settings, constraints and script |
| `layout/` | the OTA's layout script, the script that draws its picture, and the picture |
| `signoff/` | the locked limits, the configuration, the pending list, and in `signoff/crossings/` the corner crossings for `make crossings` |
| `model/` | the error and noise model: its command bench, block decks, measurements, equations and Monte Carlo |
| `doc/` | the datasheet with its figures and the scripts that write its table and figures, the design notes and the design review table |
| `tests/` | pytest tests of the netlist writer, the logic bench's runner, the flow script and the model's measurement, equation and Monte Carlo code, with their cases, and the planted faults' patches in `tests/cases/` |
