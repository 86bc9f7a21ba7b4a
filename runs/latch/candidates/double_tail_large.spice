* Double-tail latch: input pair 28u/0.5u um on a CLK tail, cross-coupled stage on a CLKB tail, released by FP and FN
.subckt latch INP INN CLK RST Q QB VDD VSS
* INPUT STAGE, FP and FN precharged to VDD while CLK is low
XM1 TAIL CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM2 FP INP TAIL VSS sg13_lv_nmos w=28u l=0.5u ng=14 m=1
XM3 FN INN TAIL VSS sg13_lv_nmos w=28u l=0.5u ng=14 m=1
XM4 FP CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XM5 FN CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1

* CLOCK INVERTER
XM6 CLKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 m=1
XM7 CLKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1

* DECISION STAGE, DP and DN held low while FP and FN are high
XM8 TOP CLKB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XM9 DP DN TOP VDD sg13_lv_pmos w=8u l=0.5u ng=4 m=1
XM10 DN DP TOP VDD sg13_lv_pmos w=8u l=0.5u ng=4 m=1
XM11 DP DN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XM12 DN DP VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XM13 DP FP VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4 m=1
XM14 DN FN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4 m=1

* OUTPUT INVERTERS
XM15 SPB DP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 m=1
XM16 SPB DP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XM17 SNB DN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 m=1
XM18 SNB DN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1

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
