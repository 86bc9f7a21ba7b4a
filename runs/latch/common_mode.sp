* Preamplifier output common mode and load at the threshold of comparator 1
xdut vinp vinn vrefp vrefn vbn clk rst q qb pap pan vdd 0 comparator
Vdd vdd 0 {vdd}
Vrefp vrefp 0 0.9625
Vrefn vrefn 0 1.1375
Vinp vinp 0 0.9625
Vinn vinn 0 1.1375
Vclk clk 0 0
Vrst rst 0 {vdd}
Ibias vdd vbn 20u
XMR1 vbn vbn 0 0 sg13_lv_nmos w=4u l=2u ng=2 m=1
XMR2 vbn vbn 0 0 sg13_lv_nmos w=4u l=2u ng=2 m=1
.nodeset v(vbn)=0.6

.control
set num_threads=1
op
let vcm_v = (v(pap) + v(pan)) / 2
let tails_ua = (-i(Vdd) - 20u) * 1e6
let load_kohm = (v(vdd) - vcm_v) / (tails_ua / 2) * 1e3
print vcm_v
print tails_ua
print load_kohm
.endc
.end
