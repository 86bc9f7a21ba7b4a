# Comparator offset after extraction

The offset bench (`xschem/tb_offset.sch`) holds comparator 1 of the converter (threshold -175 mV, VREFP 0.9625 V, VREFN 1.1375 V, input common mode 1.05 V). IBIAS (20 uA) feeds a reference of two diode-connected sg13_lv_nmos units of the tail size, and its gate line VBN biases the comparator's outputs-only tails, as in a slice. The bench finds the preamplifier's zero crossing from two operating points with RST high and CLK low, then searches the threshold by bisection over +-8 mV around it in 6 steps of one clock each (0.25 mV final interval), with CLK rising at 1.5 ns and Q read at 3.9 ns. A step that leaves Q between 0.3 and 0.9 V voids the run. The run keeps one mismatch draw throughout, which the own row offset_one_draw checks.

## Commands

At commit 794613b, on the extracted comparator (R and C; signoff extracts no wire resistance in a cell with npn13G2, see runs/comparator_wiring.md):

    make views netlists
    signoff run signoff/flash4.toml --only drc,lvs,pex
    signoff sim signoff/flash4.toml offset --samples 40
    python3 -m hakmatchcells.analysis.offset build/signoff/flash4.sim.offset/spec build/signoff/flash4/netlists/comparator.spice

The whole `signoff run signoff/flash4.toml` of the same commit gives the same figures (section Sign-off below).

## Results

40 samples at each corner, seeds 1 to 40. Every sample decided at every step.

| corner | offset sigma | offset range | preamplifier sigma | gain | vbc_max_v | both tails |
| --- | --- | --- | --- | --- | --- | --- |
| typ | 1.67 mV | -3.80 to 4.43 mV | 1.92 mV | 2.71 to 2.85 | 0.245 to 0.261 V | 77.5 to 81.7 uA |
| slow_cold | 1.25 mV | -3.06 to 3.37 mV | 1.48 mV | 3.59 to 3.82 | 0.253 to 0.275 V | 72.5 to 77.6 uA |
| fast_hot | 2.59 mV | -5.40 to 5.78 mV | 2.59 mV | 1.97 to 2.04 | 0.235 to 0.246 V | 82.8 to 86.0 uA |

offset_sigma (at most 4.0 mV) is met at all three corners, with the least margin at fast_hot. The largest change of the preamplifier output between the first and the last operating point of a run was 0.048 uV (offset_one_draw, at most 1 uV).

Without mismatch:

| corner | offset | preamplifier offset | gain | vbc_max_v | both tails | base current rise, fully steered |
| --- | --- | --- | --- | --- | --- | --- |
| typ | -0.122 mV | 0.003 mV | 2.754 | 0.250 V | 78.96 uA | 2.25 % |
| slow_cold | -0.123 mV | 0.002 mV | 3.668 | 0.261 V | 74.31 uA | 3.65 % |
| fast_hot | -0.371 mV | 0.004 mV | 1.991 | 0.239 V | 83.86 uA | 2.38 % |

The systematic offset comes from the latch, whose extracted threshold lies near -0.5 mV at tt (runs/latch/README.md), divided by the preamplifier gain. It is the same for every comparator of the converter. The first drawing of the latch's input routes gave INP and INN capacitances to VSS, CLK and RST that differed by up to 8 fF, and the extracted comparator then had a systematic offset of 1.4 to 2.4 mV; removing the couplings of PAP and PAN to those three nets from the extracted netlist brought it back to -0.12 mV. The input feeds are now shielded, and the fault latch_feeds_unshielded of signoff/flash4.toml plants the old routes against the own row comparator_offset_systematic (at most 0.5 mV either way).

## Hand checks

`python3 -m hakmatchcells.analysis.offset` reads the 40 sample logs of each corner, the kit's NMOS threshold mismatch coefficient from its mismatch library (sg13g2_lv_nmos_delvto_mm, 3.9 mV um), and the units per side and the latch input gate area from the extracted netlist. The HBT hand figure is 2 x VT x 0.1 / sqrt(n), the latch model sqrt(2) x 3.9 mV um / sqrt(W L) / mean gain, and the total hand figure their root sum of squares. It fails unless each measured figure lies within 0.7 to 1.4 times its hand figure.

| corner | VT | HBT hand | preamplifier measured | ratio | latch model | total hand | total measured | ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ | 25.86 mV | 1.49 mV | 1.92 mV | 1.29 | 0.70 mV | 1.65 mV | 1.67 mV | 1.01 |
| slow_cold | 20.09 mV | 1.16 mV | 1.48 mV | 1.28 | 0.53 mV | 1.27 mV | 1.25 mV | 0.98 |
| fast_hot | 34.31 mV | 1.98 mV | 2.59 mV | 1.31 | 0.97 mV | 2.21 mV | 2.59 mV | 1.17 |

