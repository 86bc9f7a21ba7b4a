# Error of the reference NMOS tail mirror against the hand figure

Run at commit c15a72f with `signoff sim signoff/primitives.toml mirror --samples 40` on the extracted `nmos_mirror` (R and C), 40 fixed-seed Monte Carlo samples at each corner. The reference has 2 units and each output 4, all sg13_lv_nmos of W/L = 4/2 um with 2 fingers, in the row DBCABCCBACBD. The bench sinks 20 uA into IREF, holds OUT1 and OUT2 at the IREF voltage and prints the error of each output against twice the reference current (error_pct for OUT1, error2_pct for OUT2). It also prints gm/Id of the reference from a 2% step of its current.

## Systematic error

| corner | OUT1 (error_pct) | OUT2 (error2_pct) | gm/Id |
| --- | --- | --- | --- |
| typ, 27 C | 0.00056 % | -0.00033 % | 10.62 /V |
| slow_cold, -40 C | 0.00104 % | -0.00008 % | 12.83 /V |
| fast_hot, 125 C | -0.00086 % | -0.00148 % | 8.15 /V |

The row mirror_error_systematic (0.5%) is met with a wide margin at every corner. An operating point of the same typ deck (the run.sp that signoff leaves in build/signoff/primitives.sim.mirror/spec/mirror/typ, with `op` in place of its control block) puts the sources about 130 uV above the VSS port, and the source nodes of the active fingers differ by less than 8 uV, which is below 0.01% of current at these gm/Id.

## Monte Carlo sigma

Magic extracts each finger as its own sg13_lv_nmos of W/L = 2/2 um, so the reference holds 4 mismatch instances and each output 8. The kit's mismatch library (sg13g2_moslv_mismatch.lib) gives every instance a threshold sigma of 3.9 mV um / sqrt(W L), a current-factor sigma of 0.5% um / sqrt(W L), and width and length sigmas of 4 nm and 2 nm.

- Threshold. Each finger has 1.95 mV. The mean over the reference is 0.975 mV and over one output 0.689 mV, so their difference has 1.194 mV.
- Current factor, width and length. Each finger has 0.25%, 0.2% and 0.1%, together 0.335%. The reference against one output gives 0.205%.
- The hand sigma of the error is sqrt((gm/Id x 1.194 mV)^2 + (0.205%)^2).

| corner | gm/Id | hand sigma | measured sigma, OUT1 | ratio | measured sigma, OUT2 | ratio |
| --- | --- | --- | --- | --- | --- | --- |
| typ | 10.62 /V | 1.28 % | 1.39 % | 1.08 | 1.25 % | 0.97 |
| slow_cold | 12.83 /V | 1.55 % | 1.69 % | 1.10 | 1.52 % | 0.98 |
| fast_hot | 8.15 /V | 0.99 % | 1.04 % | 1.05 | 0.96 % | 0.97 |

A sigma from 40 samples has a relative spread of about 11%, so every ratio agrees with the hand figure, and a factor of 2 would stand out. The stretch row mirror_error_sigma (2.0%) is met at every corner, with 1.69% at slow_cold.

## Sizing

Each output is W/L = 16/2 um at 40 uA. That is as deep in inversion as the 8/1 of the plan, so its saturation voltage is about the same. With units of 2/1 um the fingers would have a quarter of the area, and the same hand figure with the gm/Id above gives 2.6% at typical and 3.1% at slow_cold, over the stretch row. We therefore took the four times larger gate area.

The gm/Id above puts the saturation voltage of a tail near 2 / (gm/Id), about 0.16 V at slow_cold. The plan's headroom leaves the tail drain at about 0.17 V there, so the margin is small, and the comparator's bench must show the tails in saturation at that corner.

## Cost

`signoff sim signoff/primitives.toml mirror --samples 40` took 8.6 s of wall time and 44.2 core-seconds for 3 x 41 runs, measured with `/usr/bin/time` on the shared machine. With `--samples 0` it took 3.0 s and 4.2 core-seconds.
