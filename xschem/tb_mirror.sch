v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output current error of the reference NMOS tail mirror: 20 uA into IREF, each output held at the reference drain voltage.} -300 -340 0 0 0.3 0.3 {}
T {The reference has 2 units and each output 4, so each output carries twice the reference current. OUT2 prints as error2_pct.} -300 -310 0 0 0.3 0.3 {}
C {nmos_mirror.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 10 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 80 10 0 1 {name=l2 lab=out1}
C {lab_pin.sym} 80 30 0 1 {name=l3 lab=out2}
C {lab_pin.sym} 80 50 0 1 {name=l4 lab=0}
C {vsource.sym} 300 -200 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 300 -230 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 300 -170 0 0 {name=l6 lab=0}
C {isource.sym} -300 -200 0 0 {name=Iref value=20u}
C {lab_pin.sym} -300 -230 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -300 -170 0 0 {name=l8 lab=feed}
C {vsource.sym} -300 -50 0 0 {name=Vref value=0 savecurrent=false}
C {lab_pin.sym} -300 -80 0 0 {name=l9 lab=feed}
C {lab_pin.sym} -300 -20 0 0 {name=l10 lab=iref}
C {vcvs.sym} 400 -50 0 0 {name=E1 value=1}
C {lab_pin.sym} 400 -80 0 0 {name=l11 lab=hold1}
C {lab_pin.sym} 400 -20 0 0 {name=l12 lab=0}
C {lab_pin.sym} 360 -70 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 360 -30 0 0 {name=l14 lab=0}
C {vsource.sym} 500 -50 0 0 {name=Vout1 value=0 savecurrent=false}
C {lab_pin.sym} 500 -80 0 0 {name=l15 lab=hold1}
C {lab_pin.sym} 500 -20 0 0 {name=l16 lab=out1}
C {vcvs.sym} 400 100 0 0 {name=E2 value=1}
C {lab_pin.sym} 400 70 0 0 {name=l17 lab=hold2}
C {lab_pin.sym} 400 130 0 0 {name=l18 lab=0}
C {lab_pin.sym} 360 80 0 0 {name=l19 lab=iref}
C {lab_pin.sym} 360 120 0 0 {name=l20 lab=0}
C {vsource.sym} 500 100 0 0 {name=Vout2 value=0 savecurrent=false}
C {lab_pin.sym} 500 70 0 0 {name=l21 lab=hold2}
C {lab_pin.sym} 500 130 0 0 {name=l22 lab=out2}
C {code_shown.sym} -300 250 0 0 {name=BENCH only_toplevel=true value="
.control
set num_threads=1
dc Iref 19.8u 20.2u 0.2u
let ratio = 2
let error_pct = (i(Vout1)[1] / (ratio * i(Vref)[1]) - 1) * 100
let error2_pct = (i(Vout2)[1] / (ratio * i(Vref)[1]) - 1) * 100
let gm_id = (i(Vref)[2] - i(Vref)[0]) / (v(iref)[2] - v(iref)[0]) / i(Vref)[1]
print error_pct
print error2_pct
print gm_id
.endc
"}
