unit device capacitances of sg13_lv_nmos and sg13_lv_pmos, typ, 1.2 V, at the encoder sizes
.lib cornerMOSlv.lib mos_tt
.temp 27
vdd vdd 0 1.2
v0src v0 0 0
v0p3src v0p3 0 0.3
v0p6src v0p6 0 0.6
v0p9src v0p9 0 0.9
v1p2src v1p2 0 1.2

* GATE ALONG AN INVERTER'S SWITCHING PATH
xng0 v1p2 v0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=95f pd=0.88u as=95f ps=0.88u pre_layout=0
xng1 v1p2 v0p3 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=95f pd=0.88u as=95f ps=0.88u pre_layout=0
xng2 v0p6 v0p6 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=95f pd=0.88u as=95f ps=0.88u pre_layout=0
xng3 v0 v0p9 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=95f pd=0.88u as=95f ps=0.88u pre_layout=0
xng4 v0 v1p2 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=95f pd=0.88u as=95f ps=0.88u pre_layout=0
xpg0 v1p2 v0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.19p pd=1.38u as=0.19p ps=1.38u pre_layout=0
xpg1 v1p2 v0p3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.19p pd=1.38u as=0.19p ps=1.38u pre_layout=0
xpg2 v0p6 v0p6 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.19p pd=1.38u as=0.19p ps=1.38u pre_layout=0
xpg3 v0 v0p9 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.19p pd=1.38u as=0.19p ps=1.38u pre_layout=0
xpg4 v0 v1p2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.19p pd=1.38u as=0.19p ps=1.38u pre_layout=0

* DRAIN JUNCTION, DEVICE OFF
xnj00 v0 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=95f pd=0.88u as=95f ps=0.88u pre_layout=0
xnj01 v0p3 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=95f pd=0.88u as=95f ps=0.88u pre_layout=0
xnj02 v0p6 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=95f pd=0.88u as=95f ps=0.88u pre_layout=0
xnj03 v0p9 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=95f pd=0.88u as=95f ps=0.88u pre_layout=0
xnj04 v1p2 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=95f pd=0.88u as=95f ps=0.88u pre_layout=0
xnj10 v0 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u pre_layout=0
xnj11 v0p3 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u pre_layout=0
xnj12 v0p6 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u pre_layout=0
xnj13 v0p9 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u pre_layout=0
xnj14 v1p2 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u pre_layout=0
xpj00 v0 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.19p pd=1.38u as=0.19p ps=1.38u pre_layout=0
xpj01 v0p3 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.19p pd=1.38u as=0.19p ps=1.38u pre_layout=0
xpj02 v0p6 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.19p pd=1.38u as=0.19p ps=1.38u pre_layout=0
xpj03 v0p9 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.19p pd=1.38u as=0.19p ps=1.38u pre_layout=0
xpj04 v1p2 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.19p pd=1.38u as=0.19p ps=1.38u pre_layout=0
xpj10 v0 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u pre_layout=0
xpj11 v0p3 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u pre_layout=0
xpj12 v0p6 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u pre_layout=0
xpj13 v0p9 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u pre_layout=0
xpj14 v1p2 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u pre_layout=0

.control
set num_threads=1
op

