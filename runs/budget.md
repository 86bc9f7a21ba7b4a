# CI budget

Core-seconds are user plus system CPU time of the command and its children, from `/usr/bin/time -f "%e %U %S"`, on this project's 8-core development machine at commit ffb3137. Each signoff step was run alone, so each includes its own reading of the layouts.

## Measured steps of the primitives configuration

| step | command | wall s | core-s |
| --- | --- | --- | --- |
| build of three pair layouts and two xschem netlists | `make clean all` | 2.5 | 2.5 |
| own checks and generator tests | `python3 -m pytest -q tests` | 1.9 | 1.8 |
| DRC, kit KLayout deck, three cells | `signoff run signoff/primitives.toml --only drc` | 9.0 | 19.0 |
| LVS, three cells | `signoff run signoff/primitives.toml --only lvs` | 1.5 | 3.2 |
| extraction, three cells | `signoff run signoff/primitives.toml --only pex` | 2.0 | 3.6 |
| pair bench: 3 corners plus 3 x 40 Monte Carlo samples, 123 runs | `signoff run signoff/primitives.toml --only spec` | 7.3 | 41.2 |
| two faults, each a copy, `make views` and an own check | `signoff run signoff/primitives.toml --only faults` | 4.1 | 7.6 |
| flash4 configuration, every row pending | `signoff run signoff/flash4.toml` | 0.9 | 1.6 |

One pair bench run (a 241-point DC sweep of the extracted pair) costs about 0.3 core-s, which is the 41.2 core-s of the spec step, less its extraction, over 123 runs. The whole of CI for this state is about 80 core-s, so it stays far inside the 60 minutes on 2 cores.

## Plan for the converter

The architecture's table of 119 core-minutes still stands as the target. Its largest line, the transient benches of the extracted top, is not measured yet: the cost of one clock period of a 15-slice stand-in is pending (`hakmatchcells:study:simulation_cost`).
