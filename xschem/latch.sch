v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch: regenerates while CLK is high, resets DP and DN to VDD while CLK is low.} -200 -560 0 0 0.3 0.3 {}
T {NAND SR latch: DP low sets Q, DN low sets QB, RST high clears Q while DP is high.} 1060 -560 0 0 0.3 0.3 {}
T {DP and DN each drive the device at the foot of their NAND stack, so that their loads do not change with Q.} 1060 -530 0 0 0.3 0.3 {}
C {ipin.sym} -200 -360 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 -320 0 0 {name=p2 lab=INN}
C {ipin.sym} -200 -280 0 0 {name=p3 lab=CLK}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=RST}
C {opin.sym} -200 -200 0 0 {name=p5 lab=Q}
C {opin.sym} -200 -160 0 0 {name=p6 lab=QB}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 -80 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=lM9_D lab=XP}
C {lab_pin.sym} -20 -360 0 1 {name=lM9_G lab=CLK}
C {lab_pin.sym} 20 -390 0 0 {name=lM9_S lab=VDD}
C {lab_pin.sym} 20 -360 0 0 {name=lM9_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -360 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -330 0 0 {name=lM7_D lab=DP}
C {lab_pin.sym} 140 -360 0 1 {name=lM7_G lab=CLK}
C {lab_pin.sym} 180 -390 0 0 {name=lM7_S lab=VDD}
C {lab_pin.sym} 180 -360 0 0 {name=lM7_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -360 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -330 0 0 {name=lM5_D lab=DP}
C {lab_pin.sym} 300 -360 0 1 {name=lM5_G lab=DN}
C {lab_pin.sym} 340 -390 0 0 {name=lM5_S lab=VDD}
C {lab_pin.sym} 340 -360 0 0 {name=lM5_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -360 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -330 0 0 {name=lM6_D lab=DN}
C {lab_pin.sym} 460 -360 0 1 {name=lM6_G lab=DP}
C {lab_pin.sym} 500 -390 0 0 {name=lM6_S lab=VDD}
C {lab_pin.sym} 500 -360 0 0 {name=lM6_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -360 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -330 0 0 {name=lM8_D lab=DN}
C {lab_pin.sym} 620 -360 0 1 {name=lM8_G lab=CLK}
C {lab_pin.sym} 660 -390 0 0 {name=lM8_S lab=VDD}
C {lab_pin.sym} 660 -360 0 0 {name=lM8_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -360 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=lM10_D lab=XN}
C {lab_pin.sym} 780 -360 0 1 {name=lM10_G lab=CLK}
C {lab_pin.sym} 820 -390 0 0 {name=lM10_S lab=VDD}
C {lab_pin.sym} 820 -360 0 0 {name=lM10_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -180 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -210 0 0 {name=lM3_D lab=DP}
C {lab_pin.sym} 300 -180 0 1 {name=lM3_G lab=DN}
C {lab_pin.sym} 340 -150 0 0 {name=lM3_S lab=XP}
C {lab_pin.sym} 340 -180 0 0 {name=lM3_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -180 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -210 0 0 {name=lM4_D lab=DN}
C {lab_pin.sym} 460 -180 0 1 {name=lM4_G lab=DP}
C {lab_pin.sym} 500 -150 0 0 {name=lM4_S lab=XN}
C {lab_pin.sym} 500 -180 0 0 {name=lM4_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=M1 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=lM1_D lab=XP}
C {lab_pin.sym} 220 0 0 1 {name=lM1_G lab=INP}
C {lab_pin.sym} 260 30 0 0 {name=lM1_S lab=TAIL}
C {lab_pin.sym} 260 0 0 0 {name=lM1_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=M2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=lM2_D lab=XN}
C {lab_pin.sym} 540 0 0 1 {name=lM2_G lab=INN}
C {lab_pin.sym} 580 30 0 0 {name=lM2_S lab=TAIL}
C {lab_pin.sym} 580 0 0 0 {name=lM2_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=M0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 150 0 0 {name=lM0_D lab=TAIL}
C {lab_pin.sym} 380 180 0 1 {name=lM0_G lab=CLK}
C {lab_pin.sym} 420 210 0 0 {name=lM0_S lab=VSS}
C {lab_pin.sym} 420 180 0 0 {name=lM0_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -360 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=lM12_D lab=RSTB}
C {lab_pin.sym} 1080 -360 0 1 {name=lM12_G lab=RST}
C {lab_pin.sym} 1120 -390 0 0 {name=lM12_S lab=VDD}
C {lab_pin.sym} 1120 -360 0 0 {name=lM12_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -180 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -210 0 0 {name=lM11_D lab=RSTB}
C {lab_pin.sym} 1080 -180 0 1 {name=lM11_G lab=RST}
C {lab_pin.sym} 1120 -150 0 0 {name=lM11_S lab=VSS}
C {lab_pin.sym} 1120 -180 0 0 {name=lM11_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -360 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=lM15_D lab=Q}
C {lab_pin.sym} 1280 -360 0 1 {name=lM15_G lab=DP}
C {lab_pin.sym} 1320 -390 0 0 {name=lM15_S lab=VDD}
C {lab_pin.sym} 1320 -360 0 0 {name=lM15_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -360 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -330 0 0 {name=lM16_D lab=Q}
C {lab_pin.sym} 1440 -360 0 1 {name=lM16_G lab=QB}
C {lab_pin.sym} 1480 -390 0 0 {name=lM16_S lab=VDD}
C {lab_pin.sym} 1480 -360 0 0 {name=lM16_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -180 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -210 0 0 {name=lM14_D lab=Q}
C {lab_pin.sym} 1280 -180 0 1 {name=lM14_G lab=QB}
C {lab_pin.sym} 1320 -150 0 0 {name=lM14_S lab=N2}
C {lab_pin.sym} 1320 -180 0 0 {name=lM14_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -40 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 0 {name=lM13_D lab=N2}
C {lab_pin.sym} 1280 -40 0 1 {name=lM13_G lab=DP}
C {lab_pin.sym} 1320 -10 0 0 {name=lM13_S lab=VSS}
C {lab_pin.sym} 1320 -40 0 0 {name=lM13_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -360 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -330 0 0 {name=lM20_D lab=QB}
C {lab_pin.sym} 1640 -360 0 1 {name=lM20_G lab=DN}
C {lab_pin.sym} 1680 -390 0 0 {name=lM20_S lab=VDD}
C {lab_pin.sym} 1680 -360 0 0 {name=lM20_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -360 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -330 0 0 {name=lM21_D lab=QB}
C {lab_pin.sym} 1800 -360 0 1 {name=lM21_G lab=Q}
C {lab_pin.sym} 1840 -390 0 0 {name=lM21_S lab=VDD}
C {lab_pin.sym} 1840 -360 0 0 {name=lM21_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -360 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 -330 0 0 {name=lM22_D lab=QB}
C {lab_pin.sym} 1960 -360 0 1 {name=lM22_G lab=RSTB}
C {lab_pin.sym} 2000 -390 0 0 {name=lM22_S lab=VDD}
C {lab_pin.sym} 2000 -360 0 0 {name=lM22_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -180 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -210 0 0 {name=lM19_D lab=QB}
C {lab_pin.sym} 1640 -180 0 1 {name=lM19_G lab=Q}
C {lab_pin.sym} 1680 -150 0 0 {name=lM19_S lab=N3}
C {lab_pin.sym} 1680 -180 0 0 {name=lM19_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -40 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -70 0 0 {name=lM18_D lab=N3}
C {lab_pin.sym} 1640 -40 0 1 {name=lM18_G lab=RSTB}
C {lab_pin.sym} 1680 -10 0 0 {name=lM18_S lab=N4}
C {lab_pin.sym} 1680 -40 0 0 {name=lM18_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 100 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 70 0 0 {name=lM17_D lab=N4}
C {lab_pin.sym} 1640 100 0 1 {name=lM17_G lab=DN}
C {lab_pin.sym} 1680 130 0 0 {name=lM17_S lab=VSS}
C {lab_pin.sym} 1680 100 0 0 {name=lM17_B lab=VSS}
