# Latch decisions at tt and slow_cold

This report covers the first latch, up to commit 19a0432 and its tail study. The latch of the second revision, with input devices of 16 um2, and the Monte Carlo of the latch alone are in study.md beside this file.

The decks beside this file clock the latch cell at 200 MHz with a 1.0 V input common mode, VDD at 1.2 V and 5 fF on Q and on QB. The input steps while CLK is low. Each deck takes a corner file and a netlist file after it on the ngspice command line:

| file | holds |
| --- | --- |
| `tt.sp` | `mos_tt` at 27 C |
| `slow_cold.sp` | `mos_ss` at -40 C |
| `schematic.sp` | the netlist of the hand-written schematic, `build/spice/latch.spice` (`make views netlists`) |
| `extracted.sp` | the extracted netlist with R and C, `build/signoff/flash4/netlists/latch.spice` (`signoff run signoff/flash4.toml --only drc,lvs,pex`) |

The res, cap and hbt settings of the slow_cold corner have nothing to act on here, because the cell holds only MOS devices and the extracted R and C are fixed values. Every figure below was run on the cell of commit 19a0432 (tail 2/0.25 um, shielded input feeds) with ngspice 45, from this folder, with the kit's .spiceinit copied beside the decks and `set num_threads=1` added to it, for example:

    PDK=ihp-sg13g2 ngspice -b latch_decision.sp tt.sp schematic.sp

Mismatch is not included.

## Function and decision time

`latch_decision.sp` holds RST high for the first nanosecond, then takes one decision at each rising edge of CLK at +5, -5, +1 and -1 mV (INP - INN), so that Q changes at every decision. RST is raised once more while CLK is low and Q is high. The decision time runs from CLK crossing 0.6 V to Q crossing 0.6 V.

| case | Q after it | tt, schematic | tt, extracted | slow_cold, schematic | slow_cold, extracted |
| --- | --- | --- | --- | --- | --- |
| RST high, CLK low | 0 V (QB 1.2 V) | | | | |
| +5 mV | 1.2 V | 685 ps | 1024 ps | 775 ps | 1110 ps |
| -5 mV | 0 V | 755 ps | 1304 ps | 852 ps | 1432 ps |
| +1 mV | 1.2 V | 724 ps | 1126 ps | 889 ps | 1266 ps |
| -1 mV | 0 V | 1045 ps | 1511 ps | 987 ps | 1690 ps |
| RST high, CLK low, after Q = 1 | 0 V (QB 1.2 V) | | | | |

Q ends in the state of the second column in all four runs. Q falls one gate later than it rises, because a falling Q waits for QB to rise first. The extracted decisions at -1 mV end 0.94 ns (tt) and 0.76 ns (slow_cold) before CLK falls.

## Decisions from either state of the SR latch

`latch_threshold.sp` precedes each test cycle by a cycle at -100 mV before a positive test and at +100 mV before a negative one, so that every test has to move Q. Q is read just before the next rising edge of CLK.

| test | tt, schematic | tt, extracted | slow_cold, schematic | slow_cold, extracted |
| --- | --- | --- | --- | --- |
| +0.05 mV after Q low | 1.2 V | 1.2 V | 1.2 V | 1.2 V |
| -0.05 mV after Q high | 0 V | 1.2 V (wrong) | 0 V | 1.2 V (wrong) |
| +0.2 mV after Q low | 1.2 V | 1.2 V | 1.2 V | 1.2 V |
| -0.2 mV after Q high | 0 V | 1.2 V (wrong) | 0 V | 1.2 V (wrong) |
| +1 mV after Q low | 1.2 V | 1.2 V | 1.2 V | 1.2 V |
| -1 mV after Q high | 0 V | 0 V | 0 V | 0 V |
| +2 mV after Q low | 1.2 V | 1.2 V | 1.2 V | 1.2 V |
| -2 mV after Q high | 0 V | 0 V | 0 V | 0 V |

The schematic decides every test correctly from either state at both corners. The extracted netlist decides 1 mV and more correctly, and keeps Q high at -0.05 and -0.2 mV at both corners, because its threshold lies near -0.5 mV (below).

## Threshold

`latch_offset.sp` finds the input at which Q changes by bisection, 11 halvings of +-3 mV, once after a cycle that leaves Q low and once after one that leaves Q high.

| netlist | corner | threshold after Q low | threshold after Q high |
| --- | --- | --- | --- |
| schematic | tt | 0.00 mV | 0.00 mV |
| extracted | tt | -0.523 mV | -0.558 mV |
| schematic | slow_cold | 0.00 mV | 0.00 mV |
| extracted | slow_cold | -0.292 mV | -0.344 mV |

The tail sets a trade between speed and this systematic offset. A copy of this cell with the tail of 1/0.5 um that the cell had at commit a67f53d (generator default and schematic changed, built and extracted from the copy) gives -0.139 and -0.174 mV at tt after extraction, and the cell of commit a67f53d took 1.65 to 2.16 ns to decide at tt after extraction, which left 0.34 ns before CLK falls at -1 mV. In the comparator the latch sees the preamplifier's gain of 2 to 3.7 in front of it, so the faster tail costs about 0.2 mV of systematic offset at the comparator's input, which is the same for every comparator of the converter and so moves no code width (the comparator_offset_systematic row of signoff/flash4.toml holds it within 0.5 mV).

The study below ran on the cell of commit a67f53d, whose INP and INN feeds were not yet shielded, and its tail of 1/0.5 um. There, the same deck at tt on two copies of the extracted netlist shows where the offset comes from. With every resistor at 1 mOhm the thresholds were -0.083 and -0.107 mV, and with every capacitor at 1e-24 F they were both -0.001 mV:

    awk '/^R/{$4="1m"} {print}' ../../build/signoff/flash4/netlists/latch.spice > no_r.spice
    awk '/^C/{$4="1e-24"} {print}' ../../build/signoff/flash4/netlists/latch.spice > no_c.spice

The systematic offset of the extracted cell was therefore a capacitance imbalance. The capacitors of that extracted netlist added up to 40.97 fF on DN and 40.90 fF on DP, and most of the difference is to VSS, although the Metal2, Metal3 and Metal4 of the two nets have equal areas. Magic also lumps each net's capacitance on four nodes of its resistor network, and these nodes do not lie at mirrored places on DP and DN, so the resistance of the two nets adds part of the offset.

## DP and DN at the top of their stacks

This study ran on the previous cell (commit 74a9b8f), in which DP and DN drove the SR latch without inverters. It is the reason why SPB and SNB now drive the device at the foot of their NAND stacks. `latch_top_stack.spice` is that netlist with DP and DN at the top of their NAND stacks (next to Q and QB), as the latch was first specified, and `latch_threshold_top_stack.sp` runs it with its own corner and netlist lines.

| test | Q after it |
| --- | --- |
| +1, +5, +10 mV after Q low | 0 V (wrong) |
| -1, -5, -10 mV after Q high | 1.2 V (wrong) |
| +15, +20 mV after Q low | 1.2 V |
| -15, -20 mV after Q high | 0 V |

With Q low, the channel under DP reached VSS through the QB device, which is on. Under DN it floated near VDD, because the Q device below it is off. DP then carried more load than DN, and the latch kept its last decision for inputs up to 10 mV. At the foot of the stack both channels reach VSS in either state.
