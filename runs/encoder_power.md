# Hand figure of the encoder's supply current

The encoder's mean VDD current over a record is estimated as I = VDD x sum of C_n x r_n / T, where C_n is the capacitance of net n, r_n its rising transitions over the record and T the record's length. `python3 -m hakmatchcells.analysis.encoder_power` computes it from the extracted encoder, a record and the clock period. The encoder's bench measures the same current as idd_ua, and the two are meant to agree within a factor of 2.

## Result

The figures below were made at commit 3ca923a with

    python3 -m hakmatchcells.analysis.encoder_power build/signoff/flash4/netlists/encoder.spice --load 5f

on the encoder extracted with R and C by `signoff run signoff/flash4.toml` from the sources of that commit. The record is the bench's (`hakmatchcells.encoder.record()`), 271 words at 200 MHz (5 ns), at typ and VDD 1.2 V. The part `--load 5f` adds the bench's 5 fF on each of D3..D0. At this commit the gates have NMOS devices of 1.0/0.13 um and PMOS devices of 2.0/0.13 um, and the flip-flops 0.5/0.13 and 1.0/0.13 um.

| part | wiring | gates | drains and sources | total |
| --- | --- | --- | --- | --- |
| clock nodes (CKB, CKI of the four flip-flops) | 9.93 uA | 7.12 uA | 2.10 uA | 19.15 uA |
| data nets | 6.17 uA | 1.43 uA | 1.57 uA | 9.18 uA |
| stack nodes | 0.51 uA | 0.00 uA | 1.26 uA | 1.77 uA |
| output loads (5 fF each) | | | | 0.32 uA |
| all | 16.62 uA | 8.55 uA | 4.93 uA | 30.42 uA |

The hand figure is 30.4 uA. The clock nodes take 63% of it. They rise once every period whatever the data, and switch about 20 fF in each flip-flop, about half of it wiring. The data nets switch little on this record, because the majority stage removes every single flipped bit that is not next to the transition, so that most flipped words give the same code as the word before them. With each data net rising every second period, which is the most that logic changing once a period can do, the command prints 189.7 uA.

The first drawing (commit 2cdcccf, every cell at the flip-flop's sizes, the Gray and binary stages at the end of the row) gave 27.8 uA by the same command, against 30.6 uA from the bench at typ at commit 969b523 (`signoff sim signoff/flash4.toml encoder`), a ratio of 1.10.

Against the plan's Current budget, the line "encoder and registers" allows 0.20 mA. The encoder with its output register takes about 15% of that on this record, and stays under the line even at the most that the logic allows. The hand figure does not include short-circuit current, leakage or glitches, which the bench includes.

## Comparison with the bench

The bench gave idd_ua = 33.7 uA at typ on the same extracted netlist (`signoff run signoff/flash4.toml` at commit 3ca923a, with the configuration changes committed after it), against the hand figure of 30.4 uA. The ratio is 1.11, so the two agree well within the factor of 2 that the comparison must catch. The bench's figure is 3.3 uA higher, which short-circuit current, glitches and leakage, none of them in the hand figure, can account for. At slow_cold and fast_hot the bench gave 33.3 and 36.0 uA. All three lie at 17 to 18% of the 0.20 mA line.

## Method

The record is the bench's, `hakmatchcells.encoder.record()`: an up ramp of clean words from 0 to 15 ones, a down ramp from 14 to 0, and then every single flipped bit of every clean word (16 x 15). A test compares it with this construction written out. `--record FILE` takes another record, one word a line from Q01 on.

The window is the one over which the bench averages idd_ua: one period per word, from the first rising CLK edge with RST low. It opens on the first word with the register cleared. Each word is followed by the edge that takes its code into the register.

- Transitions come from the cells' logic over the record, from gates() of the encoder block. A flip-flop's Q changes one clock after its D. Its master nodes M1, M2 and M2B follow D, its slave nodes S1 and QB follow Q, and CLRB does not move inside the window because RST falls before it. The clock nodes CKB and CKI rise once a period.
- The majority's YB and the exclusive OR's NOR output NR follow the cell functions. The nodes between series devices (N1, N2, P1 and P2 of the cells) take the level of the nets that conducting devices join them to, and keep their charge while every such device is off. A node that an NMOS device pulls up is counted as a full swing.
- The logic has no delays, so glitches are not counted. All fifteen inputs switch together in the bench, so glitches in the majority and Gray stages can add to the bench's figure.
- Q01..Q15, CLK and RST are driven by the bench's ideal sources, which supply their charge. These nets are left out, together with the gates of the majority inputs and of the clock and clear inverters that sit on them.

The capacitance of a net is the sum of the extracted capacitors on any of its pieces (NET__*), plus the gates, drains and sources on it. A capacitor between two pieces of one net counts nowhere. A capacitor between two nets counts in full on each. Two nets that switch in opposite directions draw twice that charge, and two that switch together draw none. The doubling of the gate-drain overlap in an inverting gate is one case of this and is not counted.

## Device capacitances

The device capacitances come from one operating-point run of the kit's models (`runs/encoder_power/unit_caps.sp`, `mos_tt`, 27 C, pre_layout=0) at the flip-flop's sizes, sg13_lv_nmos 0.5/0.13 um and sg13_lv_pmos 1/0.13 um. We ran it with ngspice 45 from its folder with the kit's .spiceinit copied beside it (`PDK=ihp-sg13g2 ngspice -b unit_caps.sp`). Each figure is a trapezoidal mean over five points along a 0 to 1.2 V swing. For the gate, the five points lie on an inverter's switching path (gate at 0, 0.3, 0.6, 0.9 and 1.2 V with the drain at 1.2, 1.2, 0.6, 0 and 0 V). For the junctions, the device is off and its drain takes the same five levels. The gate figure is the model's cgg plus its overlap capacitances cgsol and cgdol. The junction figure is cjdbot + cjdsti + cjdgat.

| figure | sg13_lv_nmos 0.5/0.13 um | sg13_lv_pmos 1/0.13 um |
| --- | --- | --- |
| intrinsic gate (cgg) | 0.125 fF | 0.165 fF |
| gate overlap and fringe, both sides (cgsol + cgdol) | 0.487 fF | 0.706 fF |
| junction of an inner strip (nmos 0.095 um2 and 0.88 um, pmos 0.19 um2 and 1.38 um) | 0.101 fF | 0.172 fF |
| junction of an end strip (nmos 0.17 um2 and 1.68 um, pmos 0.34 um2 and 2.68 um) | 0.181 fF | 0.319 fF |

The command scales these per device from the extracted w, l, ad, pd, as and ps:

| coefficient | sg13_lv_nmos | sg13_lv_pmos |
| --- | --- | --- |
| intrinsic gate per area | 1.92 fF/um2 | 1.27 fF/um2 |
| overlap per side per width | 0.487 fF/um | 0.353 fF/um |
| junction per area | 1.00 fF/um2 | 0.493 fF/um2 |
| junction per perimeter | 0.006 fF/um | 0.057 fF/um |

A gate counts its intrinsic part and both overlaps, 1.48 fF for one inverter input. A drain or source counts its junction and the overlap on its side. The junction coefficients are fitted to the two strip shapes of each device and reproduce both. The split between area and perimeter has no meaning of its own. They hold for typ at 1.2 V only.
