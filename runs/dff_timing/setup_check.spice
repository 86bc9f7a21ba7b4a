dff setup and hold at slow_cold by a second method: one flip-flop for each D-to-CLK time s or CLK-to-D time h
.lib cornerMOSlv.lib mos_ss
.temp -40
.include ../../build/extracted/dff.spice

* ONE TRIAL: D rises s before the CLK edge at 4 ns, Q loaded as in the timing bench
.subckt trial clk clr vdd s=0
XDUT d clk clr q vdd 0 dff
VD d 0 PWL(0 0 {4000p-s-25p} 0 {4000p-s+25p} 1.2)
XLOADN load q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XLOADP load q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
CLOAD q 0 5f
.ends trial

* ONE HOLD TRIAL: Q holds 1 from the edge at 0.5 ns, D falls at 2.5 ns and rises again h after the edge at 4 ns
.subckt hold clk clr vdd h=0
XDUT d clk clr q vdd 0 dff
VD d 0 PWL(0 1.2 2475p 1.2 2525p 0 {4000p+h-25p} 0 {4000p+h+25p} 1.2)
XLOADN load q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XLOADP load q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
CLOAD q 0 5f
.ends hold

VDD vdd 0 1.2
VCLK clk 0 PWL(0 0 475p 0 525p 1.2 1975p 1.2 2025p 0 3975p 0 4025p 1.2)
VCLR clr 0 PWL(0 1.2 275p 1.2 325p 0)
X60 clk clr vdd trial s=60p
X30 clk clr vdd trial s=30p
X25 clk clr vdd trial s=25p
X20 clk clr vdd trial s=20p
X15 clk clr vdd trial s=15p
X10 clk clr vdd trial s=10p
X0 clk clr vdd trial s=0
XM10 clk clr vdd trial s=-10p
XH300 clk clr vdd hold h=300p
XH100 clk clr vdd hold h=100p
XH90 clk clr vdd hold h=90p
XH85 clk clr vdd hold h=85p
XH80 clk clr vdd hold h=80p
XH70 clk clr vdd hold h=70p
XH50 clk clr vdd hold h=50p

.control
set num_threads=1
tran 1p 5500p
meas tran q_end_x60 find v(x60.q) at=5400p
meas tran clock_to_q_x60 trig v(clk) val=0.6 rise=2 targ v(x60.q) val=0.6 rise=1
meas tran q_end_x30 find v(x30.q) at=5400p
meas tran clock_to_q_x30 trig v(clk) val=0.6 rise=2 targ v(x30.q) val=0.6 rise=1
meas tran q_end_x25 find v(x25.q) at=5400p
meas tran clock_to_q_x25 trig v(clk) val=0.6 rise=2 targ v(x25.q) val=0.6 rise=1
meas tran q_end_x20 find v(x20.q) at=5400p
meas tran clock_to_q_x20 trig v(clk) val=0.6 rise=2 targ v(x20.q) val=0.6 rise=1
meas tran q_end_x15 find v(x15.q) at=5400p
meas tran clock_to_q_x15 trig v(clk) val=0.6 rise=2 targ v(x15.q) val=0.6 rise=1
meas tran q_end_x10 find v(x10.q) at=5400p
meas tran clock_to_q_x10 trig v(clk) val=0.6 rise=2 targ v(x10.q) val=0.6 rise=1
meas tran q_end_x0 find v(x0.q) at=5400p
meas tran clock_to_q_x0 trig v(clk) val=0.6 rise=2 targ v(x0.q) val=0.6 rise=1
meas tran q_end_xm10 find v(xm10.q) at=5400p
meas tran clock_to_q_xm10 trig v(clk) val=0.6 rise=2 targ v(xm10.q) val=0.6 rise=1
meas tran q_end_xh300 find v(xh300.q) at=5400p
meas tran clock_to_q_xh300 trig v(clk) val=0.6 rise=2 targ v(xh300.q) val=0.6 fall=1
meas tran q_end_xh100 find v(xh100.q) at=5400p
meas tran clock_to_q_xh100 trig v(clk) val=0.6 rise=2 targ v(xh100.q) val=0.6 fall=1
meas tran q_end_xh90 find v(xh90.q) at=5400p
meas tran clock_to_q_xh90 trig v(clk) val=0.6 rise=2 targ v(xh90.q) val=0.6 fall=1
meas tran q_end_xh85 find v(xh85.q) at=5400p
meas tran clock_to_q_xh85 trig v(clk) val=0.6 rise=2 targ v(xh85.q) val=0.6 fall=1
meas tran q_end_xh80 find v(xh80.q) at=5400p
meas tran clock_to_q_xh80 trig v(clk) val=0.6 rise=2 targ v(xh80.q) val=0.6 fall=1
meas tran q_end_xh70 find v(xh70.q) at=5400p
meas tran clock_to_q_xh70 trig v(clk) val=0.6 rise=2 targ v(xh70.q) val=0.6 fall=1
meas tran q_end_xh50 find v(xh50.q) at=5400p
meas tran clock_to_q_xh50 trig v(clk) val=0.6 rise=2 targ v(xh50.q) val=0.6 fall=1
.endc
.end
