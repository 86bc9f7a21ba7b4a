# Simulation cost of a 15-slice stand-in of the converter

The stand-in in `runs/standin/` is the converter's analog core at schematic level, built from kit devices only. A ladder of 16 rppd segments of about 100 Ohm (w = 10 um, l = 3.6 um) with a shorted dummy at each end runs from VREFN (0.95 V) to VREFP (1.15 V) and carries 125 uA. One reference of two diode-connected sg13_lv_nmos units (4/2 um, 2 fingers) takes IBIAS (20 uA) and its gate line VBN feeds every tail. Each of the 15 slices holds the quad npn13G2 preamplifier (n units per side, each its own Nx=1 instance), two loads of two rppd units (w = 3 um, l = 23.4 um), two tails of four units (40 uA each), the StrongARM latch and the NAND SR latch with its reset inverter. The averaged variant has 17 preamplifiers at n = 4 (k = 0 to 16, the end ones without a latch), with each output joined to its neighbour by one rppd unit of about 2 kOhm. The deck header copies the library sections, seed and temperature that signoff writes into its run decks.

| variant | npn13G2 | MOS | equations |
| --- | --- | --- | --- |
| n = 8 | 480 | 467 | 6401 |
| n = 12 | 720 | 467 | 8561 |
| n = 16 | 960 | 467 | 10721 |
| averaging, n = 4, 17 preamplifiers | 272 | 467 | 4789 |

Each slice has 31 MOS (23 in the latch, 8 in the tails). The encoder, the output register and the clock buffers are not in the stand-in.

## Method

The runs were made with the decks of commit 6d7b677 and tabled with commit ead483c, which only reads them (the decks that it writes are the same, checked case by case):

    export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
    python3 runs/standin/standin.py build/standin --repeat 3
    python3 runs/standin/standin.py build/standin --repeat 3 --reuse

Every case ran three times and the tables give the median. Times are `/usr/bin/time -f "%e %U %S"` of `ngspice -b` (ngspice 45), and core-seconds are user plus system time. Each run folder holds the kit's .spiceinit with `set num_threads=1` added, and the script runs at most two ngspice processes at once. Core-seconds equal wall seconds in every run, so each ran on one thread. The machine has 8 cores (nproc 8, "Intel(R) Xeon(R) Processor @ 2.60GHz", one thread per core) and was shared with other workers running ngspice throughout, so single runs of the same deck spread by up to 30 %.

The stimulus is VDD = 1.2 V, a common mode of 1.05 V and a differential input VD split by two controlled sources. The operating point and the DC sweeps take RST high and CLK low. The transient starts from that operating point, RST falls at 0.5 ns and CLK (200 MHz, 50 ps edges) rises at 1.25 ns. VD is +12.5 mV, between thresholds 8 and 9, and steps to -62.5 mV at 3.9 ns, between thresholds 5 and 6. Each run is judged, and a run that is not judged a pass does not count:

| analysis | passes when |
| --- | --- |
| operating point | every Q is below 0.3 V (reset) |
| transient | every Q is above 0.9 V or below 0.3 V at 4.95 ns (and at 9.95 ns) and the 15 bits are the thermometer code of the input (8 ones, then 5 ones), so the comparators far above and far below their thresholds decide as well as the ones next to the input |
| DC sweep, 41 points from -200 mV to +200 mV | every preamplifier output pair (PAP, PAN) crosses within half an LSB (12.5 mV) of its threshold (k - 8) x 25 mV |

Every transient also prints the time at which Q8 (12.5 mV of overdrive) rises through 0.6 V. The transient step is 10 ps, which ngspice also takes as its largest time step, so each 5 ns period takes about 512 time points.

## Measured

KLU and a 10 ps step unless the row says otherwise.

