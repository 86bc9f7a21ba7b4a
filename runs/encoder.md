# Encoder bench

The encoder bench runs the extracted encoder (R and C) at typ, slow_cold and fast_hot. Ideal sources drive Q01 to Q15 with 50 ps edges, 2.0 ns after each rising CLK edge, and CLK at 200 MHz, with RST high for the first two clocks and 5 fF on each of D3 to D0. The record holds every clean word entered from below and from above and every single flipped bit of every clean word, 271 words. `python3 -m hakmatchcells.analysis.encoder_bench` strobes D3 to D0 100 ps before each rising edge and compares every word, one clock late, with the model (`hakmatchcells.encoder`), and also checks the two words that RST clears. An output between 0.3 and 0.9 V at the strobe counts as wrong.

The same record at 300 MHz, with the inputs still changing 2.0 ns after each rising edge, leaves the logic 1.33 ns. It is the bench encoder_300 of `signoff/flash4_full.toml`, outside CI, and its deck is written with `python3 -m hakmatchcells.encoder deck --rate 300`. Before commit 048dfb0 both records ran in one deck in CI. Each deck now runs at a largest step of 100 ps (runs/encoder_step/README.md).

## Result at 200 and 300 MHz, 100 ps step

`signoff sim signoff/flash4.toml encoder -j 3` on a copy of commit 048dfb0 with the 100 ps step of commit c7dad4b, and `make encoder-300` (`signoff sim signoff/flash4_full.toml encoder_300 -j 3`) at commit c7dad4b:

| corner | errors (200 MHz) | idd_ua (200 MHz) | errors (300 MHz) | idd_ua (300 MHz) |
| --- | --- | --- | --- | --- |
| typ | 0 | 33.8 | 0 | 50.6 |
| slow_cold | 0 | 33.4 | 0 | 50.1 |
| fast_hot | 0 | 36.2 | 0 | 53.6 |

The binding row encoder_errors and the stretch row encoder_errors_300 are met at every corner. The planted fault encoder_majority_bypassed, which joins Q08 to C08 in the generator and the schematic, is judged on encoder_errors_typ, the same figure at typ alone. In `signoff run signoff/flash4.toml -j 5` at commit 048dfb0 (50 ps step) it counted 16 wrong words and was caught, and the clean run simulated the encoder bench once at each corner, so the two rows share the typ run. With the fault patch applied to a copy at the 100 ps step, `signoff sim` counted 16 wrong words at every corner.

## Result with both rates in one deck, 50 ps step

`signoff run signoff/flash4.toml` at commit 3ca923a (the configuration with the encoder's rows, committed after it):

| corner | errors (200 MHz) | errors_300 | idd_ua |
| --- | --- | --- | --- |
| typ | 0 | 0 | 33.7 |
| slow_cold | 0 | 0 | 33.3 |
| fast_hot | 0 | 0 | 36.0 |

The binding row encoder_errors and the stretch row encoder_errors_300 are met at every corner. The supply current lies at 17 to 18% of the 0.20 mA that the plan's Current budget gives the encoder and its register, and it agrees with the hand figure from the extracted capacitance within a ratio of 1.11 at typ (runs/encoder_power.md). The planted fault encoder_majority_bypassed, which joins Q08 to C08 in the generator and the schematic, is caught in the same run: encoder_errors counts 16 wrong words at every corner.

## How 300 MHz was reached

The first drawing (commit 969b523) had every cell at the flip-flop's sizes, NMOS 0.5/0.13 um and PMOS 1.0/0.13 um, and the Gray and binary stages and the register at the right end of the row. `signoff sim signoff/flash4.toml encoder -j 3` gave:

| corner | errors (200 MHz) | errors_300 | idd_ua |
| --- | --- | --- | --- |
| typ | 0 | 21 | 30.6 |
| slow_cold | 0 | 37 | 30.4 |
| fast_hot | 0 | 0 | 32.2 |

In each wrong word that we looked at (the first eight at typ and at slow_cold), D0, and in some D1 too, still held the value of the word before, so the end of the XOR chain was late. On the path from Q02 to B0 at typ (a transition from 1 to 2 ones, measured with ngspice, outside signoff, in a copy of the bench's deck) the majority took 240 ps, the two NAND2 stages 320 ps and the two XOR2 stages 700 ps, and B0 settled 74 ps before the clock edge. The corrected bits ran on channel tracks across most of the row and carried 15 to 42 fF of wiring each, C02 and C04 the most.

- The Gray and binary stages and the register moved to the middle of the row, beside the majority of bit 8, with each term beside the later of its inputs. The wiring of the corrected bits fell to 14 to 17 fF for C02, C04 and C08. On that state, not committed, the bench's 300 MHz transient alone (run with ngspice, outside signoff, on the extracted netlist) gave 4 wrong words at typ and 26 at slow_cold.
- The gates then took the widest devices that the row holds, NMOS 1.0/0.13 um and PMOS 2.0/0.13 um, which changes no cell's outline. The flip-flop kept its sizes. On this state (commit 3ca923a) the same run outside signoff gave no wrong word at typ or slow_cold, and the signoff run above confirms it at every corner. The gates' own delays fell by a factor of 1.3 to 1.6 (runs/cells/README.md), and the supply current rose by about 3 uA.

The margin at 300 MHz is small. With the inputs changing later than 2.0 ns after the edge, the same run outside signoff at slow_cold on the netlist of commit 3ca923a gave 4 wrong words at 2.3 ns, 25 at 2.5 ns, 80 at 2.7 ns and 82 at 2.9 ns. The slowest path of the record therefore needs between 1.03 and 1.33 ns at slow_cold, including the flip-flop's setup time (20 ps, runs/dff_timing/README.md). At 200 MHz the same path leaves more than 1.6 ns of the period.

## Cost

With both records in one deck, one run took about 12 minutes on one core, about 7 for the 200 MHz record and 5.5 for the 300 MHz one, measured from the output files of the signoff run at 3ca923a while eight runs shared the machine. CI now runs the 200 MHz record at three corners and the fault's record at typ, four runs. At the 100 ps step the 200 MHz record costs about 413 core-s at typ, against 541 at 50 ps on the same load (runs/encoder_step/README.md), and the three 300 MHz runs of `make encoder-300` took 1084 core-s together. runs/budget.md counts the encoder's share of CI.
