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

The kit's junction current is not negligible at 70 C, but a crossing falls inside the range only at slow_cold and 70 C, at 495 mV, where leakage at the crossing is 1.006 times the minimum. Everywhere else the channel current dominates up to 500 mV and the least leakage lies at the top of the range, so the loop must rest at the ceiling. Gate tunnelling from the drain overlap is the largest non-channel part at 0 and 27 C, and it does not depend on the well bias. GIDL is small.

## 2 Choice of k

The stacked pair suppresses the channel current only about three times, not the ten or more assumed in the plan, because the kit's 0.13 um device has strong drain-induced barrier lowering. Gate current flows equally in both arrays and lowers I_A/I_B further at cold, to 1.12 at slow_cold and 0 C.

k was fixed at 4/3 (twelve single units against sixteen stacked ones). This is the ratio that nulls at equal channel and junction current for the stacked channel factor of about 2 found at slow_cold and 70 C, where the only crossing lies. There the null falls 30 mV below the crossing (k = 3/2 gave 90 mV, k = 1.2 gave no null). At every corner at 27 and 70 C k stays below the lowest stack factor, so no false null lies in the range. At 0 C a false null exists for any k above 1.12 (at 275 mV for slow_cold), because gate current dominates both arrays. It is overridden by the up-bias current of about 2 nA, which is far above the array difference there (a few pA), so the loop goes to the ceiling, which is the correct rest at cold.

k cannot be kept below half of the lowest stack factor, as the plan asked, because that would put k under 1, where the junction current cancels and the monitor can never null.

## 3 Sense array and mirrors

Sense drains sit on the NMOS mirror diodes at 0.05 to 0.15 V. Every cascode gate is tied to VCM, so each cascode runs with VDS equal to its VGS at the transimpedance input. A first version biased the NMOS cascodes from a long diode fed by 25 nA. At fast_hot and 70 C that diode sat at only 0.12 V, the output devices were driven into triode and the copies fell to a third of the sense current (448 nA against 1241 nA). Tying the cascode gates to VCM fixed it: the copies now follow the ideal difference within a few percent at typ and fast_hot (open-loop check at 70 C, `signoff sim` of a scratch deck).