| item | variant | corner | analysis | iterations | wall s | core-s | core-s, least to most | verdict |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | n = 12 | typ | operating point | 304 | 3.23 | 3.22 | 2.97 to 4.35 | pass |
| 1 | n = 12 | slow_cold | operating point | 190 | 2.98 | 2.98 | 2.86 to 3.66 | pass |
| 1 | n = 12 | fast_hot | operating point | 314 | 4.48 | 4.48 | 2.85 to 5.05 | pass |
| 1 | n = 12, SPARSE | typ | operating point | 310 | 3.72 | 3.72 | 3.65 to 3.73 | pass |
| 2 | n = 12 | typ | 5 ns | 1659 | 13.59 | 13.58 | 12.70 to 16.13 | pass |
| 2 | n = 12 | typ | 10 ns | 3042 | 24.83 | 24.76 | 23.75 to 27.96 | pass |
| 2 | n = 12 | slow_cold | 5 ns | 1553 | 12.33 | 12.33 | 11.79 to 13.60 | pass |
| 2 | n = 12 | slow_cold | 10 ns | 2944 | 24.73 | 24.72 | 21.31 to 26.23 | pass |
| 2 | n = 12 | fast_hot | 5 ns | 1692 | 17.18 | 17.17 | 12.82 to 21.70 | pass |
| 2 | n = 12 | fast_hot | 10 ns | 3135 | 25.53 | 25.52 | 23.69 to 34.31 | pass |
| 2 | n = 12, SPARSE | typ | 5 ns | 1665 | 20.67 | 20.66 | 19.55 to 21.80 | pass |
| 2 | n = 12, SPARSE | typ | 10 ns | 3048 | 37.23 | 37.14 | 31.58 to 37.91 | pass |
| 3 | n = 12 | typ | DC sweep | 471 | 4.15 | 4.14 | 3.94 to 4.38 | pass |
| 3 | n = 12 | slow_cold | DC sweep | 633 | 5.13 | 5.12 | 4.84 to 5.36 | pass |
| 3 | n = 12 | fast_hot | DC sweep | 487 | 4.95 | 4.95 | 4.20 to 7.32 | pass |
| 3 | n = 12, SPARSE | typ | DC sweep | 671 | 8.11 | 8.09 | 7.81 to 10.84 | pass |
| 3 | n = 12 | typ | DC sweep in two halves | 899 | 10.22 | 10.22 | 10.09 to 10.44 | pass |
| 4 | n = 12, mismatch | typ | operating point | 326 | 4.58 | 4.55 | 3.32 to 4.90 | pass |
| 4 | n = 12, mismatch | slow_cold | operating point | 194 | 2.43 | 2.42 | 2.30 to 3.32 | pass |
| 4 | n = 12, mismatch | fast_hot | operating point | 525 | 4.49 | 4.48 | 4.44 to 5.88 | pass |
| 4 | n = 12, mismatch | typ | DC sweep | | 16.13 | 16.08 | | no operating point at -200 mV |
| 4 | n = 12, mismatch | slow_cold | DC sweep | 3359 | 21.55 | 21.55 | 21.18 to 33.91 | pass |
| 4 | n = 12, mismatch | fast_hot | DC sweep | 636 | 6.44 | 6.39 | 6.19 to 7.10 | pass |
| 4 | n = 12, mismatch | typ | DC sweep in two halves | 649 | 9.17 | 9.15 | 7.33 to 10.60 | pass |
| 4 | n = 12, mismatch | slow_cold | DC sweep in two halves | 1170 | 10.82 | 10.81 | 10.59 to 17.90 | pass |
| 4 | n = 12, mismatch | fast_hot | DC sweep in two halves | 1020 | 10.50 | 10.49 | 10.29 to 13.22 | pass |
| 5 | n = 8 | typ | 5 ns / 10 ns / DC sweep | 1665 / 3030 / 432 | 10.61 / 19.58 / 3.25 | 10.58 / 19.55 / 3.20 | | pass |
| 5 | n = 8 | slow_cold | 5 ns / 10 ns / DC sweep | 1560 / 2941 / 722 | 10.90 / 20.23 / 5.09 | 10.89 / 20.22 / 5.00 | | pass |
| 5 | n = 8 | fast_hot | 5 ns / 10 ns / DC sweep | 1703 / 3121 / 575 | 10.75 / 22.02 / 4.48 | 10.67 / 21.97 / 4.47 | | pass |
| 5 | n = 16 | typ | 5 ns / 10 ns / DC sweep | 1761 / 3150 / 454 | 17.28 / 29.76 / 5.16 | 17.27 / 29.68 / 5.15 | | pass |
| 5 | n = 16 | slow_cold | 5 ns / 10 ns / DC sweep | 1548 / 2945 / 758 | 15.65 / 26.88 / 6.66 | 15.64 / 26.87 / 6.66 | | pass |
| 5 | n = 16 | fast_hot | 5 ns / 10 ns / DC sweep | 1832 / 3223 / 584 | 19.24 / 30.87 / 5.73 | 19.22 / 30.86 / 5.73 | | pass |
| 5 | averaging | typ | 5 ns / 10 ns / DC sweep | 1675 / 3073 / 608 | 9.86 / 16.99 / 5.13 | 9.86 / 16.99 / 5.13 | | pass |
| 5 | averaging | slow_cold | 5 ns / 10 ns / DC sweep | 1568 / 2999 / 935 | 9.68 / 18.22 / 7.90 | 9.67 / 18.21 / 7.89 | | pass |
| 5 | averaging | fast_hot | 5 ns / 10 ns / DC sweep | 1831 / 3267 / 277 | 12.15 / 17.62 / 2.55 | 12.13 / 17.61 / 2.55 | | pass |
| 6 | n = 12, 3 fF on every net | typ | 5 ns / 10 ns | 1637 / 2999 | 13.69 / 24.05 | 13.68 / 24.05 | | pass |
| 7 | n = 12, 20 ps step | typ | 5 ns / 10 ns | 1082 / 1848 | 8.70 / 16.52 | 8.69 / 16.52 | | pass |
| 7 | n = 12, 50 ps step | typ | 5 ns / 10 ns | 765 / 1169 | 6.64 / 8.87 | 6.63 / 8.87 | | pass |
| 7 | n = 12, 100 ps step | typ | 5 ns / 10 ns | 637 / 905 | 5.58 / 7.88 | 5.58 / 7.87 | | pass |

