# How closely npn13G2 PCells abut

`abut.py` writes pairs of Nx=1 npn13G2 PCells (le 0.9 um, we 0.07 um) side by side in x, and one above a mirrored one in y, at the pitches it lists. The kit's KLayout DRC deck judged them through `signoff run --only drc` on a throw-away configuration in a scratch folder, with the files of commit 37bfb5f, together with the reference pair drawn at the generator's smallest row pitch (`npn_pair(row_pitch=6.46)`).

    python3 runs/placement/abut.py /tmp/abut

| placement | passes at | fails at | first rule |
| --- | --- | --- | --- |
| side by side in x | 5.3, 5.4, 5.5, 5.6, 6.0 um | 5.2 um | Act.b |
| mirrored above in y | 6.2, 6.46, 6.66 um | 6.0, 6.05, 6.1, 6.15 um | Act.b (and Act.e at 6.15 um) |
| reference pair at row pitch 6.46 um, with its wiring and ring | passes | | |

The generator keeps a pitch in x of at least the PCell's width less 0.7 um (6.0 um at Nx=1) and a row pitch of at least 6.46 um. Both were checked with the wiring in place. The smaller pitches that bare PCells allow have not been tried with the wiring.
