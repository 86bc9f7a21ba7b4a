# Latch decisions at tt and 27 C

The decks beside this file clock the latch cell at 200 MHz with a 1.0 V input common mode, VDD at 1.2 V and 5 fF on Q and on QB. The input steps while CLK is low. They were run at commit 74a9b8f with ngspice 45, after `make views netlists` and `signoff run signoff/flash4.toml --only drc,lvs,pex` (which writes the extracted netlist), from this folder with the kit's .spiceinit copied beside the decks:

    PDK=ihp-sg13g2 ngspice -b latch_decision.sp

## Function and decision time

`latch_decision.sp` holds RST high for the first nanosecond, then takes one decision at each rising edge of CLK at +5, -5, +1 and -1 mV (INP - INN), so that Q changes at every decision. RST is raised once more while CLK is low and Q is high. The decision time runs from CLK crossing 0.6 V to Q crossing 0.6 V. The extracted column comes from the same deck with its include line pointed at `build/signoff/flash4/netlists/latch.spice` (R and C extraction).

| case | Q after it, schematic | decision time, schematic | decision time, extracted |
| --- | --- | --- | --- |
| RST high, CLK low | 0 V (QB 1.2 V) | | |
| +5 mV | 1.2 V | 316 ps | 556 ps |
| -5 mV | 0 V | 403 ps | 781 ps |
| +1 mV | 1.2 V | 335 ps | 606 ps |
| -1 mV | 0 V | 423 ps | 882 ps |
| RST high, CLK low, after Q = 1 | 0 V (QB 1.2 V) | | |

Q falls one gate later than it rises, because a falling Q waits for QB to rise first.

## Decisions from either state of the SR latch

`latch_threshold.sp` (schematic netlist) and `latch_threshold_extracted.sp` (extracted netlist) precede each test cycle by a cycle at -100 mV before a positive test and at +100 mV before a negative one, so that every test has to move Q.

| test | schematic | extracted |
| --- | --- | --- |
| +0.05 mV after Q low | 1.2 V | 1.2 V |
| -0.05 mV after Q high | 0 V | 0 V |
| +0.2 mV after Q low | 1.2 V | 1.2 V |
| -0.2 mV after Q high | 0 V | 0 V |
| +1 mV after Q low | 1.2 V | 1.2 V |
| -1 mV after Q high | 0 V | 0 V |

Neither netlist shows an offset or a hysteresis of 0.05 mV or more at tt. Mismatch is not included.

## DP and DN at the top of their stacks

`latch_top_stack.spice` is the same netlist with DP and DN at the top of their NAND stacks (next to Q and QB), as the latch was first specified. `latch_threshold_top_stack.sp` runs it in the same way.

| test | Q after it |
| --- | --- |
| +1, +5, +10 mV after Q low | 0 V (wrong) |
| -1, -5, -10 mV after Q high | 1.2 V (wrong) |
| +15, +20 mV after Q low | 1.2 V |
| -15, -20 mV after Q high | 0 V |

With Q low, the channel under DP reaches VSS through the QB device, which is on. Under DN it floats near VDD, because the Q device below it is off. DP then carries more load than DN, and the latch keeps its last decision for inputs up to 10 mV. At the foot of the stack both channels reach VSS in either state, so the cell draws DP and DN there.
