# D flip-flop timing

The flip-flop's timing is measured on the extracted netlist of the drawn cell `dff` (our CMOS row cells), and, before the cell was drawn, on a schematic sketch of the same topology (`dff_sketch.spice` beside this file, 26 transistors with NMOS of 0.5/0.13 um and PMOS of 1.0/0.13 um throughout). The drawn cell has the same topology and sizes.

## Bench

The flip-flop is driven by ideal sources at 1.2 V, with 50 ps edges (0 to 100%) on D, CLK and CLR. Q carries 5 fF and the input of one inverter of the sketch's sizes. CLR clears the flip-flop at the start and falls at 0.3 ns. A first rising edge of CLK at 0.5 ns takes the old value of D. CLK falls at 2.0 ns, and the measured rising edge comes at 4.0 ns. Times are taken at 50% of VDD. Each case is one transient of 5.5 ns with a 5 ps step, run by ngspice with one thread.

| figure | definition |
| --- | --- |
| clock to Q | CLK rising to Q, with D at the new value 1.5 ns before the edge |
| setup | the least time from D to CLK at which Q takes the new value and clock to Q grows by no more than 10% over its long-setup value |
| hold | the least time from CLK to D taking the old value again at which the same criterion holds, with 1.5 ns of setup |
| clear to Q | CLR rising to Q falling, with Q high and CLK low |

Setup and hold are found by bisection in 10 steps, setup from -100 to 400 ps and hold from -200 to 300 ps, so both are resolved to 0.49 ps. The bisection fails where the bracket's upper end does not pass or its lower end does, so a limit outside the bracket is never reported as the bracket's end. Every case checks that Q holds the old value just before the edge, and a run that fails or lacks a measure stops the characterisation. A line names the edge of D that the flip-flop takes. Under hold, D rising means that D rose before the edge and falls again after it.

## Figures

### Drawn cell

We extracted the cell with `signoff extract signoff/flash4.toml dff` (R and C, build/extracted/dff.spice) after `make views netlists` at commit 969b523, and ran each corner with ngspice 45, for example:

    python3 -m hakmatchcells.analysis.dff_timing build/extracted/dff.spice dff --corner typ --out build/dff_timing/typ

| corner | edge | clock to Q | setup | hold | clear to Q |
| --- | --- | --- | --- | --- | --- |
| typ (mos_tt, 27 C) | D rising | 285.5 ps | 13.3 ps | 5.6 ps | 59.3 ps |
| typ (mos_tt, 27 C) | D falling | 196.1 ps | 13.8 ps | 67.1 ps | |
| slow_cold (mos_ss, -40 C) | D rising | 343.9 ps | 20.1 ps | 3.1 ps | 69.5 ps |
| slow_cold (mos_ss, -40 C) | D falling | 236.7 ps | 17.7 ps | 86.1 ps | |
| fast_hot (mos_ff, 125 C) | D rising | 237.7 ps | 14.7 ps | 12.4 ps | 54.2 ps |
| fast_hot (mos_ff, 125 C) | D falling | 167.9 ps | 7.9 ps | 57.8 ps | |

The worst clock to Q is 343.9 ps and the worst setup 20.1 ps, both at slow_cold with D rising. The worst hold is 86.1 ps, at slow_cold with D falling. In the encoder the data reach the register no earlier than 2.0 ns after the edge, so the hold time has a margin of more than 1.9 ns, and at 300 MHz the clock to Q and setup leave the logic about 1.0 ns of the 3.33 ns period after the 2.0 ns decision time. The extracted cell is 40 to 60 ps slower in clock to Q than the sketch, from its wiring capacitance, and its setup is shorter. Each corner took 51 ngspice runs and 57 to 58 s on one core.

### Second method

`setup_check.spice` beside this file checks the slow_cold setup and hold of the drawn cell without the bisection: one flip-flop for each time, all in one transient with a 1 ps step, with the same load and edges as the bench. We ran it from this folder with the kit's .spiceinit copied beside it (`PDK=ihp-sg13g2 ngspice -b setup_check.spice`) on the extraction above.

| D rising s before the edge | 60 ps | 30 ps | 25 ps | 20 ps | 15 ps | 10 ps | 0 | -10 ps |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| clock to Q | 346.7 ps | 365.9 ps | 371.5 ps | 378.1 ps | 385.7 ps | 394.9 ps | 421.4 ps | 485.6 ps |

| D rising again h after the edge, Q falling | 300 ps | 100 ps | 90 ps | 85 ps | 80 ps | 70 ps | 50 ps |
| --- | --- | --- | --- | --- | --- | --- | --- |
| clock to Q | 236.7 ps | 242.6 ps | 252.5 ps | 263.2 ps | 280.1 ps | 340.6 ps | Q returns to 1 |

Every setup trial captured the new value, so the 10% criterion decides the setup time, not the capture itself. Clock to Q reaches 1.1 times the bench's long-setup value (378.3 ps) at s = 20 ps, and the bisection gave 20.1 ps. For hold the long-hold clock to Q is the bench's 236.7 ps, 1.1 times that is 260.4 ps, and it is passed between h = 85 and 90 ps, where the bisection gave 86.1 ps. The flip-flop's clock to Q also agrees with the function check of runs/cells/README.md, which gives 367 ps at slow_cold with 10 fF on Q against 343.9 ps here with 5 fF and an inverter.

### Sketch

The sketch's kit devices carried m=1 when these figures were made, and lost it later (m defaults to 1); a rerun at typ at commit 90a2e34 gave the same figures. We ran each corner from the worktree's root at commit 352780e, with ngspice 45, for example:

    python3 -m hakmatchcells.analysis.dff_timing runs/dff_timing/dff_sketch.spice dff --corner typ --out build/dff_timing/typ

| corner | edge | clock to Q | setup | hold | clear to Q |
| --- | --- | --- | --- | --- | --- |
| typ (mos_tt, 27 C) | D rising | 242.1 ps | 33.8 ps | 0.7 ps | 56.2 ps |
| typ (mos_tt, 27 C) | D falling | 169.2 ps | 23.0 ps | 41.7 ps | |
| slow_cold (mos_ss, -40 C) | D rising | 286.2 ps | 45.0 ps | -0.8 ps | 65.6 ps |
| slow_cold (mos_ss, -40 C) | D falling | 201.3 ps | 27.9 ps | 51.0 ps | |
| fast_hot (mos_ff, 125 C) | D rising | 204.7 ps | 30.4 ps | 6.1 ps | 51.6 ps |
| fast_hot (mos_ff, 125 C) | D falling | 146.8 ps | 16.7 ps | 36.3 ps | |

At every corner the worst clock to Q and the worst setup come with D rising, and the worst hold comes with D falling. The slowest figures are at slow_cold (286.2 ps clock to Q, 45.0 ps setup, 51.0 ps hold). Q rises more slowly than it falls, which we attribute to the two series PMOS of the NOR that pull it up. We have not separated the delay by stage. Each corner took 51 ngspice runs and 41 to 43 s on one core.

We repeated typ with a 2 ps step and a 5.501 ns stop, both set in a copy of the module at the same commit, and every figure agreed with the 5 ps run to 0.1 ps. With steps of 0.5, 1 and 2 ps and the 5.5 ns stop, ngspice stopped single decks with "timestep too small" on the D source, once at a D edge and otherwise at the last time point. The bench reports such a run as failed. The 5 ps step ran all 153 decks of the three corners without it.

## Not run

- Setup and hold together (each was found with the other long), removal and recovery of CLR, and clear while CLK is high.
- Mismatch, supply voltages other than 1.2 V, and real clock and data drivers.
