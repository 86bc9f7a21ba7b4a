v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Resistance of each active unit of the reference rppd array: 40 uA through each load, and the drop across each unit.} -300 -400 0 0 0.3 0.3 {}
T {signoff merges the units of a load before it matches nets, so the inner joins keep names from their places in um.} -300 -370 0 0 0.3 0.3 {}
T {net_8_n0_43 is the join A1 at the bottom heads of R3 and R6, and net_12_n0_43 is B1 at the bottom heads of R4 and R5.} -300 -340 0 0 0.3 0.3 {}
T {The middle unit is R5, the third of the four active units from the left.} -300 -310 0 0 0.3 0.3 {}
C {rppd_array.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 10 0 0 {name=l1 lab=pa}
C {lab_pin.sym} -80 30 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 80 10 0 1 {name=l3 lab=0}
C {lab_pin.sym} 80 30 0 1 {name=l4 lab=0}
C {lab_pin.sym} 80 50 0 1 {name=l5 lab=0}
C {isource.sym} 200 150 0 0 {name=Ia value=40u}
C {lab_pin.sym} 200 120 0 0 {name=l6 lab=0}
C {lab_pin.sym} 200 180 0 0 {name=l7 lab=pa}
C {isource.sym} 300 150 0 0 {name=Ib value=40u}
C {lab_pin.sym} 300 120 0 0 {name=l8 lab=0}
C {lab_pin.sym} 300 180 0 0 {name=l9 lab=pb}
C {code_shown.sym} -300 250 0 0 {name=BENCH only_toplevel=true value="
.control
set num_threads=1
op
let current = 40e-6
let r3 = (v(pa) - v(xdut.net_8_n0_43)) / current
let r4 = (v(pb) - v(xdut.net_12_n0_43)) / current
let r5 = v(xdut.net_12_n0_43) / current
let r6 = v(xdut.net_8_n0_43) / current
let mean = (r3 + r4 + r5 + r6) / 4
let e3 = abs(r3 / mean - 1)
let e4 = abs(r4 / mean - 1)
let e5 = abs(r5 / mean - 1)
let e6 = abs(r6 / mean - 1)
let first = (e3 ge e4) * e3 + (e3 lt e4) * e4
let second = (e5 ge e6) * e5 + (e5 lt e6) * e6
let worst_pct = 100 * ((first ge second) * first + (first lt second) * second)
let error_pct = 100 * (r5 / mean - 1)
let mean_ohm = mean
print mean_ohm
print worst_pct
print error_pct
.endc
"}
