# azowellbias

azowellbias is an adaptive n-well bias generator for the always-on domain of a low-power radio on IHP SG13G2. It drives the n-well of its own sense devices and of the radio's retained logic (VNW) between VDD and VDD + 0.5 V, to the reverse bias of least leakage. A leakage-component monitor compares an array of single off sg13_lv PMOS devices with an array of stacked off pairs in the driven well. A fully differential transimpedance stage and a hysteretic comparator turn the difference into a direction, and asynchronous standard-cell logic steers a current-starved charge pump. The pump sets a hold voltage on a capacitor to VDD, and an sg13_hv PMOS driver from VDDIO regulates VNW to it. A second comparator stops the well at a ceiling of VDD + 455 mV, where the kit's devices leak least at nearly every corner. No clock and no trim are used.

## 1 Block diagram

```
            VDD  VDDIO                                   EN    IBIAS
             |     |                                      |      |
   +---------+-----+--------------------------------------+------+------+
   | bias_network: IBIAS mirrors, VCM, up-bias, start-up done (DONE)     |
   +---+------------+----------------+---------------+------------+-----+
       |            |                |               |            |
 VNW->sense_array->transimpedance->comparator->bias_control->charge_pump
  ^   64 single,    ota + 2 x 2 Mohm  (monitor)   std cells,       |
  |   110 stacked   rhigh, cap_cmim,              no clock         v
  |   (k = 55/32)   overload clamp   comparator <- ceil_p/n      vhold
  |                                  (ceiling)       |             |
  +------------------------------------------------ well_driver <--+
                                     10 pF hold to VDD, PI regulator,
                                     1:60 hv PMOS from VDDIO, 500 nA sink,
                                     fast pull-down, zero-bias switch held
                                     until the regulator carries the well,
                                     ceiling shift, FLOOR
```

## 2 Ports

The top cell `azowellbias` (spice/azowellbias.spice) has the ports below.

| Port | Type | Range | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | core supply |
| VDDIO | supply | 3.0 to 3.6 V | supply of the well driver and the pump output |
| VSS | ground | 0 V | ground and substrate |
| EN | input | 0 or VDD | high runs the loop, low holds VNW at VDD |
| IBIAS | current input | 250 nA sunk, 3 % tolerance | must track the kit's rppd sheet resistance, because the ceiling is IBIAS times an rppd resistor |
| VNW | output | VDD to VDD + 0.5 V | well bias |
| READY | output | 0 or VDD | high once the loop holds its bias, or rests at the floor |

## 3 Results

The tables give the figures of the specification's rows and of the project's own rows for the design review's findings. The OTA is drawn (`layout/ota.py`, picture in `layout/ota.png`), and every bench that contains it simulates its extracted layout with wiring capacitance. The other blocks are simulated from their schematics.

