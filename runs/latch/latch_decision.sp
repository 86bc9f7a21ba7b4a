latch decisions at +-5 mV and +-1 mV, reset, and the decision times
* run with a corner and a netlist after it: ngspice -b latch_decision.sp tt.sp schematic.sp
.options method=gear

* STIMULUS
* CLK rises at 2.5 ns and every 5 ns after; the input steps while CLK is low, so that Q
* changes at every decision, and RST is high at the start and once more while CLK is low
Vdd vdd 0 1.2
Vclk clk 0 pulse(0 1.2 2.475n 50p 50p 2.45n 5n)
Vrst rst 0 pwl(0 1.2 1n 1.2 1.05n 0 25.5n 0 25.55n 1.2 26.5n 1.2 26.55n 0)
Vcm cm 0 1.0
Bdiff dv 0 v = (time < 5n ? 5m : time < 10n ? -5m : time < 15n ? 1m : time < 20n ? -1m : 5m)
Einp inp cm dv 0 0.5
Einn inn cm dv 0 -0.5
xdut inp inn clk rst q qb vdd 0 latch
Cq q 0 5f
Cqb qb 0 5f

.control
tran 1p 28n 0 5p
meas tran q_reset find v(q) at=2.4n
meas tran qb_reset find v(qb) at=2.4n
meas tran q_p5 find v(q) at=7.4n
meas tran q_m5 find v(q) at=12.4n
meas tran q_p1 find v(q) at=17.4n
meas tran q_m1 find v(q) at=22.4n
meas tran q_before find v(q) at=25.4n
meas tran q_cleared find v(q) at=27.4n
meas tran qb_cleared find v(qb) at=27.4n
meas tran t_p5 trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
meas tran t_m5 trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 fall=1
meas tran t_p1 trig v(clk) val=0.6 rise=3 targ v(q) val=0.6 rise=2
meas tran t_m1 trig v(clk) val=0.6 rise=4 targ v(q) val=0.6 fall=2
.endc
.end
