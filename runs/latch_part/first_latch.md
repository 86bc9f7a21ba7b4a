# Latch part, attempt 1: the first latch

The first latch was a StrongARM latch with input devices of 32/0.25 um (8 um2), cross-coupled pairs of 8/0.5 um and a tail of 2/0.25 um. `signoff run signoff/flash4.toml` at commit cbf289f measured the offset bench's latch part, the offset less the preamplifier's crossing, at 1.23, 0.85 and 2.28 mV at typ, slow_cold and fast_hot on seeds 1 to 40 (runs/offset.md). The row's limit is 1.0 mV, so this latch misses it at typ and fast_hot. The latch-alone study (runs/latch/study.md) traced most of it to the cross-coupled NMOS, which gave 3.01 mV at the latch input at fast_hot with mismatch in them alone, against 1.57 mV from the input pair.