The figures come from the clean-clone run of `.ci/run` on 2026-12-24, started at 03:18 UTC, whose `make check` ran every row: 19.1 minutes of wall time on 8 cores and 106.9 minutes of user CPU (`/usr/bin/time`), ending SIGNOFF OPEN for `signoff/azowellbias.toml` with 46 of 47 rows met (the open row is the model's, not built yet) and its two planted faults caught, and SIGNOFF PASS for `signoff/ota.toml` with its planted layout fault caught. Every figure in the tables agrees with that run to the digits given. The loop figures are from the `loop` bench at typ (tt, 1.2 V, 3.3 V, 27 C), slow_cold (ss, 1.08 V, 3.0 V, 0 C) and fast_hot (ff, 1.32 V, 3.6 V, 70 C).

| Row | Limit | typ | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Settled leakage over its minimum | at most 1.5 | 1.128 | 1.030 | 1.113 | schematic, extracted OTA, `loop` |
| Settled bias above VDD | none | 456.4 mV | 450.8 mV | 463.5 mV | schematic, extracted OTA, `loop` |
| Highest bias above VDD | at most 500 mV | 463.2 mV | 457.2 mV | 470.6 mV | schematic, extracted OTA, `loop` |
| Lowest bias above VDD after release | at least 0 mV | 8.08 mV | 7.82 mV | 8.77 mV | schematic, extracted OTA, `loop` |
| Settling to 20 mV | at most 5 ms | 1.20 ms | 1.45 ms | 0.97 ms | schematic, extracted OTA, `loop` |
| Ripple while holding | at most 20 mV | 4.40 mV | 5.98 mV | 4.77 mV | schematic, extracted OTA, `loop` |
| Quiescent current, both supplies | at most 8 uA (typ only) | 3.89 uA | | | schematic, extracted OTA, `loop` |
| Highest bias with IBIAS 3 % high | at most 500 mV | 477.0 mV | | | schematic, extracted OTA, `loop` |
| Leakage ratio with IBIAS 3 % low | at most 1.5 | 1.175 | | | schematic, extracted OTA, `loop` |
| Monitor null error at 70 C, worst of 20 samples | at most 80 mV | 0 mV (no crossing) | 26.2 mV | 0 mV (no crossing) | schematic, extracted OTA, `monitor` |
| OTA phase margin, differential loop | at least 55 deg | 70.1 deg | 80.0 deg | 60.5 deg | extracted OTA, `ota_loop` |
| OTA phase margin, common-mode loop | at least 45 deg | 54.1 deg | 50.2 deg | 59.6 deg | extracted OTA, `ota_loop` |
| Start-up, EN to DONE and the stage settled, from the latched state | at most 500 us | 183.5 us | 212.8 us | 156.7 us | schematic, extracted OTA, `startup` |

The leakage stretch row is met at every corner and the quiescent stretch row at typ. The settled leakage is the reference device's signed drain and well current, less the drain junction that both carry, averaged over whole ripple periods (design review E6). No row of the model is measured yet.

The logic's rows are below. The bench and the reset test run in Icarus on the RTL and on the gate netlist that the loop simulates, and their counts are summed. The flow is the stock OpenROAD flow on the RTL, timed at the slow and fast Liberty corners with a 5 % derate (design notes, section 10).

| Row | Limit | Figure | Source |
|---|---|---|---|
| Logic bench, failed checks (of 334164 on each view) | 0 | 0 | RTL and gate netlist, `logic_sim` |
| Outputs unknown after reset and after EN low (bits, of 400 on each view) | 0 | 0 | RTL and gate netlist, `logic_sim` |
| Worst setup slack, slow and fast corners | at least 0 ns | 298.56 ns | routed layout, `logic_flow` |
| Worst hold slack, slow and fast corners | at least 0 ns | 199.93 ns | routed layout, `logic_flow` |
| Detailed-router violations | 0 | 0 | routed layout, `logic_flow` |

The table below gives the project's own rows.

| Project row | Limit | typ | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Monitor null error, crossing moved to 300 mV by junction current drawn from the well and split as the kit splits it, worst of 20 samples (C2, D6, E3) | at most 80 mV | 29.2 mV | 25.9 mV | 37.9 mV | schematic, extracted OTA, `monitor` |
| Whole loop at 70 C in the same case: settled bias against the crossing (D5) | at most 80 mV | 11.8 mV | 0.4 mV | 18.7 mV | schematic, extracted OTA, `loop` |
| Same case: ripple, settling, READY (D5) | 20 mV, 5 ms, high | 2.27 mV, 0.79 ms, high | 6.78 mV, 1.00 ms, high | 3.01 mV, 0.62 ms, high | schematic, extracted OTA, `loop` |
| Same case: lowest VNW - VDD with EN low, and from release (E2) | at least -10 and 0 mV | -1.06, 8.93 mV | -0.11, 9.17 mV | -6.46, 8.75 mV | schematic, extracted OTA, `loop` |
| Lowest VNW - VDD with EN low (D1) | at least -10 mV | -0.002 mV | -0.002 mV | -0.036 mV | schematic, extracted OTA, `loop` |
| Lowest VNW - VDD with VDDIO at 0 (D1) | at least -50 mV | -0.12 mV | -0.16 mV | -0.14 mV | schematic, extracted OTA, `sequencing` |
| Up-bias at DONE, and the decision there (D2) | up | 2.10 nA, up | 1.90 nA, up | 2.36 nA, up | schematic, extracted OTA, `loop` |
| DONE after the stage has settled, latched start (D3) | at least 10 us | 97.6 us | 103.7 us | 66.1 us | schematic, extracted OTA, `startup` |
| Output common mode against VCM at DONE, latched start (D3) | at most 100 mV | 5.5 mV | 6.7 mV | 4.7 mV | schematic, extracted OTA, `startup` |
| Plain start: EN to DONE and the stage settled, DONE margin, common mode (D3) | 500 us, 10 us, 100 mV | 183.5 us, 116.5 us, 5.5 mV | 212.8 us, 119.3 us, 6.7 mV | 156.7 us, 113.2 us, 4.7 mV | schematic, extracted OTA, `loop` |
| Driver floor above VDD (R5) | at least 0 mV | 4.34 mV | 4.27 mV | 4.56 mV | schematic, `driver` |
| Excursion for a 100 mV VDD fall in 50 us, and for a 100 mV VDDIO rise | 40 and 20 mV | 6.50, 0.11 mV | 6.35, 0.12 mV | 6.85, 0.12 mV | schematic, `driver` |
| Highest bias, VDD stepped 120 mV in 10 us from VDD + 480 mV (D4, E1) | at most 500 mV | 492.8 mV | 492.6 mV | 493.3 mV | schematic, `driver` |
| Driver alone with the junction case's load from VNW at 70 C: lowest VNW - VDD with EN low, and from release (E2) | at least -10 and 0 mV | -1.11, 8.91 mV | -0.22, 9.19 mV | -6.28, 8.65 mV | schematic, `driver_release` |
| Driver regulation loop phase margin (D8) | at least 45 deg | 65.9 deg | 67.8 deg | 63.2 deg | schematic, `driver_loop` |
| Pump up and down currents matched | at most 10 % | 0.06 % | 0.04 % | 0.26 % | schematic, `pump` |
| Swept reference minimum against a DC sweep (D9) | at most 2 % | 0.005 % | 0.018 % | 0.004 % | schematic, `reference` |
| Comparator hysteresis, delay at 5 mV overdrive (R1) | 1 mV, 5 us | 0.60 mV, 4.38 us | 0.58 mV, 4.85 us | 0.56 mV, 3.50 us | schematic, `comparator` |
| OTA open-loop gain | at least 60 dB | 76.5 dB | 77.6 dB | 63.4 dB | extracted OTA, `ota_open` (`signoff/ota.toml`) |

The comparator's offset sigma over 20 samples at typ is 0.61 mV (at most 1 mV). Array A carries 25.4 to 25.9 nA at slow 70 C at the top of the range over the 20 samples of the `null_error` row, against the specification's 20 nA.

A 120 mV VDD fall in 10 us at 1.8 ms in the whole loop (`make vdd-fall`) is given in the design notes, section 8.6, and the corner crossings in section 8.3.

**Run time.** In that run each 2.1 ms loop run took 6.0 minutes at typ, 3.8 at slow_cold and 7.6 at fast_hot of wall time, 5.7 and 5.9 for the IBIAS ends, and each 1.6 ms run of the junction case 7.2, 4.6 and 10.2, with eight runs sharing the eight cores. Four of the eight runs are over the plan's budget of 6 minutes of CPU for a loop run, which stays open in `signoff/pending` (design notes, section 8.1). The whole of `.ci/run` took 106.9 minutes of user CPU, within the 160 that CI may use on a two-core machine. The analog benches took 179.6 minutes in the clean-clone run of 01:10 UTC on the machine of that day, so the margin depends on the machine (design notes, section 8.1.1).

Rows not met yet, and parts not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## 4 Use

The project needs the `signoff` command, ngspice 45 with the kit's OSDI models, Yosys with read_slang, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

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
| `make mismatch-slow-cold` | runs 20 fixed-seed mismatch samples of the whole loop at slow_cold and prints each sample's leakage ratio, highest bias, settling and decision at DONE (22.5 minutes on 8 cores in the run of 2026-12-24 at 00:41 UTC; results in the design notes, section 8.2) |

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, the top level, and the generated logic netlist |
| `benches/` | ngspice testbenches, the well load and the IBIAS reference |
| `rtl/`, `tb/`, `flow/` | the control logic, its Icarus testbenches and their runner, its Yosys script, the netlist writer, and the OpenROAD flow's settings, constraints and script |
| `layout/` | the OTA's layout script, the script that draws its picture, and the picture |
| `signoff/` | the locked limits, the configuration, the pending list, and in `signoff/crossings/` the corner crossings for `make crossings` |
| `doc/` | design notes and the design review table |
| `tests/` | pytest tests of the netlist writer, the logic bench's runner and the flow script, with their cases, and the planted faults' patches in `tests/cases/` |
