v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator slice: quad npn13G2 preamplifier on two rppd loads and two NMOS tails, then the latch.} -400 -360 0 0 0.3 0.3 {}
T {Pair P compares VINP with VREFP and pair N compares VINN with VREFN; their collectors cross onto PAP and PAN,} -400 -330 0 0 0.3 0.3 {}
T {so PAP - PAN crosses zero where VINP - VREFP = VINN - VREFN. Q is high after a clock with the input above the threshold.} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VINP}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VINN}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=VREFP}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=VREFN}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=VBN}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=CLK}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=RST}
C {iopin.sym} -400 10 0 0 {name=p8 lab=Q}
C {iopin.sym} -400 40 0 0 {name=p9 lab=QB}
C {iopin.sym} -400 70 0 0 {name=p10 lab=PAP}
C {iopin.sym} -400 100 0 0 {name=p11 lab=PAN}
C {iopin.sym} -400 130 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p13 lab=VSS}
C {comparator_pair.sym} 0 -200 0 0 {name=xpairp}
C {lab_pin.sym} -80 -190 0 0 {name=l1 lab=VINP}
C {lab_pin.sym} -80 -170 0 0 {name=l2 lab=VREFP}
C {lab_pin.sym} 80 -190 0 1 {name=l3 lab=PAN}
C {lab_pin.sym} 80 -170 0 1 {name=l4 lab=PAP}
C {lab_pin.sym} 80 -150 0 1 {name=l5 lab=TP}
C {lab_pin.sym} 80 -130 0 1 {name=l6 lab=VSS}
C {comparator_pair.sym} 0 0 0 0 {name=xpairn}
C {lab_pin.sym} -80 10 0 0 {name=l7 lab=VINN}
C {lab_pin.sym} -80 30 0 0 {name=l8 lab=VREFN}
C {lab_pin.sym} 80 10 0 1 {name=l9 lab=PAP}
C {lab_pin.sym} 80 30 0 1 {name=l10 lab=PAN}
C {lab_pin.sym} 80 50 0 1 {name=l11 lab=TN}
C {lab_pin.sym} 80 70 0 1 {name=l12 lab=VSS}
C {comparator_loads.sym} 300 -200 0 0 {name=xloads}
C {lab_pin.sym} 220 -190 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 220 -170 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 380 -190 0 1 {name=l15 lab=PAP}
C {lab_pin.sym} 380 -170 0 1 {name=l16 lab=PAN}
C {lab_pin.sym} 380 -150 0 1 {name=l17 lab=VSS}
C {comparator_tails.sym} 300 0 0 0 {name=xtails}
C {lab_pin.sym} 220 10 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 380 10 0 1 {name=l19 lab=TP}
C {lab_pin.sym} 380 30 0 1 {name=l20 lab=TN}
C {lab_pin.sym} 380 50 0 1 {name=l21 lab=VSS}
C {latch.sym} 600 -200 0 0 {name=xlatch}
C {lab_pin.sym} 520 -190 0 0 {name=l22 lab=PAP}
C {lab_pin.sym} 520 -170 0 0 {name=l23 lab=PAN}
C {lab_pin.sym} 520 -150 0 0 {name=l24 lab=CLK}
C {lab_pin.sym} 520 -130 0 0 {name=l25 lab=RST}
C {lab_pin.sym} 680 -190 0 1 {name=l26 lab=Q}
C {lab_pin.sym} 680 -170 0 1 {name=l27 lab=QB}
C {lab_pin.sym} 680 -150 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 680 -130 0 1 {name=l29 lab=VSS}
