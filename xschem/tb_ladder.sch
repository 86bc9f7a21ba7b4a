v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tap voltages of the reference ladder between ideal references: VREFN = 0.95 V on T00 and VREFP = 1.15 V on T16.} -300 -400 0 0 0.3 0.3 {}
T {tap_error_uv is the largest |V(Tk) - (VREFN + k (VREFP - VREFN) / 16)| over the inner taps k = 1 to 15.} -300 -370 0 0 0.3 0.3 {}
C {ladder.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 10 0 0 {name=l1 lab=t00}
C {lab_pin.sym} -80 30 0 0 {name=l2 lab=t01}
C {lab_pin.sym} -80 50 0 0 {name=l3 lab=t02}
C {lab_pin.sym} -80 70 0 0 {name=l4 lab=t03}
C {lab_pin.sym} -80 90 0 0 {name=l5 lab=t04}
C {lab_pin.sym} -80 110 0 0 {name=l6 lab=t05}
C {lab_pin.sym} -80 130 0 0 {name=l7 lab=t06}
C {lab_pin.sym} -80 150 0 0 {name=l8 lab=t07}
C {lab_pin.sym} -80 170 0 0 {name=l9 lab=t08}
C {lab_pin.sym} -80 190 0 0 {name=l10 lab=t09}
C {lab_pin.sym} -80 210 0 0 {name=l11 lab=t10}
C {lab_pin.sym} -80 230 0 0 {name=l12 lab=t11}
C {lab_pin.sym} -80 250 0 0 {name=l13 lab=t12}
C {lab_pin.sym} -80 270 0 0 {name=l14 lab=t13}
C {lab_pin.sym} -80 290 0 0 {name=l15 lab=t14}
C {lab_pin.sym} -80 310 0 0 {name=l16 lab=t15}
C {lab_pin.sym} -80 330 0 0 {name=l17 lab=t16}
C {lab_pin.sym} 80 10 0 1 {name=l18 lab=0}
C {vsource.sym} 300 -200 0 0 {name=Vrefn value=0.95 savecurrent=false}
C {lab_pin.sym} 300 -230 0 0 {name=l19 lab=t00}
C {lab_pin.sym} 300 -170 0 0 {name=l20 lab=0}
C {vsource.sym} 400 -200 0 0 {name=Vrefp value=1.15 savecurrent=false}
C {lab_pin.sym} 400 -230 0 0 {name=l21 lab=t16}
C {lab_pin.sym} 400 -170 0 0 {name=l22 lab=0}
C {code_shown.sym} -300 450 0 0 {name=BENCH only_toplevel=true value="
.control
set num_threads=1
op
let vrefn = v(t00)
let vrefp = v(t16)
let current = -i(Vrefp)

* WORST TAP against the ideal division
let k = 0
let worst = 0
foreach tap t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
  let k = k + 1
  let error = abs(v($tap) - (vrefn + k * (vrefp - vrefn) / 16))
  let worst = (error gt worst) * error + (error le worst) * worst
end

let tap_error_uv = worst * 1e6
let ladder_ua = current * 1e6
let segment_ohm = (vrefp - vrefn) / current / 16
print tap_error_uv
print ladder_ua
print segment_ohm
.endc
"}
