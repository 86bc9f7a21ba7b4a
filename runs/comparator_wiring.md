# Wiring resistance of the comparator: a worked bound

signoff extracts no wire resistance in a cell with npn13G2 devices, so the comparator is extracted with its wiring capacitance only, and the offset bench sees no wire resistance. This worked bound stands in for it until the tool serves it. It is worked from the layout that `python3 -m hakmatchcells.build comparator` draws at commit 5b57f7d (n = 12 units per side in 4 rows, loads of two rppd units of 21 um) and from the sheet and via resistances in the kit's ITF file (libs.tech/parasitics/itf, typical: Metal2 to Metal5 0.088 Ohm/sq, Metal1 0.110 Ohm/sq, Via1 to Via4 9 Ohm each). Currents are those of the offset bench at the threshold, where each tail carries about 40 uA (the tail_current row measures both together) and each pair is balanced, so every unit carries 40 / 24 = 1.67 uA.

Positions below are in um in the slice's frame. Pair P's trunks lie at x = 40 to 44 (BA, CA, E, CB, BB from left to right), and pair N is its mirror image with its trunks at x = 50 to 54. The Metal5 stripes run along the slice at y = 10.99 (PAP), 8.99 (PAN), and 12.99 and 6.99 (VDD), symmetric about the pairs' middle row line at y = 9.99. The loads' Metal3 ports lie at y = 23.72 and x = 111.2 (PA), 115.2 (PB), 119.2 (MB) and 123.2 (MA), and the latch's INP and INN stubs continue the PAP and PAN stripes at the latch's left edge.

## Emitter wiring

Each row of a pair holds eight npn13G2 at a 6 um pitch, dummies at both ends and six units between them (ABBAAB in rows 0 and 2, BAABBA in rows 1 and 3). One Metal3 emitter bus, 0.7 um wide, runs along each row and meets the Metal4 emitter trunk over the dummy at the trunk side. One 6 um bus segment is 8.6 squares, 0.754 Ohm. Counting from the trunk, the segments carry 6, 5, 4, 3, 2 and 1 unit currents, so the drops of the six units from the trunk are 6, 11, 15, 18, 20 and 21 times 1.67 uA x 0.754 Ohm = 1.26 uV:

| unit place from the trunk | 1 | 2 | 3 | 4 | 5 | 6 |
| --- | --- | --- | --- | --- | --- | --- |
| drop (uV) | 7.5 | 13.8 | 18.9 | 22.6 | 25.1 | 26.4 |

In rows 0 and 2, A holds places 2, 3 and 6 (mean 19.7 uV) and B holds places 1, 4 and 5 (mean 18.4 uV). Rows 1 and 3 hold them the other way round, so both sides average 19.0 uV and the first-order offset from the emitter buses is zero. The same holds for pair N, whose layout is the mirror image.

The Metal4 emitter trunk (0.5 um wide) is fed at its bottom end by the tail. One row pitch of it is 6.66 um, 13.3 squares, 1.17 Ohm. The segments above rows 0, 1 and 2 carry 30, 20 and 10 uA, so rows 1, 2 and 3 sit 35.2, 58.6 and 70.3 uV above row 0. Each row holds three A and three B units, so these shifts cancel too. The Via2 and Via3 cuts of every unit and row are the same for both sides.

Even with every A unit at the far end of its bus and every B unit at the near end (11.3 uV), and all A units in rows 2 and 3 and all B units in rows 0 and 1 (46.9 uV), one pair's offset would move by 58 uV, and both pairs together by 0.12 mV.

## Tails

The tails are current sinks, so the wiring between them and the trunks changes no current. A difference between the two tail currents gives no differential output at the threshold, where both pairs are balanced, because each pair then splits its tail equally between the two loads.

## Collector and supply wiring

PAP and PAN run on Metal5 stripes, 1 um wide, from the trunks to the loads and on to the latch. The latch's inputs draw no DC current, so the latch sees each load's output node less the drop on its own Metal4 jog from the load to its stripe. The drops along the stripes, between the trunks and the jogs, only move the collector voltages (by about 0.26 mV, equal within 7 uV on both sides), which the Early effect turns into nanovolts.

| path | difference between the PAP and PAN sides | at the preamplifier output |
| --- | --- | --- |
| Metal4 jogs, 0.9 um wide, from MA down to the PAP stripe (12.7 um) and from MB down to the PAN stripe (14.7 um) | 2 um, 2.2 squares, 0.20 Ohm at 40 uA | 7.8 uV |
| the two VDD stripes in parallel between PA and PB | 4 um of two 1 um stripes, 0.18 Ohm at 40 uA | 7.0 uV |

Both jogs reach the lower stripe, so they carry the same Metal4 and cross each other's stripe once, and only the part that carries current differs. Which end of the VDD stripes is fed sets the sign of the second line, so the two add to at most 14.8 uV or partly cancel. At the lowest preamplifier gain of the offset bench (1.99, fast_hot) that is at most 7.4 uV at the input. The wiring inside the loads is the segment array's, whose matching with its own wire resistance is covered by the segments bench of the primitives.

## Base wiring

The base current of a unit at 1.67 uA is a few nA, and the Metal2 straps and Metal4 base trunks are a few Ohm, so the base wiring moves the offset by nanovolts. The bases see the input and the reference unit through the wiring of the top, which is not drawn yet.

## Result

The wiring resistance that signoff leaves out moves the comparator's systematic offset by less than 0.01 mV as drawn (zero to first order in the pairs, at most 7.4 uV from the collector and supply wiring), and by at most 0.13 mV in any placement of the units, against the row offset_sigma's 4.0 mV. The row `hakmatchcells:tool:comparator_wire_resistance` stays in signoff/pending with a 'tool:' reason.
