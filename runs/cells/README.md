# Checks of the CMOS row cells

The six row cells of `hakmatchcells.cells.cmos` pass the kit's DRC deck, LVS and extraction, both alone and in every ordered pair side by side. Every cell does its function on its extracted netlist at typ, slow_cold and fast_hot. All figures below come from commit 6cb77d2.

## Sign-off

    make views netlists
    signoff run signoff/flash4.toml --only drc,lvs,pex -j 3

The run passed drc, lvs and pex for all nine drawn cells of the configuration, the six row cells among them. `signoff run signoff/flash4.toml --only rebuilt` passed the 22 committed views, the twelve generated schematics and symbols of the row cells among them. Extraction gives these wiring capacitances (figure CELL.wiring_fF).

| cell | wiring (fF) |
| --- | --- |
| inverter | 1.5 |
| nand2 | 2.3 |
| nor2 | 2.6 |
| maj3 | 7.2 |
| xor2 | 6.1 |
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
| inverter | typ | pass | 58 | A to fall at 2.00 ns | 2.48 |
| inverter | slow_cold | pass | 69 | A to fall at 2.00 ns | 2.49 |
| inverter | fast_hot | pass | 52 | A to fall at 2.00 ns | 2.49 |
| nand2 | typ | pass | 102 | A to fall at 4.00 ns | 1.58 |
| nand2 | slow_cold | pass | 121 | A to fall at 4.00 ns | 1.57 |
| nand2 | fast_hot | pass | 94 | A to fall at 4.00 ns | 1.60 |
| nor2 | typ | pass | 104 | A to rise at 8.00 ns | 1.62 |
| nor2 | slow_cold | pass | 123 | A to rise at 8.00 ns | 1.62 |
| nor2 | fast_hot | pass | 82 | A to rise at 8.00 ns | 1.64 |
| maj3 | typ | pass | 139 | A to rise at 8.00 ns | 2.77 |
| maj3 | slow_cold | pass | 165 | C to fall at 14.00 ns | 2.73 |
| maj3 | fast_hot | pass | 123 | A to rise at 8.00 ns | 2.86 |
| xor2 | typ | pass | 144 | B to rise at 2.00 ns | 4.40 |
| xor2 | slow_cold | pass | 171 | B to rise at 2.00 ns | 4.37 |
| xor2 | fast_hot | pass | 117 | B to rise at 2.00 ns | 4.47 |
| dff | typ | pass | 304 | CLK to rise at 17.50 ns | 11.40 |
| dff | slow_cold | pass | 367 | CLK to rise at 17.50 ns | 11.32 |
| dff | fast_hot | pass | 252 | CLK to rise at 17.50 ns | 11.81 |

The worst delay at slow_cold is 171 ps for a gate and 367 ps from CLK to Q, well within the 5 ns period of 200 MHz and the 3.3 ns of 300 MHz. The path from CLK to Q runs through both clock inverters, TG3 and the NOR, whose pull-up is two PMOS devices in series. The flip-flop draws about 11 uA at 200 MHz in this run.

The check takes about 9 s for all six cells at three corners on three cores. It stays outside CI, because it needs the extracted netlists. Its analysis functions have their own tests in tests/test_cell_check.py. We did not run setup and hold times of the flip-flop, a clock at 300 MHz, mismatch, or the input capacitance of each pin.