Both comparisons pass at every corner. They are close enough to catch a factor of 2, but two effects lie inside them, and the linearity loop must not take the agreement of the totals as a check of its latch term.

- The preamplifier sigma of seeds 1 to 40 is high by chance. A second simulation, a DC operating point of the same extracted comparator with all mismatch libraries at typ (the bench's first two operating points only), gives the bench's preamplifier offsets sample for sample at seeds 1 to 40 (1.92 mV), and 1.60 mV over seeds 1 to 400, 1.07 times the HBT hand figure. Its blocks of 40 seeds range from 1.23 to 1.92 mV. The same operating points on the schematic netlist give 1.46 mV over 120 seeds with only the HBT mismatch library, and 0.11 mV with only the resistor mismatch library (the loads).
- The latch part that the bench measures, the sigma of offset minus preamplifier offset per sample, is 1.23, 0.85 and 2.28 mV at typ, slow_cold and fast_hot, 1.76, 1.60 and 2.35 times the latch model. The model holds only the threshold mismatch of the input pair. A latch-alone Monte Carlo of the schematic latch with this tail (24 seeds, ideal inputs) gave 2.99 mV at tt and 4.58 mV at ff at the latch input, against 1.95 mV for the input pair alone, so the cross-coupled pairs and the current factors add about as much again, and more at fast_hot. In these 40 samples the latch part is also correlated with the preamplifier offset (correlation -0.51, -0.54 and -0.44), which keeps the totals near the hand figures. We did not find the cause; the same seeds serve all three corners, so the three figures are not independent.

## Sign-off

`signoff run signoff/flash4.toml` at commit cbf289f (the same sources for the comparator, the latch and the bench) gave the same 123 runs and these rows, all met. Its only failure was a pending row under which nothing failed any more (flash4:spec:offset_sigma), since removed.

| row | limit | worst | where |
| --- | --- | --- | --- |
| offset_sigma | at most 4 mV | 2.587 mV | fast_hot, sigma of 40 samples |
| comparator_offset_systematic | -0.5 to 0.5 mV | -0.371 mV | fast_hot |
| comparator_vbc | at most 0.3 V | 0.261 V | slow_cold |
| comparator_tail_current | 72 to 88 uA | 74.31 uA | slow_cold |
| offset_one_draw | at most 1 uV | 0.048 uV | fast_hot sample 22 |

The fault latch_feeds_unshielded was caught: with the old input routes, comparator_offset_systematic fails.

## Convergence

`.ci/run` at commit 0877713 voided typ sample 35: its operating point at full steering (+200 mV), solved from nothing after `alterparam` and `reset`, failed in gmin stepping, source stepping and the transient operating point, and the same sample had passed in the run before it at commit 6dff906. signoff's extraction numbers the pieces of a net differently from run to run, and that order decides whether such an operating point converges. Runs of `signoff sim signoff/flash4.toml offset --samples 40` with intermediate settings of the bench also voided fast_hot samples 2 and 20, each at the transient operating point of one bisection step, and sample 2 passed again with another extraction. Operating points alone, with the extracted netlist's device lines put in other orders, failed at full steering at typ in about one sample of a hundred and near the threshold at fast_hot in about one of several hundred. That study ran outside the repository, and its script is not kept.

From commit 2d26a20 the bench reaches both ends of the range by a DC sweep from the threshold in 25 mV steps at a reltol of 1e-5, and every operating point goes straight to gmin stepping (`noopiter`) from a guess of 0.6 V on VBN. PAP and PAN get no guess, so a comparator whose output floats still voids the run (tests/test_offset_bench.py). Three runs with these settings (`signoff sim signoff/flash4.toml offset --samples 40 -j 8`, each with its own extraction) converged in all 123 runs each, and took 1658, 1825 and 1784 core-s. Sample by sample against the `.ci/run` of commit 6dff906, offset_mv, preamp_mv, gain and tails_ua are the same to the printed digit at every corner, and so is every figure of the runs without mismatch. At slow_cold the sweep's last point lies up to 3.1 mV of vbc_max_v and several times in base current (ib_rise_pct) from the operating point solved from nothing in a few samples of each run, so those two figures of single slow_cold samples are rough. No row judges them on samples: comparator_vbc is judged without mismatch, where the figure is unchanged. The rest of the failures is the bench's many operating points, about nine a run, which the plan's continuous transient with one operating point (Verification, CI budget, cut 3) would remove.

## Cost

One run of the bench costs about 15 core-s on the extracted comparator, and the 123 runs of a signoff run about 31 core-minutes (runs/budget.md).
