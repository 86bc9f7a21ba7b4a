* StrongARM latch: input pair 56/0.25 um (ng 28), cross-coupled pairs 16/0.5 um (ng 8), tail 4/0.25 um; one instance per finger, as the extraction gives them
.subckt latch INP INN CLK RST Q QB VDD VSS
* STRONGARM
XM0_1 TAIL CLK VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM0_2 TAIL CLK VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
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
XM1_17 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_18 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_19 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_20 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_21 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_22 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_23 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_24 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_25 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_26 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_27 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_28 XP INP TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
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
XM2_17 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_18 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_19 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_20 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_21 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_22 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_23 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_24 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_25 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_26 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_27 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_28 XN INN TAIL VSS sg13_lv_nmos w=2u l=0.25u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_1 DP DN XP VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_2 DP DN XP VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_3 DP DN XP VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_4 DP DN XP VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_5 DP DN XP VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_6 DP DN XP VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_7 DP DN XP VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_8 DP DN XP VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM4_1 DN DP XN VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM4_2 DN DP XN VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM4_3 DN DP XN VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM4_4 DN DP XN VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM4_5 DN DP XN VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM4_6 DN DP XN VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM4_7 DN DP XN VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM4_8 DN DP XN VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM5_1 DP DN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM5_2 DP DN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM5_3 DP DN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM5_4 DP DN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM5_5 DP DN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM5_6 DP DN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM5_7 DP DN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM5_8 DP DN VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM6_1 DN DP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM6_2 DN DP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM6_3 DN DP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM6_4 DN DP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM6_5 DN DP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM6_6 DN DP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM6_7 DN DP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM6_8 DN DP VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM7_1 DP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM7_2 DP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM8_1 DN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM8_2 DN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM9_1 XP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM9_2 XP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM10_1 XN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM10_2 XN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u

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
