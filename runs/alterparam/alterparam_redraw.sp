alterparam redraw probe: one npn13G2 with the kit mismatch library, the same input at three steps
.lib cornerHBT.lib hbt_typ_mismatch
.param vin=0.8
.option seed=7
Vb b 0 {vin}
Vc c 0 1.0
XQ1 c b 0 0 npn13G2 Nx=1
.control
op
print i(Vc)
alterparam vin=0.8
reset
op
print i(Vc)
alterparam vin=0.8
reset
op
print i(Vc)
.endc
.end