The script's own table (`--reuse`) also gives the spread of every row and the time points of each transient.

## Per period and per sweep

The difference of the 10 ns and 5 ns runs is the cost of one period, but on a shared machine it carries the noise of two timed runs. The iteration count of the second period is exact, so we also price it at the core-seconds per iteration of the 10 ns run. That second figure includes the start-up of the 10 ns run and is slightly high. We plan with it.

| variant | step | typ | slow_cold | fast_hot | sum of three corners |
| --- | --- | --- | --- | --- | --- |
| n = 12 | 10 ps | 11.26 (11.18) | 11.68 (12.39) | 11.75 (8.35) | 34.7 |
| n = 12, SPARSE | 10 ps | 16.85 (16.48) | | | |
| n = 8 | 10 ps | 8.81 (8.97) | 9.49 (9.33) | 9.98 (11.30) | 28.3 |
| n = 16 | 10 ps | 13.09 (12.41) | 12.75 (11.23) | 13.32 (11.64) | 39.2 |
| averaging, n = 4 | 10 ps | 7.73 (7.13) | 8.69 (8.54) | 7.74 (5.48) | 24.2 |
| n = 12, 3 fF on every net | 10 ps | 10.92 (10.37) | | | |
| n = 12 | 20 ps | 6.85 (7.83) | | | |
| n = 12 | 50 ps | 3.07 (2.24) | | | |
| n = 12 | 100 ps | 2.33 (2.29) | | | |

The table gives core-seconds per 5 ns period, from the iteration count and, in parentheses, from the difference. A second period takes 1362 to 1443 iterations in every variant and corner, so the cost per period follows the cost of one iteration, which grows with the device count. At typ and a 10 ps step a period costs about 8.9 ms per npn13G2 (from n = 8 to n = 16) and about 4.5 s for the rest (467 MOS, the ladder and the loads), about 9.7 ms per MOS if the MOS take it all. The latches therefore cost about as much as 500 HBTs, and averaging saves less than its HBT count suggests.

KLU saves a third of a transient period (16.9 to 11.3 s) and half of a DC sweep (8.1 to 4.1 s) at typ. A run starts with about 1.5 s of netlist expansion and parsing and an operating point, so an operating point alone costs 3 to 4.5 core-s, and a 41-point DC sweep costs 4 to 5 core-s at n = 12, little more than its start. DC cost hardly depends on the HBT count (3.2 to 6.7 core-s over all variants).

## Mismatch libraries

signoff selects the mismatch models through the `_mismatch` sections of the kit's corner libraries (mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch, hbt_typ_mismatch, with wcs and bcs and ss and ff in the same way, and dio without mismatch), and sample k through `.option seed=k`. The kit draws the parameters with agauss in each instance (npn13G2 area with 10 % sigma, MOS delvto and factuo, rppd sheet resistance, width and length). The stand-in takes seed 1.

The operating point converges at all three corners with the mismatch libraries. It needs dynamic gmin stepping, as it does without them. The 41-point sweep from -200 mV does not converge at typ: gmin stepping and source stepping fail at its first point (ngspice names an npn13G2 of slice 1), and no figure comes out. A sweep that starts at +200 mV, run once at typ, fails in the same way. Two half sweeps that start near zero input, from -20 mV up to +200 mV and from +20 mV down to -200 mV (46 points, the halves overlap because ngspice's meas finds no crossing in a sweep's first step), converge at all three corners. They cost 9 to 11 core-s, about twice a single sweep, because each half solves its own operating point. Without mismatch the single sweep converges everywhere. Only seed 1 was tried, so the linearity bench must expect some seeds to fail a single sweep.

## C-only extraction

