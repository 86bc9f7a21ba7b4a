# Latch part, attempt 2: the drawn latch of the second revision

The latch of commit e26d2e5 has input devices of 64/0.25 um (16 um2), cross-coupled pairs of 32/0.25 um (NMOS) and 16/0.25 um (PMOS), a tail of 4/0.25 um and reset devices of 4 um (runs/latch/study.md, The drawn latch). `signoff run signoff/flash4.toml` at commit 0a07d9d gave a latch part of 0.79, 0.55 and 1.17 mV at typ, slow_cold and fast_hot on seeds 1 to 40, so the row is met at typ and slow_cold and missed at fast_hot. Over 300 samples at fast_hot (`signoff sim signoff/flash4.toml offset --samples 300 --corner fast_hot`, commit eb8079e) the latch part is 1.04 mV, and 1.02 mV on samples 41 to 300 (runs/offset.md). The latch alone decides 1 mV within 1.80 ns at slow_cold and draws 858 to 1068 fC per clock.
