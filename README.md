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
  ^   60 single,    ota + 2 x 2 Mohm  (monitor)   std cells,       |
  |   110 stacked   rhigh, cap_cmim,              no clock         v
  |   (k = 11/6)    overload clamp   comparator <- ceil_p/n      vhold
  |                                  (ceiling)       |             |
  +------------------------------------------------ well_driver <--+
                                     10 pF hold to VDD, PI regulator,
                                     1:60 hv PMOS from VDDIO, 500 nA sink,
                                     pull-down pair, zero-bias switch,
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

The figures come from `signoff run signoff/azowellbias.toml` on 2026-12-23, started at 10:28 UTC (23 minutes of wall time on 8 cores, SIGNOFF OPEN with 34 of 40 rows met; the six open rows are the model's and the logic's, not built yet). The loop figures are from the `loop` bench at typ (tt, 1.2 V, 3.3 V, 27 C), slow_cold (ss, 1.08 V, 3.0 V, 0 C) and fast_hot (ff, 1.32 V, 3.6 V, 70 C). `signoff run signoff/ota.toml` passes DRC, LVS and its row in the same state of the project.

| Row | Limit | typ | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Settled leakage over its minimum | at most 1.5 | 1.125 | 1.155 | 1.116 | schematic, extracted OTA, `loop` |
| Settled bias above VDD | none | 456.5 mV | 450.9 mV | 463.5 mV | schematic, extracted OTA, `loop` |
| Highest bias above VDD | at most 500 mV | 463.3 mV | 457.2 mV | 470.7 mV | schematic, extracted OTA, `loop` |
| Lowest bias above VDD after release | at least 0 mV | 0.44 mV | 0.63 mV | 0.24 mV | schematic, extracted OTA, `loop` |
| Settling to 20 mV | at most 5 ms | 1.24 ms | 1.50 ms | 1.01 ms | schematic, extracted OTA, `loop` |
| Ripple while holding | at most 20 mV | 4.39 mV | 3.89 mV | 4.74 mV | schematic, extracted OTA, `loop` |
| Quiescent current, both supplies | at most 8 uA (typ only) | 3.67 uA | | | schematic, extracted OTA, `loop` |
| Highest bias with IBIAS 3 % high | at most 500 mV | 477.1 mV | | | schematic, extracted OTA, `loop` |
| Leakage ratio with IBIAS 3 % low | at most 1.5 | 1.171 | | | schematic, extracted OTA, `loop` |
| Monitor null error at 70 C, worst of 20 samples | at most 80 mV | 0 mV (no crossing) | 48.4 mV | 0 mV (no crossing) | schematic, extracted OTA, `monitor` |
| OTA phase margin, differential loop | at least 55 deg | 70.1 deg | 80.0 deg | 60.5 deg | extracted OTA, `ota_loop` |
| OTA phase margin, common-mode loop | at least 45 deg | 54.1 deg | 50.2 deg | 59.6 deg | extracted OTA, `ota_loop` |
| Start-up, EN to DONE and the stage settled | at most 500 us | 183.5 us | 212.8 us | 156.7 us | schematic, extracted OTA, `startup` |

The leakage stretch row is met at every corner and the quiescent stretch row at typ. No row of the model or of the logic's flow is measured yet.

The table below gives the project's own rows.

