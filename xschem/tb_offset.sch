v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input-referred offset of comparator k = 1 (threshold -175 mV), biased through a reference on IBIAS and the VBN line as in a slice.} -400 -400 0 0 0.3 0.3 {}
T {Each step of the search is one clock from an operating point with RST high; the run keeps one mismatch draw throughout.} -400 -370 0 0 0.3 0.3 {}
C {comparator.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 10 0 0 {name=l1 lab=vinp}
C {lab_pin.sym} -80 30 0 0 {name=l2 lab=vinn}
C {lab_pin.sym} -80 50 0 0 {name=l3 lab=vrefp}
C {lab_pin.sym} -80 70 0 0 {name=l4 lab=vrefn}
C {lab_pin.sym} -80 90 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} -80 110 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -80 130 0 0 {name=l7 lab=rst}
C {lab_pin.sym} 80 10 0 1 {name=l8 lab=q}
C {lab_pin.sym} 80 30 0 1 {name=l9 lab=qb}
C {lab_pin.sym} 80 50 0 1 {name=l10 lab=pap}
C {lab_pin.sym} 80 70 0 1 {name=l11 lab=pan}
C {lab_pin.sym} 80 90 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 80 110 0 1 {name=l13 lab=0}
C {vsource.sym} 300 -250 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 300 -280 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 300 -220 0 0 {name=l15 lab=0}
C {vsource.sym} 400 -250 0 0 {name=Vrefp value="0.9625" savecurrent=false}
C {lab_pin.sym} 400 -280 0 0 {name=l16 lab=vrefp}
C {lab_pin.sym} 400 -220 0 0 {name=l17 lab=0}
C {vsource.sym} 500 -250 0 0 {name=Vrefn value="1.1375" savecurrent=false}
C {lab_pin.sym} 500 -280 0 0 {name=l18 lab=vrefn}
C {lab_pin.sym} 500 -220 0 0 {name=l19 lab=0}
C {vsource.sym} 600 -250 0 0 {name=Vinp value="\{1.05 + vd / 2\}" savecurrent=false}
C {lab_pin.sym} 600 -280 0 0 {name=l20 lab=vinp}
C {lab_pin.sym} 600 -220 0 0 {name=l21 lab=0}
C {vsource.sym} 700 -250 0 0 {name=Vinn value="\{1.05 - vd / 2\}" savecurrent=false}
C {lab_pin.sym} 700 -280 0 0 {name=l22 lab=vinn}
C {lab_pin.sym} 700 -220 0 0 {name=l23 lab=0}
C {vsource.sym} 300 250 0 0 {name=Vclk value="pulse(0 \{vdd\} 1.5n 50p 50p 2.45n 5n)" savecurrent=false}
C {lab_pin.sym} 300 220 0 0 {name=l24 lab=clk}
C {lab_pin.sym} 300 280 0 0 {name=l25 lab=0}
C {vsource.sym} 400 250 0 0 {name=Vrst value="pulse(\{vdd\} 0 0.5n 50p 50p 10n 20n)" savecurrent=false}
C {lab_pin.sym} 400 220 0 0 {name=l26 lab=rst}
C {lab_pin.sym} 400 280 0 0 {name=l27 lab=0}
C {isource.sym} -300 -250 0 0 {name=Ibias value=20u}
C {lab_pin.sym} -300 -280 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} -300 -220 0 0 {name=l29 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -150 0 0 {name=MR1 model=sg13_lv_nmos spiceprefix=X w=4u l=2u ng=2 m=1}
C {lab_pin.sym} -180 -180 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} -220 -150 0 1 {name=l31 lab=vbn}
C {lab_pin.sym} -180 -120 0 0 {name=l32 lab=0}
C {lab_pin.sym} -180 -150 0 0 {name=l33 lab=0}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -150 0 0 {name=MR2 model=sg13_lv_nmos spiceprefix=X w=4u l=2u ng=2 m=1}
C {lab_pin.sym} -80 -180 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} -120 -150 0 1 {name=l35 lab=vbn}
C {lab_pin.sym} -80 -120 0 0 {name=l36 lab=0}
C {lab_pin.sym} -80 -150 0 0 {name=l37 lab=0}
C {code_shown.sym} -400 400 0 0 {name=BENCH only_toplevel=true value="
.param vd=-0.175
.control
set num_threads=1

* THRESHOLD, RST high and CLK low
let threshold = -175m
set threshold = \"$&threshold\"
op
let d0 = v(pap) - v(pan)
set d0 = \"$&d0\"
let tails_ua = (-i(Vdd) - 20u) * 1e6
set tails_ua = \"$&tails_ua\"
let ib_balance = -i(Vinp)
set ib_balance = \"$&ib_balance\"
let vbc = max(max(v(vinp) - v(pan), v(vrefn) - v(pan)), max(v(vrefp) - v(pap), v(vinn) - v(pap)))
set vbc = \"$&vbc\"

* PREAMPLIFIER SLOPE
let probe = $threshold + 2m
alterparam vd = $&probe
reset
op
let gain = (v(pap) - v(pan) - $d0) / 2m
set gain = \"$&gain\"
let crossing = $threshold - $d0 / $gain
set crossing = \"$&crossing\"

* FULL STEERING at both ends of the input range
alterparam vd = 0.2
reset
op
let ib_full = -i(Vinp)
set ib_full = \"$&ib_full\"
let vbc = max($vbc, max(max(v(vinp) - v(pan), v(vrefn) - v(pan)), max(v(vrefp) - v(pap), v(vinn) - v(pap))))
set vbc = \"$&vbc\"
alterparam vd = -0.2
reset
op
let vbc = max($vbc, max(max(v(vinp) - v(pan), v(vrefn) - v(pan)), max(v(vrefp) - v(pap), v(vinn) - v(pap))))
set vbc = \"$&vbc\"

* BISECTION, one clock per step around the preamplifier crossing
let low = $crossing - 8m
let high = $crossing + 8m
set low = \"$&low\"
set high = \"$&high\"
set edge_low = \"$&low\"
set edge_high = \"$&high\"
repeat 6
  let mid = ($low + $high) / 2
  set mid = \"$&mid\"
  alterparam vd = $mid
  reset
  tran 20p 4n 0 100p
  meas tran qend find v(q) at=3.9n
  if qend > 0.9
    set high = $mid
  else
    if qend < 0.3
      set low = $mid
    else
      echo Error: undecided at $mid V, Q = $&qend V
      let undecided = missing_vector
    end
  end
end
if $low = $edge_low
  echo Error: the threshold lies below the search window
  let below = missing_vector
end
if $high = $edge_high
  echo Error: the threshold lies above the search window
  let above = missing_vector
end

* SAME DEVICES at the end of the search
alterparam vd = $threshold
reset
op
let redraw_uv = abs(v(pap) - v(pan) - $d0) * 1e6

let offset_mv = (($low + $high) / 2 - $threshold) * 1e3
let preamp_mv = ($crossing - $threshold) * 1e3
let gain = $gain
let tails_ua = $tails_ua
let vbc_max_v = $vbc
let ib_rise_pct = ($ib_full / (2 * $ib_balance) - 1) * 100
print offset_mv
print preamp_mv
print gain
print vbc_max_v
print ib_rise_pct
print tails_ua
print redraw_uv
.endc
"}
