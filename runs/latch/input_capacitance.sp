* Capacitance of the latch input INP, from the charge of a 10 mV step with CLK low and after a decision with CLK high
xdut inp inn clk rst q qb vdd 0 latch
Vdd vdd 0 {vdd}
Bcm cm 0 V = temper > 100 ? 1.0569 : (temper < 0 ? 1.0497 : 1.0532)
Vinp inp step pwl(0 0 1n 0 1.05n 10m 5n 10m 5.05n 20m)
Estep step cm vd 0 1
Vinn inn cm 0
Vd vd 0 5m
Vclk clk 0 pulse(0 {vdd} 2n 50p 50p 5n 10n)
Vrst rst 0 pulse({vdd} 0 0.5n 50p 50p 100n 200n)
Cq q 0 5f
Cqb qb 0 5f

.control
set num_threads=1
tran 5p 6n 0 10p
meas tran low_charge integ i(Vinp) from=0.9n to=1.5n
meas tran low_leak find i(Vinp) at=0.9n
meas tran high_charge integ i(Vinp) from=4.9n to=5.5n
meas tran high_leak find i(Vinp) at=4.9n
let cin_low_ff = -(low_charge - low_leak * 0.6n) / 10m * 1e15
let cin_high_ff = -(high_charge - high_leak * 0.6n) / 10m * 1e15
print cin_low_ff
print cin_high_ff
.endc
.end
