# Checks of the CMOS row cells

The six row cells of `hakmatchcells.cells.cmos` pass the kit's DRC deck, LVS and extraction, both alone and in every ordered pair side by side. Every cell does its function on its extracted netlist at typ, slow_cold and fast_hot. The figures below come from commit 3ca923a, at which the gates took the widest devices that the row holds (NMOS 1.0/0.13 um, PMOS 2.0/0.13 um) and the flip-flop kept NMOS 0.5/0.13 um and PMOS 1.0/0.13 um. The first drawing, with every cell at the flip-flop's sizes, passed the same checks at commit 6cb77d2 with gate delays 1.3 to 1.6 times those below.

## Sign-off

    make views netlists
    signoff run signoff/flash4.toml --only drc,lvs,pex -j 3

The run passed drc, lvs and pex for every drawn cell of the configuration, the six row cells and the encoder among them, and `signoff run signoff/flash4.toml --only rebuilt` passed the committed views. Extraction gives these wiring capacitances (figure CELL.wiring_fF).

| cell | wiring (fF) |
| --- | --- |
| inverter | 1.7 |
| nand2 | 2.8 |
| nor2 | 3.0 |
| maj3 | 8.5 |
| xor2 | 7.2 |
| dff | 20.6 |

## Abutment

`abut.py` places every ordered pair of the six cells (36 pairs, each cell also beside itself) side by side, unmirrored, in one layout with 4 um between the pairs. It writes a configuration beside it, which the kit's deck judges through signoff.

    python3 runs/cells/abut.py /tmp/abut
    cd /tmp/abut && signoff run signoff/abutment.toml --only drc -j 3

The run passed with no violation. The same layout with the right cell of each pair moved 0.45 um into the left one fails Act.b and Cnt.b, so the run does see the joints. Rows that share a rail, one of them mirrored, were not tried, because the row frame does not promise them.

## Function

`check.py` drives each cell's extracted netlist (build/extracted/CELL.spice, from `signoff extract`) in ngspice. The inputs step through every combination in Gray order, so that one input changes at each step, with 50 ps edges every 2 ns. The output carries 10 fF. A sample 0.2 ns before each change must lie above 1.08 V or below 0.12 V, as the cell's function asks. Each delay runs from the input at half supply to the output at half supply. The flip-flop sees CLK at 200 MHz and a sequence that clears it, captures a 1, holds it while D falls with CLK high and pulses with CLK low, captures a 0, and is cleared once with CLK high and once with CLK low, each time followed by a capture.

    signoff extract signoff/flash4.toml inverter nand2 nor2 maj3 xor2 dff
    python3 runs/cells/check.py --corner typ slow_cold fast_hot --out /tmp/cellcheck -j 3

The mean supply current is the current from VDD averaged over the whole run, with its input edges and the 10 fF load.

| cell | corner | result | worst delay (ps) | cause | mean supply current (uA) |
| --- | --- | --- | --- | --- | --- |
| inverter | typ | pass | 39 | A to fall at 2.00 ns | 2.81 |
| inverter | slow_cold | pass | 45 | A to fall at 2.00 ns | 2.83 |
| inverter | fast_hot | pass | 35 | A to fall at 2.00 ns | 2.83 |
| nand2 | typ | pass | 64 | A to fall at 4.00 ns | 1.85 |
| nand2 | slow_cold | pass | 74 | A to fall at 4.00 ns | 1.84 |
| nand2 | fast_hot | pass | 59 | A to fall at 4.00 ns | 1.89 |
| nor2 | typ | pass | 69 | A to rise at 8.00 ns | 1.91 |
| nor2 | slow_cold | pass | 80 | A to rise at 8.00 ns | 1.90 |
| nor2 | fast_hot | pass | 55 | A to rise at 8.00 ns | 1.94 |
| maj3 | typ | pass | 106 | C to fall at 14.00 ns | 3.80 |
| maj3 | slow_cold | pass | 126 | C to fall at 14.00 ns | 3.73 |
| maj3 | fast_hot | pass | 94 | A to rise at 8.00 ns | 3.97 |
| xor2 | typ | pass | 104 | A to fall at 8.00 ns | 5.74 |
| xor2 | slow_cold | pass | 125 | A to fall at 8.00 ns | 5.68 |
| xor2 | fast_hot | pass | 85 | A to fall at 8.00 ns | 5.88 |
| dff | typ | pass | 304 | CLK to rise at 17.50 ns | 11.40 |
| dff | slow_cold | pass | 367 | CLK to rise at 17.50 ns | 11.32 |
| dff | fast_hot | pass | 252 | CLK to rise at 17.50 ns | 11.81 |

The worst delay at slow_cold is 126 ps for a gate and 367 ps from CLK to Q, well within the 5 ns period of 200 MHz and the 3.3 ns of 300 MHz. The path from CLK to Q runs through both clock inverters, TG3 and the NOR, whose pull-up is two PMOS devices in series. The flip-flop draws about 11 uA at 200 MHz in this run.

The check takes about 9 s for all six cells at three corners on three cores. It stays outside CI, because it needs the extracted netlists. Its analysis functions have their own tests in tests/test_cell_check.py. We did not run setup and hold times of the flip-flop, a clock at 300 MHz, mismatch, or the input capacitance of each pin.
