* StrongARM latch: input pair 56u/0.25 um, cross-coupled pairs 16u/0.5u um
.subckt latch INP INN CLK RST Q QB VDD VSS
* STRONGARM
XM0 TAIL CLK VSS VSS sg13_lv_nmos w=4u l=0.25u ng=2 m=1
XM1 XP INP TAIL VSS sg13_lv_nmos w=56u l=0.25u ng=28 m=1
XM2 XN INN TAIL VSS sg13_lv_nmos w=56u l=0.25u ng=28 m=1
XM3 DP DN XP VSS sg13_lv_nmos w=16u l=0.5u ng=8 m=1
XM4 DN DP XN VSS sg13_lv_nmos w=16u l=0.5u ng=8 m=1
XM5 DP DN VDD VDD sg13_lv_pmos w=16u l=0.5u ng=8 m=1
XM6 DN DP VDD VDD sg13_lv_pmos w=16u l=0.5u ng=8 m=1
XM7 DP CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XM8 DN CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XM9 XP CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XM10 XN CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1

* OUTPUT INVERTERS
XM23 SP DP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM24 SP DP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM25 SPB SP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM26 SPB SP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM27 SN DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM28 SN DN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM29 SNB SN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM30 SNB SN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* SR LATCH, cleared by RST
XM11 RSTB RST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM12 RSTB RST VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM13 N2 SPB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM14 Q QB N2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM15 Q SPB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM16 Q QB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM17 N4 SNB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM18 N3 RSTB N4 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM19 QB Q N3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM20 QB SNB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM21 QB Q VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM22 QB RSTB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends
