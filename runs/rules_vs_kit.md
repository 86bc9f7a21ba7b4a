# Own rule measurement against the kit's DRC deck

Run at commit 4d16498 with `python3 -m pytest -q -s tests/test_rules.py -k kit_deck`. The test draws each planted case as a layout of its own and judges it with our `rules` measurement. It then places all cases in one layout, 150 um apart, and runs the kit's deck once on that layout with `run_drc.py --table=latchup --table=metal1 --table=metaln --table=topmetal2 --mp=1 --density_thr=1` (KLayout 0.30.8). A case fails in the deck when the deck puts a marker of the case's rule in the case's cell. No case drew a marker of another of these rules.

We also ran the deck's default run (`run_drc.py --path=planted.gds --mp=1 --density_thr=1`, no table named, 28 s) on the same layout. It flagged the same 12 cases under these 12 rules. With `--precheck_drc` the deck runs none of them, and with `--no_recommended` it drops TM2.bR. The SG13G2 Layout Rules (Rev. 0.4, section 7.2) say that latch-up rules are not checked by default, but the KLayout deck runs LU.b in its default run.

## Wide-metal spacing

Each case is a wide line with one narrow neighbour. In the failing case the width, the run and the space are each one grid step (5 nm) past the limit. Each of the other three cases puts one of them exactly on its limit, which passes, because the rule asks for a line "wider than" the width, a parallel run "more than" the run and a space not below the value.

| rule | space, width, run (um) | failing case: ours / deck | width on the limit | run on the limit | space on the limit |
| --- | --- | --- | --- | --- | --- |
| M1.e | 0.22, 0.30, 1.0 | FAIL / FAIL | PASS / PASS | PASS / PASS | PASS / PASS |
| M1.f | 0.60, 10.0, 10.0 | FAIL / FAIL | PASS / PASS | PASS / PASS | PASS / PASS |
| M2.e to M5.e | 0.24, 0.39, 1.0 | FAIL / FAIL on each | PASS / PASS on each | PASS / PASS on each | PASS / PASS on each |
| M2.f to M5.f | 0.60, 10.0, 10.0 | FAIL / FAIL on each | PASS / PASS on each | PASS / PASS on each | PASS / PASS on each |
| TM2.bR | 5.0, 5.0, 50.0 | FAIL / FAIL | PASS / PASS | PASS / PASS | PASS / PASS |

We read width and run as the deck does. A wide line is what is left after the metal is shrunk and grown again by half the width limit, and the run is the length over which the two facing edges' projections overlap. The deck accepts runs from the limit plus 1 nm, which on the 5 nm grid is the same as "more than". As in the deck, TopMetal2 under IND makes no wide line. M1.f is measured too, although only the Metal2 to Metal5 rule was asked for, because the kit has the same 0.6 um rule on Metal1.

## LU.b

| case | planted | ours | deck |
| --- | --- | --- | --- |
| lub_pass | a 1 um N+ area whose far edge is 20.000 um from the tie | PASS | PASS |
| lub_fail | a 1 um N+ area whose near edge is 20.005 um from the tie | FAIL | FAIL |
| lub_strip | an N+ strip from 5.000 to 20.005 um off the tie | FAIL | PASS |
| lub_diagonal | an N+ square off the tie's corner, its nearest part 21.077 um away at 22 degrees | FAIL | PASS |

The two readings agree where the whole N+ area lies on one side of the limit, along an axis. They differ on the last two cases, and there the deck does not implement the rule as the layout rules state it. The rule asks that any portion of N+Activ in PWell lie within 20 um of a pSD-PWell tie. The deck grows the ties in 40 octagon steps of 0.5 um and flags an N+ area only when no part of it touches the grown ties. An N+ area that is partly within reach passes as a whole, and off the axes the octagons reach up to 21.65 um. Our measurement judges every part of each N+ area, at euclidean distance, so it is the stricter of the two. The test asserts both differences, so a change in the deck will show.

N+, well and tie are derived as the deck derives them. PWell is the layout's bounding box less NWell, PWell:block and the 1 nm inner border of DigiSub. N+ is Activ under neither pSD nor nSD:block, in PWell, and a tie is Activ under pSD, in PWell. The layout rules (section 4.2) also count PWell:drawing as PWell and nSD:drawing as nSD, which the deck leaves out. We follow the deck.

Our reach of a tie is exact along the axes. Off the axes it is a 512-sided polygon inside the 20 um circle, rounded inwards, so it falls short by under 2 nm. An N+ corner exactly 20 um away at 12 um by 16 um therefore fails, and tests/test_rules.py keeps that case as a listed miss.

## The built pair layouts

`make views check-rules` at commit 4d16498 passes all three pair layouts.

| layout | N+ areas outside a well | farthest part from a tie | wide-metal rules |
| --- | --- | --- | --- |
| npn_pair | 12 | 2.100 um | 11 hold (no Metal5 or TopMetal2 drawn) |
| npn_pair_r4 | 24 | 2.100 um | 11 hold (no Metal5 or TopMetal2 drawn) |
| npn_pair_nx2 | 12 | 2.100 um | 11 hold (no Metal5 or TopMetal2 drawn) |

## The mirror and segment array layouts

`make views` and `python3 -m hakmatchcells.checks rules` on the four new layouts at commit 50554cc pass both rules.

| layout | N+ areas outside a well | farthest part from a tie | wide-metal rules |
| --- | --- | --- | --- |
| nmos_mirror | 12 | 1.660 um | 11 hold (no Metal5 or TopMetal2 drawn) |
| nmos_mirror_vbn | 10 | 1.660 um | 11 hold (no Metal4, Metal5 or TopMetal2 drawn) |
| rppd_array | none | none | 11 hold (no Metal4, Metal5 or TopMetal2 drawn) |
| rppd_array_series | none | none | 11 hold (no Metal4, Metal5 or TopMetal2 drawn) |
