latch with DP and DN at the top of their NAND stacks: decisions at 1 to 20 mV from either state
.lib cornerMOSlv.lib mos_tt
.include latch_top_stack.spice
.temp 27
.options method=gear

* STIMULUS
* each test cycle follows a cycle of -100 mV (Q low) before a positive test and of +100 mV
* (Q high) before a negative one
Vdd vdd 0 1.2
Vclk clk 0 pulse(0 1.2 2.475n 50p 50p 2.45n 5n)
Vrst rst 0 pwl(0 1.2 1n 1.2 1.05n 0)
Vcm cm 0 1.0
Vdv dv 0 pwl(0n -100m 5n -100m 5.1n 1m 10n 1m 10.1n 100m 15n 100m 15.1n -1m 20n -1m 20.1n -100m 25n -100m 25.1n 5m 30n 5m 30.1n 100m 35n 100m 35.1n -5m 40n -5m 40.1n -100m 45n -100m 45.1n 10m 50n 10m 50.1n 100m 55n 100m 55.1n -10m 60n -10m 60.1n -100m 65n -100m 65.1n 15m 70n 15m 70.1n 100m 75n 100m 75.1n -15m 80n -15m 80.1n -100m 85n -100m 85.1n 20m 90n 20m 90.1n 100m 95n 100m 95.1n -20m 100n -20m)
Einp inp cm dv 0 0.5
Einn inn cm dv 0 -0.5
xdut inp inn clk rst q qb vdd 0 latch
Cq q 0 5f
Cqb qb 0 5f

.control
tran 2p 100n 0 5p
meas tran q_p1 find v(q) at=9.9n
meas tran q_m1 find v(q) at=19.9n
meas tran q_p5 find v(q) at=29.9n
meas tran q_m5 find v(q) at=39.9n
meas tran q_p10 find v(q) at=49.9n
meas tran q_m10 find v(q) at=59.9n
meas tran q_p15 find v(q) at=69.9n
meas tran q_m15 find v(q) at=79.9n
meas tran q_p20 find v(q) at=89.9n
meas tran q_m20 find v(q) at=99.9n
.endc
.end
