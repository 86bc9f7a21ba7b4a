# Does alterparam with reset redraw the kit's mismatch?

The second review of the plan holds that in ngspice an alterparam step, which needs a reset, expands the netlist again and redraws the random mismatch parameters, so that every step of an offset bisection tests another comparator.

The deck `alterparam_redraw.sp` beside this file holds one npn13G2 from the kit's HBT mismatch library (hbt_typ_mismatch) at a fixed base voltage, with `.option seed=7`. It runs an operating point, then twice sets the same parameter value with alterparam, resets and runs again. It was run at commit ffb3137 with ngspice 45 and the kit's .spiceinit copied beside it:

    PDK=ihp-sg13g2 ngspice -b alterparam_redraw.sp

| run | collector current |
| --- | --- |
| seed 7, first operating point | 126.881 uA |
| seed 7, after the first alterparam and reset | 126.881 uA |
| seed 7, after the second alterparam and reset | 126.881 uA |
| seed 8 (the same deck with seed=8), first operating point | 147.805 uA |
| hbt_typ without mismatch | 139.918 uA |

The mismatch is active (seeds 7 and 8 differ from each other and from the nominal device), and with a fixed seed the device is the same after each reset. In this setup the case does not hold. The pair bench does not depend on it, because it finds the offset in one DC sweep. The offset bench of the comparator, which is not built yet, must show the same for its own deck with a test that the device parameters agree at the first and last bisection step (pending row `hakmatchcells:row:offset_alter`).

The offset bench, built since, shows it for its own deck: it solves the operating point at the threshold again after the last bisection step, and the own row `offset_one_draw` of `signoff/flash4.toml` holds the change of the preamplifier output within 1 uV (runs/offset.md). The pending row `hakmatchcells:row:offset_alter` was closed by that row.