* means along each path, trapezoidal over the five points
let n_intrinsic = (@n.xng0.nsg13_lv_nmos[cgg] + 2*@n.xng1.nsg13_lv_nmos[cgg] + 2*@n.xng2.nsg13_lv_nmos[cgg] + 2*@n.xng3.nsg13_lv_nmos[cgg] + @n.xng4.nsg13_lv_nmos[cgg])/8
let n_overlap = ((@n.xng0.nsg13_lv_nmos[cgsol] + @n.xng0.nsg13_lv_nmos[cgdol]) + 2*(@n.xng1.nsg13_lv_nmos[cgsol] + @n.xng1.nsg13_lv_nmos[cgdol]) + 2*(@n.xng2.nsg13_lv_nmos[cgsol] + @n.xng2.nsg13_lv_nmos[cgdol]) + 2*(@n.xng3.nsg13_lv_nmos[cgsol] + @n.xng3.nsg13_lv_nmos[cgdol]) + (@n.xng4.nsg13_lv_nmos[cgsol] + @n.xng4.nsg13_lv_nmos[cgdol]))/8
let n_junction0 = ((@n.xnj00.nsg13_lv_nmos[cjdbot] + @n.xnj00.nsg13_lv_nmos[cjdsti] + @n.xnj00.nsg13_lv_nmos[cjdgat]) + 2*(@n.xnj01.nsg13_lv_nmos[cjdbot] + @n.xnj01.nsg13_lv_nmos[cjdsti] + @n.xnj01.nsg13_lv_nmos[cjdgat]) + 2*(@n.xnj02.nsg13_lv_nmos[cjdbot] + @n.xnj02.nsg13_lv_nmos[cjdsti] + @n.xnj02.nsg13_lv_nmos[cjdgat]) + 2*(@n.xnj03.nsg13_lv_nmos[cjdbot] + @n.xnj03.nsg13_lv_nmos[cjdsti] + @n.xnj03.nsg13_lv_nmos[cjdgat]) + (@n.xnj04.nsg13_lv_nmos[cjdbot] + @n.xnj04.nsg13_lv_nmos[cjdsti] + @n.xnj04.nsg13_lv_nmos[cjdgat]))/8
let n_junction1 = ((@n.xnj10.nsg13_lv_nmos[cjdbot] + @n.xnj10.nsg13_lv_nmos[cjdsti] + @n.xnj10.nsg13_lv_nmos[cjdgat]) + 2*(@n.xnj11.nsg13_lv_nmos[cjdbot] + @n.xnj11.nsg13_lv_nmos[cjdsti] + @n.xnj11.nsg13_lv_nmos[cjdgat]) + 2*(@n.xnj12.nsg13_lv_nmos[cjdbot] + @n.xnj12.nsg13_lv_nmos[cjdsti] + @n.xnj12.nsg13_lv_nmos[cjdgat]) + 2*(@n.xnj13.nsg13_lv_nmos[cjdbot] + @n.xnj13.nsg13_lv_nmos[cjdsti] + @n.xnj13.nsg13_lv_nmos[cjdgat]) + (@n.xnj14.nsg13_lv_nmos[cjdbot] + @n.xnj14.nsg13_lv_nmos[cjdsti] + @n.xnj14.nsg13_lv_nmos[cjdgat]))/8
let n_area = (n_junction0*1.68e-06 - n_junction1*8.8e-07)/(9.5e-14*1.68e-06 - 1.7e-13*8.8e-07)
let n_perimeter = (9.5e-14*n_junction1 - 1.7e-13*n_junction0)/(9.5e-14*1.68e-06 - 1.7e-13*8.8e-07)
print n_intrinsic n_overlap n_junction0 n_junction1
print n_intrinsic/(5e-07*1.3e-07) n_overlap/(2*5e-07) n_area n_perimeter
let p_intrinsic = (@n.xpg0.nsg13_lv_pmos[cgg] + 2*@n.xpg1.nsg13_lv_pmos[cgg] + 2*@n.xpg2.nsg13_lv_pmos[cgg] + 2*@n.xpg3.nsg13_lv_pmos[cgg] + @n.xpg4.nsg13_lv_pmos[cgg])/8
let p_overlap = ((@n.xpg0.nsg13_lv_pmos[cgsol] + @n.xpg0.nsg13_lv_pmos[cgdol]) + 2*(@n.xpg1.nsg13_lv_pmos[cgsol] + @n.xpg1.nsg13_lv_pmos[cgdol]) + 2*(@n.xpg2.nsg13_lv_pmos[cgsol] + @n.xpg2.nsg13_lv_pmos[cgdol]) + 2*(@n.xpg3.nsg13_lv_pmos[cgsol] + @n.xpg3.nsg13_lv_pmos[cgdol]) + (@n.xpg4.nsg13_lv_pmos[cgsol] + @n.xpg4.nsg13_lv_pmos[cgdol]))/8
let p_junction0 = ((@n.xpj00.nsg13_lv_pmos[cjdbot] + @n.xpj00.nsg13_lv_pmos[cjdsti] + @n.xpj00.nsg13_lv_pmos[cjdgat]) + 2*(@n.xpj01.nsg13_lv_pmos[cjdbot] + @n.xpj01.nsg13_lv_pmos[cjdsti] + @n.xpj01.nsg13_lv_pmos[cjdgat]) + 2*(@n.xpj02.nsg13_lv_pmos[cjdbot] + @n.xpj02.nsg13_lv_pmos[cjdsti] + @n.xpj02.nsg13_lv_pmos[cjdgat]) + 2*(@n.xpj03.nsg13_lv_pmos[cjdbot] + @n.xpj03.nsg13_lv_pmos[cjdsti] + @n.xpj03.nsg13_lv_pmos[cjdgat]) + (@n.xpj04.nsg13_lv_pmos[cjdbot] + @n.xpj04.nsg13_lv_pmos[cjdsti] + @n.xpj04.nsg13_lv_pmos[cjdgat]))/8
let p_junction1 = ((@n.xpj10.nsg13_lv_pmos[cjdbot] + @n.xpj10.nsg13_lv_pmos[cjdsti] + @n.xpj10.nsg13_lv_pmos[cjdgat]) + 2*(@n.xpj11.nsg13_lv_pmos[cjdbot] + @n.xpj11.nsg13_lv_pmos[cjdsti] + @n.xpj11.nsg13_lv_pmos[cjdgat]) + 2*(@n.xpj12.nsg13_lv_pmos[cjdbot] + @n.xpj12.nsg13_lv_pmos[cjdsti] + @n.xpj12.nsg13_lv_pmos[cjdgat]) + 2*(@n.xpj13.nsg13_lv_pmos[cjdbot] + @n.xpj13.nsg13_lv_pmos[cjdsti] + @n.xpj13.nsg13_lv_pmos[cjdgat]) + (@n.xpj14.nsg13_lv_pmos[cjdbot] + @n.xpj14.nsg13_lv_pmos[cjdsti] + @n.xpj14.nsg13_lv_pmos[cjdgat]))/8
let p_area = (p_junction0*2.68e-06 - p_junction1*1.38e-06)/(1.9e-13*2.68e-06 - 3.4e-13*1.38e-06)
let p_perimeter = (1.9e-13*p_junction1 - 3.4e-13*p_junction0)/(1.9e-13*2.68e-06 - 3.4e-13*1.38e-06)
print p_intrinsic p_overlap p_junction0 p_junction1
print p_intrinsic/(1e-06*1.3e-07) p_overlap/(2*1e-06) p_area p_perimeter
.endc
.end
