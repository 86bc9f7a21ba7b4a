* Present StrongARM latch (the cell as drawn); one instance per finger, as the extraction gives them
.subckt latch INP INN CLK RST Q QB VDD VSS
*.PININFO INP:I INN:I CLK:I RST:I Q:O QB:O VDD:B VSS:B
XM0_1 TAIL CLK VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM0_2 TAIL CLK VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM1_1 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_2 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_3 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_4 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_5 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_6 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_7 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_8 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_9 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_10 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_11 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_12 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_13 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_14 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_15 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_16 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_1 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_2 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_3 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_4 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_5 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_6 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_7 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_8 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_9 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_10 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_11 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_12 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_13 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_14 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_15 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_16 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_1 DP DN XP VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_2 DP DN XP VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_3 DP DN XP VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_4 DP DN XP VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM4_1 DN DP XN VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM4_2 DN DP XN VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM4_3 DN DP XN VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM4_4 DN DP XN VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM5_1 DP DN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM5_2 DP DN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM5_3 DP DN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM5_4 DP DN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM6_1 DN DP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM6_2 DN DP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM6_3 DN DP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM6_4 DN DP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM7 DP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM8 DN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM9 XP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM10 XN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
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
XM23 SP DP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM24 SP DP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM25 SPB SP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM26 SPB SP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM27 SN DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM28 SN DN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM29 SNB SN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM30 SNB SN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends
