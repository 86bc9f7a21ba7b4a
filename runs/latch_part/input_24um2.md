# Latch part, attempt 3: input devices of 24 um2

Two latches were built from commit cad16ba with the input devices of the drawn latch widened to 96/0.25 um (24 um2, 48 fingers) in the generator's defaults and the schematic, one with the tail of 4/0.25 um and one with 6/0.25 um. Neither was committed. Each ran `signoff sim signoff/flash4.toml offset --samples 40 --corner fast_hot` and `signoff sim runs/latch/study.toml latch --samples 40 --corner slow_cold`.

| tail | latch part at fast_hot | offset sigma at fast_hot | latch alone at slow_cold: sigma, worst t1, largest charge |
| --- | --- | --- | --- |
| 4/0.25 um | 0.97 mV | 1.70 mV | 1.47 mV, 2.08 ns, 1035 fC |
| 6/0.25 um | 1.04 mV | 1.70 mV | 1.50 mV, 1.80 ns, 1050 fC |

The first meets the row at fast_hot but decides 1 mV in 2.08 ns at slow_cold, past the 2.0 ns that the latch must keep. The second decides in time and misses the row. Against the drawn latch (1.55 mV at slow_cold on 40 samples), the larger input pair lowers the latch's own sigma by 3 to 5% and draws about 20% more charge, because the cross-coupled pairs and the length mismatch of the input devices set most of what remains. The spread of 40 samples is about 11% of a sigma, and the kit draws each seed's mismatch in the order of the netlist's devices, so the three fast_hot figures of 0.97 to 1.17 mV do not separate the drawings.