Capacitance-only extraction adds capacitors but no nodes, so the equation count stays the same. We put 3 fF to VSS on every inner net of each slice (PAP, PAN, TP, TN, the load midpoints and the eleven latch nets: 17 per slice, 255 in all). Coupling capacitors, the wiring of the ladder taps, VBN and the clock line, and the encoder were left out. At typ and a 10 ps step a period cost 10.9 core-s against 11.3 without them, which is within the noise, and Q8 rose 28 ps later. The step, not the capacitance, sets the number of time points. At a larger step, which lets ngspice's truncation error control choose the steps, the capacitors may cost more, and that was not measured.

## Time step

At a 50 ps step (largest step 50 ps) a period costs 3.1 core-s and at 100 ps 2.3 core-s, against 11.3 at 10 ps, at typ. Every decision was the same and Q8 rose between 1.519 and 1.532 ns at every step, within 13 ps of the 10 ps run. The input of the sine bench moves at most 26 mV/ns, so 13 ps is 0.3 mV at the input. These steps were measured only at typ, on the quiet stimulus above, and without extracted capacitance.

## CI budget

The CI budget in the architecture (Verification, CI budget) sets 120 core-minutes for CI, 60 minutes on 2 cores. The lines below take the plan's counts of runs and periods. The linearity bench is priced at the mismatch DC sweep in two halves (the single sweep fails at typ), and scaled to the other variants by their nominal DC sweep. The dynamic benches take 130 periods per corner at three corners, at the per-period cost from the iteration count, plus 20 runs per corner at the cost of an operating point (3.56 core-s on average), because each ngspice run (one for sine, one for ramp200, and we assume one for each bisection step of ramps) starts again. Lines that this study did not measure keep the plan's figure.

| step | source | core-minutes at n = 12, 10 ps | n = 12, 50 ps | averaging, 50 ps |
| --- | --- | --- | --- | --- |
| make (layouts, netlists) and pytest | plan | 6 | 6 | 6 |
| DRC, LVS and extraction of both configurations | plan | 16 | 16 | 16 |
| primitive benches | plan | 6 | 6 | 6 |
| offset, 120 runs | not measured in this study (runs/budget.md measures it) | | | |
| linearity, 120 runs of the DC sweep with mismatch | measured: 40 x (9.15 + 10.81 + 10.49) core-s | 20.3 | 20.3 | 22.2 (scaled) |
| ramps, ramp200 and sine, 130 periods at three corners | measured per period | 78.7 | 24.1 (typ ratio) | 17.8 (scaled) |
| faults: two DNL reruns of the linearity bench | twice the linearity line | 40.6 | 40.6 | 44.4 |
| faults: two LVS reruns and two own checks | plan | 10 | 10 | 10 |
| total without offset | | 177.6 | 123.0 | 122.4 |

At the 50 ps step the other corners are taken at the same ratio to the 10 ps step as typ, and the averaged variant at its ratio to n = 12 at 10 ps. Those are estimates, not runs.

The budget does not close at n = 12 with a 10 ps step. It also does not close by device count alone: n = 8 gives 157.1, averaging 160.6 and n = 16 201.6 core-minutes without offset at 10 ps. The transient line falls from 78.7 to 24.1 core-minutes at a 50 ps step, and then the DC side (linearity and its two fault reruns, 61 core-minutes) is the largest part and is the same for every device count. With the offset bench at its planned 12 core-minutes, n = 12 at 50 ps comes to about 135 core-minutes, still 15 over.

We propose the cuts in this order:

1. Periods. The sine bench needs its 67 periods per corner, so the ramps and ramp200 benches (about 63 of the 130) are the ones to shorten. Each period cut from all three corners saves 0.58 core-minutes at a 10 ps step and 0.16 at 50 ps. Every bench should also state its largest time step, and we propose 50 ps after the extracted top confirms that the decisions and the aperture delay do not move.
2. HBT count. Averaging at n = 4 saves 30 % per period against n = 12, but hardly anything on the DC side, so it brings less than 1 core-minute at a 50 ps step. It is not worth its risk for the budget.
3. The DC side, which the order above does not reach. The two DNL fault reruns cost twice the linearity bench. If signoff can run a fault's spec row at one corner, the two reruns cost 13.5 instead of 40.6 core-minutes, and n = 12 at 50 ps comes to about 108 core-minutes with the offset bench at 12. A linearity sweep with a single operating point (for example a folded sweep from zero to +200 mV and back to -200 mV) would save about a third of each DC run. Neither was tried here.

## Weaknesses

- The machine was shared, so single timings spread by up to 30 %. The medians of three runs and the iteration-based figure are stable to about 10 %.
- The stand-in has no encoder, output register or clock buffers. At about 9.7 ms per MOS and period at a 10 ps step, a digital part of 300 MOS (an assumed count) would add about 2.9 core-s per period.
- Runs at a 20, 50 and 100 ps step and with capacitance were made at typ only.
- The mismatch runs took seed 1 only.
