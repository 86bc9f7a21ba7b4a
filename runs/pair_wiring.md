# Wiring resistance of the reference npn13G2 pair: a worked bound

signoff extracts no wire resistance in a cell with npn13G2 devices (its pex note: "Magic extracts no resistance in the wires to an npn13G2"), so the row pair_offset_systematic is judged on a netlist with wiring capacitance only. This worked bound stands in for the missing resistance until the tool serves it. It is worked from the layout that `python -m hakmatchcells.build npn_pair` draws at commit ffb3137 and from the sheet and via resistances in the kit's ITF file (libs.tech/parasitics/itf: Metal2 to Metal4 0.088 Ohm/sq, Via2 and Via3 9 Ohm each).

## Emitter wiring

Each row has one Metal3 emitter bus, 0.7 um wide, fed at the Metal4 trunk over the right-hand dummy (x = 30 um). The active units sit at x = 6, 12, 18 and 24 um, each drawing 5 uA at the bench's 40 uA tail. One 6 um bus segment is 8.6 squares, 0.754 Ohm.

| unit x (um) | current in the segment on its trunk side | drop from the trunk |
| --- | --- | --- |
| 24 | 20 uA | 15.1 uV |
| 18 | 15 uA | 26.4 uV |
| 12 | 10 uA | 33.9 uV |
| 6 | 5 uA | 37.7 uV |

The bottom row holds A at 6 and 24 um (mean drop 26.4 uV) and B at 12 and 18 um (30.2 uV). The top row holds them the other way round, so both sides average 28.3 uV and the first-order offset from the emitter bus is zero. The trunk between the rows (0.5 um by 6.66 um of Metal4, 1.2 Ohm, 20 uA) shifts one whole row by 23 uV, and each row holds two A and two B units, so it cancels too. The 2 x 2 Via2 array of every unit (2.25 Ohm, 11 uV) is the same for all units.

Even if every A unit sat at the far end of its bus and every B unit at the near end, the difference would be 37.7 - 15.1 + 23 = 46 uV, a fifth of the 0.25 mV limit.

## Base wiring

The base current of a unit at 5 uA is a few nA, and the Metal2 straps and Metal3 buses between the base pins and the trunk are a few Ohm, so the base wiring moves the offset by nanovolts.

## The other two sizes

signoff also draws `npn_pair_r4` (8 units per side in 4 rows) and `npn_pair_nx2` (4 units per side, Nx = 2) without wire resistance. No bench measures them, so their bound is worked at the reference bench's 5 uA per unit, from the layouts that `python -m hakmatchcells.build` draws with the generator of commit f3cd29c, and scales with the unit current.

`npn_pair_r4` repeats the reference row four times (ABBA, BAAB, ABBA, BAAB), with the same 6 um pitch and the same buses, so each pair of rows cancels the emitter bus as above. Its Metal4 emitter trunk is fed at the top: the segments between rows carry 60, 40 and 20 uA and shift rows 2, 1 and 0 by 70, 117 and 140 uV against row 3. Each row holds two A and two B units, so these shifts cancel too; what remains is the change of the bus drops with the row current, at most 0.5 % (140 uV over VT) of the 3.8 uV difference between the A and B means of one row, under 20 nV. Even if every A unit sat at the far end of row 0 and every B unit at the near end of row 3, the difference would be 37.7 - 15.1 + 140 = 163 uV, two thirds of 0.25 mV.

`npn_pair_nx2` has the reference's two rows at a 7.85 um pitch. One bus segment is 11.2 squares, 0.987 Ohm, so the drops from the trunk are 19.7, 34.5, 44.4 and 49.3 uV. The bottom row holds A at the nearest and farthest places (mean 34.5 uV) and B between them (39.5 uV), the top row the other way round, and both sides average 37.0 uV. The trunk between the rows shifts one row by 23 uV as in the reference and cancels in the same way. Even if every A unit sat at the far end and every B unit at the near end, the difference would be 49.3 - 19.7 + 23 = 53 uV.

The base currents of both sizes are a few nA per unit, as in the reference, so their base wiring moves the offset by nanovolts.

## Result

The wiring resistance that signoff leaves out moves the systematic offset of the reference pair by less than 0.05 mV, against the row's 0.25 mV. For `npn_pair_r4` and `npn_pair_nx2` the first-order offset from the wiring is zero by the same symmetries, and a placement with every A unit at the far end and every B unit at the near end would move it by at most 0.16 mV and 0.05 mV. The three cells stay listed in signoff/pending as `hakmatchcells:tool:npn_pair_wire_resistance`, `hakmatchcells:tool:npn_pair_r4_wire_resistance` and `hakmatchcells:tool:npn_pair_nx2_wire_resistance`, each with a 'tool:' reason.
