* latch as first specified, with DP and DN at the top of their NAND stacks; a copy of the netlist
* that make netlists writes from xschem/latch.sch, with the five stack devices in that order
.subckt latch INP INN CLK RST Q QB VDD VSS
*.PININFO INP:I INN:I CLK:I RST:I Q:O QB:O VDD:B VSS:B
XM9 XP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM7 DP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM5 DP DN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM6 DN DP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM8 DN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM10 XN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM3 DP DN XP VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM4 DN DP XN VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM1 XP INP TAIL VSS sg13_lv_nmos w=8u l=1u ng=4
XM2 XN INN TAIL VSS sg13_lv_nmos w=8u l=1u ng=4
XM0 TAIL CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM12 RSTB RST VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM11 RSTB RST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM15 Q DP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM16 Q QB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM14 N2 QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM13 Q DP N2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM20 QB DN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM21 QB Q VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM22 QB RSTB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XM19 N4 RSTB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM18 N3 Q N4 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM17 QB DN N3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends
