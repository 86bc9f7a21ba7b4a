# Largest time step of the encoder bench

The encoder deck ran at a largest step of 50 ps until commit c7dad4b, which set 100 ps. A step of 250 ps had run the 200 MHz record at typ in 0.63 of the time, but in CI at commit 90a2e34 the planted fault's run at typ stopped with "timestep too small" at 424 ns on a PMOS stack node of a majority (xmaj14_p2), so the deck went back to 50 ps (runs/budget.md, The encoder). This note records what we tried to find the cause, and the runs on which 100 ps was kept.

## Why the failure does not replay

Magic's extraction with R names the pieces of the supply nets differently on every run. Two extractions of the same encoder layout at commit 048dfb0 (the CI-style run in `build/signoff/flash4` and a `signoff sim --out` run) hold the same elements and values, but pieces such as `VDD__label1xt83` and `VDD__label1xt80` trade names, so each signoff run simulates a netlist in another order. The run that failed in CI can't be rebuilt exactly.

On this machine the failing case did not fail again. The fault's netlist (the patch `tests/faults/encoder_majority_bypassed.patch` applied, `make`, `signoff sim signoff/flash4.toml encoder --corner typ`) ran at typ without a stop:

| deck | largest step | runs | result |
| --- | --- | --- | --- |
| 200 MHz record alone | 250 ps | 1 | 16 wrong words, idd_ua 38.359 |
| 300 MHz record alone | 250 ps | 1 | 16 wrong words, idd_ua 57.332 |
| both records in one deck (alterparam and reset), as at commit 90a2e34 | 250 ps | 1 | the same figures at both rates |
| 200 MHz record, netlist elements in four shuffled orders | 250 ps | 4 | the same figures |
| 200 MHz record | 500 ps and 1 ns | 1 each | 16 wrong words, idd_ua 38.334 and 38.393 |

The failure is therefore rare here, and we have not found its cause. We did not measure how often it occurs.

## Rejected time points

ngspice counts the time points that it rejects, either for a Newton iteration that does not converge or for a local truncation error that is too large, and cuts the step after each one. A stop with "timestep too small" is the end of a series of such cuts. We ran the 200 MHz record at typ on the extracted encoder, clean and with the fault, with `rusage all` after the transient (netlists of the `signoff sim` runs at 048dfb0 with the step changed, ngspice 45, one thread, six runs at a time on the machine):

| largest step | netlist | time points | rejected | iterations |
| --- | --- | --- | --- | --- |
| 50 ps | clean | 32938 | 142 | 90535 |
| 50 ps | fault | 32438 | 32 | 90607 |
| 100 ps | clean | 20411 | 87 | 67961 |
| 100 ps | fault | 20370 | 79 | 69599 |
| 250 ps | clean | 14398 | 317 | 53606 |
| 250 ps | fault | 14287 | 391 | 55441 |

At 100 ps ngspice rejects about as many time points as at 50 ps, and at 250 ps two to twelve times as many as at 50 ps. This agrees with the failure at 250 ps but does not prove its cause. The operating point of every run also warns of a singular matrix at `xdut.xb1_n1`, a stack node of an XOR2, which floats when both of its series devices are off, and ngspice settles it by gmin stepping. We did not try the simulator's shunt option or the Gear method, because without a failing case neither could be shown to help.

## 100 ps against 50 ps

`python3 -m hakmatchcells.analysis.encoder_bench --against FIRST SECOND` strobes two waveform files of the record and counts the words that differ, and gives the ratio of their mean VDD currents. Each 100 ps run was compared with the 50 ps run of the same netlist and corner.

| run | corner | words differing | idd_ua at 100 ps over 50 ps |
| --- | --- | --- | --- |
| bench | typ | 0 | 1.0025 |
| bench | slow_cold | 0 | 1.0032 |
| bench | fast_hot | 0 | 1.0058 |
| fault | typ | 0 | 1.0032 |
| fault | slow_cold | 0 | 1.0025 |
| fault | fast_hot | 0 | 1.0074 |

The 50 ps runs of the bench and of the fault at typ are those of `signoff run signoff/flash4.toml -j 5` at commit 048dfb0, and those of the fault at slow_cold and fast_hot come from `signoff sim signoff/flash4.toml encoder --corner CORNER` on a copy with the fault patch. The 100 ps runs are `signoff sim signoff/flash4.toml encoder -j 3` on copies of 048dfb0 with the step changed, one clean and one with the fault patch. Every run gave 0 wrong words clean and 16 with the fault, as at 50 ps, and idd_ua within 0.8%.

Each of these six 100 ps netlists then ran again in three shuffled orders:

    python3 runs/encoder_step/shuffle.py RUN_FOLDER OUT --spiceinit SPICEINIT --seeds 1-3 --step 100p

All 18 runs passed with the same errors and idd_ua as the unshuffled run.

## Cost

The 200 MHz record of the clean netlist at typ, with the three steps run at the same time on the machine (`shuffle.py ... --seeds 0-0`), took 541 core-s at 50 ps, 413 at 100 ps and 324 at 250 ps. 100 ps costs 0.76 of 50 ps, and we keep it. 250 ps would save another fifth, at the rejection rate above.
