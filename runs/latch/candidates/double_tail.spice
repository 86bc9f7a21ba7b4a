* Double-tail latch: tail 4/0.13 um, input pair 28/0.5 um (ng 14), release devices 8/0.5 um (ng 4), cross-coupled NMOS 4/0.5 um and PMOS 8/0.5 um (ng 4), top switch 2/0.13 um; one instance per finger
.subckt latch INP INN CLK RST Q QB VDD VSS
* INPUT STAGE, FP and FN precharged to VDD while CLK is low
XM1_1 TAIL CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM1_2 TAIL CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_1 FP INP TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_2 FP INP TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_3 FP INP TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_4 FP INP TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_5 FP INP TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_6 FP INP TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_7 FP INP TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_8 FP INP TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_9 FP INP TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_10 FP INP TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_11 FP INP TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_12 FP INP TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_13 FP INP TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM2_14 FP INP TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_1 FN INN TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_2 FN INN TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_3 FN INN TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_4 FN INN TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_5 FN INN TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_6 FN INN TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_7 FN INN TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_8 FN INN TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_9 FN INN TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_10 FN INN TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_11 FN INN TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_12 FN INN TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_13 FN INN TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM3_14 FN INN TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM4_1 FP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM4_2 FP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM5_1 FN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM5_2 FN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u

* CLOCK INVERTER
XM6_1 CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.095p as=0.095p pd=0.88u ps=0.88u
XM6_2 CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.095p as=0.095p pd=0.88u ps=0.88u
XM7_1 CLKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM7_2 CLKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u

* DECISION STAGE, DP and DN held low while FP and FN are high
XM8_1 TOP CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM8_2 TOP CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM9_1 DP DN TOP VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM9_2 DP DN TOP VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM9_3 DP DN TOP VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM9_4 DP DN TOP VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM10_1 DN DP TOP VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM10_2 DN DP TOP VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM10_3 DN DP TOP VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM10_4 DN DP TOP VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM11_1 DP DN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM11_2 DP DN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM11_3 DP DN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM11_4 DP DN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM12_1 DN DP VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM12_2 DN DP VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM12_3 DN DP VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM12_4 DN DP VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM13_1 DP FP VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM13_2 DP FP VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM13_3 DP FP VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM13_4 DP FP VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM14_1 DN FN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM14_2 DN FN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM14_3 DN FN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u
XM14_4 DN FN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.38p as=0.38p pd=2.38u ps=2.38u

* OUTPUT INVERTERS
XM15_1 SPB DP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.095p as=0.095p pd=0.88u ps=0.88u
XM15_2 SPB DP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.095p as=0.095p pd=0.88u ps=0.88u
XM16_1 SPB DP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM16_2 SPB DP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM17_1 SNB DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.095p as=0.095p pd=0.88u ps=0.88u
XM17_2 SNB DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.095p as=0.095p pd=0.88u ps=0.88u
XM18_1 SNB DN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
XM18_2 SNB DN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u

* SR LATCH, cleared by RST
XM31 RSTB RST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM32 RSTB RST VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM33 N2 SPB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM34 Q QB N2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM35 Q SPB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM36 Q QB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM37 N4 SNB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM38 N3 RSTB N4 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM39 QB Q N3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM40 QB SNB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM41 QB Q VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM42 QB RSTB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends
