# Offset of the reference npn13G2 pair against the hand figure

Run at commit 8e2466c with `signoff sim signoff/primitives.toml pair` on the extracted `npn_pair` (4 units per side, 2 rows, ABBA over BAAB), 40 fixed-seed Monte Carlo samples at each corner. The bench finds the input that balances the two collector currents in one DC sweep, with 40 uA in the tail (5 uA per unit).

The kit draws one 10% emitter-area sample per npn13G2 instance, so a side of n units has a relative area sigma of 0.1 / sqrt(n), and the difference of two sides gives an offset sigma of sqrt(2) x VT x 0.1 / sqrt(n), which is 0.0707 VT for n = 4.

| corner | VT | hand sigma | measured sigma | ratio | systematic offset |
| --- | --- | --- | --- | --- | --- |
| typ, 27 C | 25.85 mV | 1.83 mV | 1.78 mV | 0.97 | 7e-6 mV |
| slow_cold, -40 C | 20.09 mV | 1.42 mV | 1.37 mV | 0.96 | 1.3e-5 mV |
| fast_hot, 125 C | 34.31 mV | 2.43 mV | 2.40 mV | 0.99 | 3e-6 mV |

A sigma from 40 samples has a relative spread of about 11%, so the three ratios agree with the hand figure, and a factor of 2 would stand out. The stretch row pair_offset_sigma (2.0 mV) is missed at fast_hot, as the hand figure predicts for n = 4. The systematic offset is computed without wire resistance, which signoff does not extract for npn13G2 cells; runs/pair_wiring.md bounds that part with a worked calculation.
