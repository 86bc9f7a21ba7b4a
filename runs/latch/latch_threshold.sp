latch decisions at +-0.05, +-0.2, +-1 and +-2 mV from either state of the SR latch
* run with a corner and a netlist after it: ngspice -b latch_threshold.sp tt.sp schematic.sp
.options method=gear

* STIMULUS
* each test cycle follows a cycle of -100 mV (Q low) before a positive test and of +100 mV
* (Q high) before a negative one
Vdd vdd 0 1.2
Vclk clk 0 pulse(0 1.2 2.475n 50p 50p 2.45n 5n)
Vrst rst 0 pwl(0 1.2 1n 1.2 1.05n 0)
Vcm cm 0 1.0
Vdv dv 0 pwl(0n -100m 5n -100m 5.1n 0.05m 10n 0.05m 10.1n 100m 15n 100m 15.1n -0.05m 20n -0.05m 20.1n -100m 25n -100m 25.1n 0.2m 30n 0.2m 30.1n 100m 35n 100m 35.1n -0.2m 40n -0.2m 40.1n -100m 45n -100m 45.1n 1m 50n 1m 50.1n 100m 55n 100m 55.1n -1m 60n -1m 60.1n -100m 65n -100m 65.1n 2m 70n 2m 70.1n 100m 75n 100m 75.1n -2m 80n -2m)
Einp inp cm dv 0 0.5
Einn inn cm dv 0 -0.5
xdut inp inn clk rst q qb vdd 0 latch
Cq q 0 5f
Cqb qb 0 5f

.control
tran 2p 82.5n 0 5p
meas tran q_p0_05 find v(q) at=12.4n
meas tran q_m0_05 find v(q) at=22.4n
meas tran q_p0_2 find v(q) at=32.4n
meas tran q_m0_2 find v(q) at=42.4n
meas tran q_p1 find v(q) at=52.4n
meas tran q_m1 find v(q) at=62.4n
meas tran q_p2 find v(q) at=72.4n
meas tran q_m2 find v(q) at=82.4n
.endc
.end
