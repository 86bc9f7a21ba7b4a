# CI budget

Core-seconds are user plus system CPU time of the command and its children, from `/usr/bin/time -f "%e %U %S"`, on this project's 8-core development machine at commit 68565d6, while other work shared the machine. Each signoff step was run alone, so each includes its own reading of the layouts.

## Measured steps of the primitives configuration

The configuration holds seven cells (three pair sizes, two mirrors, two segment arrays), three benches at three corners with 40 Monte Carlo samples each, and six faults.

| step | command | wall s | core-s |
| --- | --- | --- | --- |
| build of seven layouts, three generated schematics and six xschem netlists | `make clean views netlists` | 7.2 | 7.2 |
| own checks (centroid, dummies, ring, rules) on seven layouts | `make check` | 4.4 | 4.4 |
| generator, check and rule tests | `python3 -m pytest -q tests` | 19.3 | 19.2 |
| DRC, kit KLayout deck, seven cells | `signoff run signoff/primitives.toml --only drc` | 8.3 | 20.1 |
| LVS, seven cells | `signoff run signoff/primitives.toml --only lvs` | 1.8 | 5.5 |
| extraction, seven cells | `signoff run signoff/primitives.toml --only pex` | 2.8 | 8.0 |
| pair, mirror and segments benches: 3 x 123 runs | `signoff run signoff/primitives.toml --only spec` | 17.1 | 109.1 |
| six faults, each a copy, `make views` and an own check | `signoff run signoff/primitives.toml --only faults` | 14.9 | 54.0 |
| flash4 configuration, every row pending | `signoff run signoff/flash4.toml` | 1.0 | 1.7 |
| the whole primitives configuration | `signoff run signoff/primitives.toml` | 31.7 | 175.0 |

The three benches cost about the same per run. The pair bench is one 241-point DC sweep, the mirror bench a 3-point DC sweep, and the segments bench an operating point, and each run costs about 0.3 core-s, most of it in starting ngspice and loading the kit's models (runs/mirror_error.md and runs/segment_error.md give the cost of each bench alone). In `python3 -m pytest -q tests --durations=12` at commit 2d2b648, the comparison with the kit's DRC deck took 6.0 s and each of the five tests that applies a fault patch to a copy and builds there took 0.6 to 0.9 s.

CI for this state (`make`, then `make ci`, which builds again, runs the own checks, pytest and both signoff configurations) is about 210 core-s, so it stays far inside the 60 minutes on 2 cores.

## Plan for the converter

The architecture's table of 119 core-minutes still stands as the target. Its largest line, the transient benches of the extracted top, is not measured yet: the cost of one clock period of a 15-slice stand-in is pending (`hakmatchcells:study:simulation_cost`).