| Project row | Limit | typ | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Monitor null error, crossing moved to 300 mV (C2, D6) | at most 80 mV | 8.7 mV | 0.6 mV | 2.6 mV | schematic, extracted OTA, `monitor` |
| Whole loop at 70 C, crossing moved to 300 mV: settled bias against it (D5) | at most 80 mV | 8.5 mV | 0.4 mV | 2.4 mV | schematic, extracted OTA, `loop` |
| Same case: ripple, settling, READY (D5) | 20 mV, 5 ms, high | 2.33 mV, 0.89 ms, high | 2.74 mV, 1.05 ms, high | 2.33 mV, 0.70 ms, high | schematic, extracted OTA, `loop` |
| Lowest VNW - VDD with EN low (D1) | at least -10 mV | -0.013 mV | -0.012 mV | -0.171 mV | schematic, extracted OTA, `loop` |
| Lowest VNW - VDD with VDDIO at 0 (D1) | at least -50 mV | -0.59 mV | -0.75 mV | -0.68 mV | schematic, extracted OTA, `sequencing` |
| Up-bias at DONE, and the decision there (D2) | up | 2.10 nA, up | 1.90 nA, up | 2.36 nA, up | schematic, extracted OTA, `loop` |
| DONE after the stage has settled (D3) | at least 10 us | 97.4 us | 103.6 us | 66.2 us | schematic, extracted OTA, `startup` |
| Output common mode against VCM at DONE (D3) | at most 100 mV | 5.5 mV | 6.7 mV | 4.8 mV | schematic, extracted OTA, `startup` |
| Highest bias, VDD stepped 120 mV in 10 us from the ceiling (D4) | at most 500 mV | 494.2 mV | 495.7 mV | 494.3 mV | schematic, `driver` |
| Driver regulation loop phase margin (D8) | at least 45 deg | 69.3 deg | 70.6 deg | 67.9 deg | schematic, `driver_loop` |
| Swept reference minimum against a DC sweep (D9) | at most 2 % | 0.58 % | 0.12 % | 0.04 % | schematic, `reference` |
| OTA open-loop gain | at least 60 dB | 76.5 dB | 77.6 dB | 63.4 dB | extracted OTA, `ota_open` (`signoff/ota.toml`) |

Array A carries 23.7 to 24.4 nA at slow 70 C at the top of the range over the 20 mismatch samples of the `null_error` row, against the specification's 20 nA.

The loop's run time is not within the plan's budget of 6 minutes of CPU. In the same sign-off run each 5 ms loop run took 11.0 minutes at typ, 8.8 at slow_cold and 14.8 at fast_hot of wall time, with eight runs sharing the eight cores. The design notes, section 8.1, record the solver settings and the circuit change that were tried.

Rows not met yet, and parts not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## 4 Use

The project needs the `signoff` command, ngspice 45 with the kit's OSDI models, Yosys with read_slang, Python 3 with pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make` | synthesises the logic to a standard-cell SPICE netlist and runs the whole loop at the typical corner, printing its figures |
| `make layout` | draws the OTA into `build/gds/ota.gds` from the kit's PCells; `make layout-image` renews `layout/ota.png` from it |
| `make check` | runs `signoff run` on each configuration in `signoff/` (the whole IP, and the drawn OTA's DRC, LVS and row) and the pytest tests; this is what CI runs |
| `make characterise` | splits a sense unit into channel, junction, GIDL and gate current at 0, 27 and 70 C at every corner |
| `make sequencing` | runs the supply-sequencing bench alone at every corner |
| `make crossings` | runs each block's short bench at the corner crossings and the loop at typ at 0 and 70 C (design notes, section 8.3) |
| `make mismatch-slow-cold` | runs 20 fixed-seed mismatch samples of the whole loop at slow_cold and prints each sample's leakage ratio, highest bias, settling and decision at DONE (27 minutes on 8 cores in the run of 2026-12-23 at 11:44 UTC; results in the design notes, section 8.2) |

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, the top level, and the generated logic netlist |
| `benches/` | ngspice testbenches, the well load and the IBIAS reference |
| `rtl/`, `flow/` | the control logic, its Yosys script and the netlist writer |
| `layout/` | the OTA's layout script, the script that draws its picture, and the picture |
| `signoff/` | the locked limits, the configuration, the pending list, and in `signoff/crossings/` the corner crossings for `make crossings` |
| `doc/` | design notes and the design review table |
| `tests/` | pytest tests of the netlist writer, with their cases, and the planted faults' patches in `tests/cases/` |
