# Segment error of the reference rppd array against the hand figure

Run at commit be0908a with `signoff run signoff/primitives.toml --only spec` and `signoff sim signoff/primitives.toml segments --corner CORNER --samples 40` on the extracted `rppd_array` ("rc"). The array holds two loads of two units each (ABBA between two dummies at each end), each unit an rppd of w = 3 um and l = 23.4 um, about 2.05 kOhm. The bench drives 40 uA through each load and reads the drop across each of the four active units. The middle unit is R5, the third active unit from the left (a B unit).

## Systematic error

| corner | mean unit resistance | worst_pct | error_pct (R5) |
| --- | --- | --- | --- |
| typ, 27 C | 2046.0 Ohm | 0.151 % | 0.142 % |
| slow_cold, -40 C | 2228.0 Ohm | 0.139 % | 0.130 % |
| fast_hot, 125 C | 1879.4 Ohm | 0.165 % | 0.154 % |

The spread comes from the wiring of the join inside each load, which Magic extracts as 6.1 Ohm (A) and 5.9 Ohm (B). signoff gives the inner join's own name to the piece at one of its two units, so the whole join falls into one unit's reading, and that unit reads about half a join above the mean and its partner half a join below it. The row limit of 0.2 % is met at all three corners.

Four units of about 1 kOhm per load do not meet it. The generator of commit be0908a with `units=4, length=11.3`, extracted by signoff with "rc" and read by a deck of the same kind at typ (`signoff sim` on a configuration kept under build/), gives unit errors from -0.59 % to +0.61 %, because three joins fall into four readings and one unit takes two of them. We therefore use two longer units per load.

## Monte Carlo

The kit's rppd mismatch (resistors_mod_mismatch.lib with the r3_cmc model, drawn geometry) gives each unit three independent terms. The rppd subcircuit hands the model L = 23.4 um and W = 3.006 um.

| term | kit parameter | relative sigma of the unit body |
| --- | --- | --- |
| sheet resistance | smm_rsh = 1.5 % um, over sqrt(L W) | 0.179 % |
| width | smm_w = 0.01 um, over sqrt(L), against an effective width of 3.012 um | 0.069 % |
| length | smm_l = 0.01 um, over sqrt(W), against 23.4 um | 0.025 % |
| together | | 0.193 % |

The body is 2020 Ohm of the 2046 Ohm that the bench reads (the rest is the model's end resistance and the extracted wiring, which do not vary), so one unit has a sigma of 0.190 %. error_pct compares R5 with the mean of four units, which scales that sigma by sqrt(3/4), so the hand figure is 0.165 %.

| corner | hand sigma | measured sigma, 40 samples | ratio |
| --- | --- | --- | --- |
| typ | 0.165 % | 0.174 % | 1.06 |
| slow_cold | 0.165 % | 0.174 % | 1.06 |
| fast_hot | 0.165 % | 0.174 % | 1.06 |

A sigma from 40 samples has a relative spread of about 11 %, so the measurement agrees with the hand figure, and a factor of 2 would stand out. The sigma is the same at every corner because the mismatch is relative and the fixed seeds draw the same samples. The stretch row segment_error_sigma (0.5 %) is met.

## Cost

Each corner with 40 samples takes 3.6 to 3.7 s wall and 11.7 to 12.5 core-s (`/usr/bin/time -f "%e %U %S"` on `signoff sim ... --samples 40`), so the bench costs about 36 core-s for 123 runs, about 0.3 core-s a run.
