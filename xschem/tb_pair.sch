v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input offset of the reference npn13G2 pair: the input voltage that balances the two collector currents.} -300 -340 0 0 0.3 0.3 {}
T {The DC sweep keeps one mismatch draw for the whole search.} -300 -310 0 0 0.3 0.3 {}
C {npn_pair.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 10 0 0 {name=l1 lab=ba}
C {lab_pin.sym} -80 30 0 0 {name=l2 lab=bb}
C {lab_pin.sym} 80 10 0 1 {name=l3 lab=ca}
C {lab_pin.sym} 80 30 0 1 {name=l4 lab=cb}
C {lab_pin.sym} 80 50 0 1 {name=l5 lab=e}
C {lab_pin.sym} 80 70 0 1 {name=l6 lab=0}
C {vsource.sym} 300 -200 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 300 -230 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 300 -170 0 0 {name=l8 lab=0}
C {vsource.sym} 400 -200 0 0 {name=Vca value=0 savecurrent=false}
C {lab_pin.sym} 400 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 400 -170 0 0 {name=l10 lab=ca}
C {vsource.sym} 500 -200 0 0 {name=Vcb value=0 savecurrent=false}
C {lab_pin.sym} 500 -230 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 500 -170 0 0 {name=l12 lab=cb}
C {vsource.sym} -300 100 0 0 {name=Vcm value=0.9 savecurrent=false}
C {lab_pin.sym} -300 70 0 0 {name=l13 lab=bb}
C {lab_pin.sym} -300 130 0 0 {name=l14 lab=0}
C {vsource.sym} -200 100 0 0 {name=Vd value=0 savecurrent=false}
C {lab_pin.sym} -200 70 0 0 {name=l15 lab=ba}
C {lab_pin.sym} -200 130 0 0 {name=l16 lab=bb}
C {isource.sym} 200 150 0 0 {name=Itail value=40u}
C {lab_pin.sym} 200 120 0 0 {name=l17 lab=e}
C {lab_pin.sym} 200 180 0 0 {name=l18 lab=0}
C {code_shown.sym} -300 250 0 0 {name=BENCH only_toplevel=true value="
.control
set num_threads=1
dc Vd -30m 30m 0.25m
let balance = i(Vca) - i(Vcb)
meas dc offset_v when balance=0
let offset_mv = offset_v * 1000
print offset_mv
.endc
"}
