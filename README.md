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
  ^   12 single,    ota + 2 x 2 Mohm  (monitor)   std cells,       |
  |   16 stacked    rhigh, cap_cmim               no clock         v
  |   (k = 4/3)                      comparator <- ceil_p/n      vhold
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

The tables give the figures of the specification's rows and of the project's own rows for the design review's findings. Every figure is from the schematic, because no block is drawn yet.

The figures come from `signoff run signoff/azowellbias.toml` on a clean clone on 2026-12-23, started at 05:38 UTC (15 minutes of wall time on 8 cores, SIGNOFF OPEN with 24 of 34 items passed). The loop figures are from the `loop` bench at typ (tt, 1.2 V, 3.3 V, 27 C), slow_cold (ss, 1.08 V, 3.0 V, 0 C) and fast_hot (ff, 1.32 V, 3.6 V, 70 C).

| Row | Limit | typ | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Settled leakage over its minimum | at most 1.5 | 1.125 | 1.160 | 1.116 | schematic, `loop` |
| Settled bias above VDD | none | 456.5 mV | 450.9 mV | 463.5 mV | schematic, `loop` |
| Highest bias above VDD | at most 500 mV | 463.3 mV | 457.2 mV | 470.7 mV | schematic, `loop` |
| Lowest bias above VDD after release | at least 0 mV | 0.44 mV | 0.63 mV | 0.38 mV | schematic, `loop` |
| Settling to 20 mV | at most 5 ms | 1.24 ms | 1.50 ms | 1.01 ms | schematic, `loop` |
| Ripple while holding | at most 20 mV | 4.38 mV | 3.88 mV | 4.73 mV | schematic, `loop` |
| Quiescent current, both supplies | at most 8 uA (typ only) | 3.54 uA | | | schematic, `loop` |
| Highest bias with IBIAS 3 % high | at most 500 mV | 477.1 mV | | | schematic, `loop` |
| Leakage ratio with IBIAS 3 % low | at most 1.5 | 1.171 | | | schematic, `loop` |
| Monitor null error at 70 C, worst of 20 samples | at most 80 mV | 0 mV (no crossing) | 34 mV | 0 mV (no crossing) | schematic, `monitor` |
| Monitor null error, crossing moved to 300 mV | at most 80 mV | 182 mV (missed) | 198 mV (missed) | 184 mV (missed) | schematic, `monitor` |
| OTA phase margin, differential loop | at least 55 deg | 73.6 deg | 83.5 deg | 64.2 deg | schematic, `ota_loop` |
| OTA phase margin, common-mode loop | at least 45 deg | 69.8 deg | 68.3 deg | 71.8 deg | schematic, `ota_loop` |
| Start-up, EN to DONE and the stage settled | at most 500 us | 183.5 us | 212.8 us | 550 us (missed) | schematic, `startup` |

The lowest bias after release is now within 1 mV of VDD, because the zero-bias switch holds VNW at VDD until release. At fast_hot the monitor signal at zero bias drives one transimpedance output to VSS, so the output common mode stays 343 mV from VCM and the stage never counts as settled; the loop still starts in the right direction there. The stretch rows are met at typ (leakage ratio 1.125 against 1.2, quiescent current 3.54 uA against 5 uA), and the leakage stretch row is met at every corner. No row of the model or of the logic's flow is measured yet.

| Project row | Limit | typ | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Lowest VNW - VDD with EN low (D1) | at least -10 mV | -0.002 mV | -0.005 mV | -0.024 mV | schematic, `loop` |
| Lowest VNW - VDD with VDDIO at 0 (D1) | at least -50 mV | -0.58 mV | -0.75 mV | -0.53 mV | schematic, `sequencing` |
| Highest bias, VDD stepped 120 mV in 10 us from the ceiling (D4) | at most 500 mV | 494.2 mV | 495.7 mV | 494.3 mV | schematic, `driver` |
| Driver regulation loop phase margin (D8) | at least 45 deg | 69.3 deg | 70.6 deg | 67.9 deg | schematic, `driver_loop` |
| DONE after the stage has settled (D3) | at least 10 us | 102.2 us | 100.7 us | -393 us (missed) | schematic, `startup` |

The loop's run time is not within the plan's budget of 6 minutes of CPU. In the same sign-off run each loop run took 11.8 minutes at typ, 10.2 at slow_cold and 14.9 at fast_hot of wall time, with eight runs sharing the eight cores. The design notes, section 8.1, record the solver settings and the circuit change that were tried.

Rows not met yet, and parts not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## 4 Use

The project needs the `signoff` command, ngspice 45 with the kit's OSDI models, Yosys with read_slang, Python 3 with pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make` | synthesises the logic to a standard-cell SPICE netlist and runs the whole loop at the typical corner, printing its figures |
| `make check` | runs `signoff run` on each configuration in `signoff/` and the pytest tests; this is what CI runs |
| `make characterise` | splits a sense unit into channel, junction, GIDL and gate current at 0, 27 and 70 C at every corner |
| `make sequencing` | runs the supply-sequencing bench alone at every corner |
| `make crossings` | runs each block's short bench at the corner crossings and the loop at typ at 0 and 70 C (design notes, section 8.3) |
| `make mismatch-slow-cold` | runs 20 fixed-seed mismatch samples of the whole loop at slow_cold and prints each sample's leakage ratio, highest bias, settling and decision at DONE (34 minutes on 8 cores in the run of 2026-12-23; results in the design notes, section 8.2) |

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, the top level, and the generated logic netlist |
| `benches/` | ngspice testbenches, the well load and the IBIAS reference |
| `rtl/`, `flow/` | the control logic, its Yosys script and the netlist writer |
| `signoff/` | the locked limits, the configuration, the pending list, and in `signoff/crossings/` the corner crossings for `make crossings` |
| `doc/` | design notes and the design review table |
| `tests/` | pytest tests of the netlist writer, with their cases |
