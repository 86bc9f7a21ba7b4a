* wire > 0 puts that capacitance on every inner net of a cell, a stand-in for extraction

* LADDER
* 16 segments of about 100 Ohm from T0 (VREFN) to T16 (VREFP), a dummy segment shorted at each end
.subckt ladder T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 VSS
XRD0 T0 T0 VSS rppd w=10u l=3.6u b=0
XR1 T0 T1 VSS rppd w=10u l=3.6u b=0
XR2 T1 T2 VSS rppd w=10u l=3.6u b=0
XR3 T2 T3 VSS rppd w=10u l=3.6u b=0
XR4 T3 T4 VSS rppd w=10u l=3.6u b=0
XR5 T4 T5 VSS rppd w=10u l=3.6u b=0
XR6 T5 T6 VSS rppd w=10u l=3.6u b=0
XR7 T6 T7 VSS rppd w=10u l=3.6u b=0
XR8 T7 T8 VSS rppd w=10u l=3.6u b=0
XR9 T8 T9 VSS rppd w=10u l=3.6u b=0
XR10 T9 T10 VSS rppd w=10u l=3.6u b=0
XR11 T10 T11 VSS rppd w=10u l=3.6u b=0
XR12 T11 T12 VSS rppd w=10u l=3.6u b=0
XR13 T12 T13 VSS rppd w=10u l=3.6u b=0
XR14 T13 T14 VSS rppd w=10u l=3.6u b=0
XR15 T14 T15 VSS rppd w=10u l=3.6u b=0
XR16 T15 T16 VSS rppd w=10u l=3.6u b=0
XRD17 T16 T16 VSS rppd w=10u l=3.6u b=0
.ends ladder

* BIAS
* the column's one tail-mirror reference, two diode-connected units
.subckt bias VBN VSS
XM1 VBN VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=2
XM2 VBN VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=2
.ends bias

* TAIL
.subckt tail D VBN VSS
XM1 D VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=2
XM2 D VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=2
XM3 D VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=2
XM4 D VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=2
.ends tail

* LOAD
.subckt load VDD OUT VSS wire=0
XR1 VDD MID VSS rppd w=3u l=23.4u b=0
XR2 MID OUT VSS rppd w=3u l=23.4u b=0
.if (wire > 0)
C1 MID VSS {wire}
.endif
.ends load

* LATCH
* StrongARM with NMOS inputs and a NAND SR latch; RST clears Q
.subckt latch INP INN CLK RST Q QB VDD VSS wire=0
XM0 TAIL CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM1 XP INP TAIL VSS sg13_lv_nmos w=8u l=1u ng=4
XM2 XN INN TAIL VSS sg13_lv_nmos w=8u l=1u ng=4
XM3 DP DN XP VSS sg13_lv_nmos w=2u l=0.13u
XM4 DN DP XN VSS sg13_lv_nmos w=2u l=0.13u
XM5 DP DN VDD VDD sg13_lv_pmos w=2u l=0.13u
XM6 DN DP VDD VDD sg13_lv_pmos w=2u l=0.13u
XM7 DP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XM8 DN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XM9 XP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XM10 XN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u

* reset inverter
XM11 RSTB RST VDD VDD sg13_lv_pmos w=2u l=0.13u
XM12 RSTB RST VSS VSS sg13_lv_nmos w=1u l=0.13u

* Q = NAND2(DP, QB)
XM13 Q DP VDD VDD sg13_lv_pmos w=2u l=0.13u
XM14 Q QB VDD VDD sg13_lv_pmos w=2u l=0.13u
XM15 Q DP S1 VSS sg13_lv_nmos w=1u l=0.13u
XM16 S1 QB VSS VSS sg13_lv_nmos w=1u l=0.13u

* QB = NAND3(DN, Q, RSTB)
XM17 QB DN VDD VDD sg13_lv_pmos w=2u l=0.13u
XM18 QB Q VDD VDD sg13_lv_pmos w=2u l=0.13u
XM19 QB RSTB VDD VDD sg13_lv_pmos w=2u l=0.13u
XM20 QB DN S2 VSS sg13_lv_nmos w=1u l=0.13u
XM21 S2 Q S3 VSS sg13_lv_nmos w=1u l=0.13u
XM22 S3 RSTB VSS VSS sg13_lv_nmos w=1u l=0.13u

.if (wire > 0)
C1 TAIL VSS {wire}
C2 XP VSS {wire}
C3 XN VSS {wire}
C4 DP VSS {wire}
C5 DN VSS {wire}
C6 RSTB VSS {wire}
C7 Q VSS {wire}
C8 QB VSS {wire}
C9 S1 VSS {wire}
C10 S2 VSS {wire}
C11 S3 VSS {wire}
.endif
.ends latch

* REVISED SLICE
* loads of the drawn comparator (rppd w = 3 um, l = 21 um), and the latch with the sizes of the
* drawn cell: larger input pair and cross-coupled devices, and two inverters from DP and DN to the
* SR latch, so that its load on the StrongARM does not depend on its state
.subckt load_revised VDD OUT VSS wire=0
XR1 VDD MID VSS rppd w=3u l=21u b=0
XR2 MID OUT VSS rppd w=3u l=21u b=0
.if (wire > 0)
C1 MID VSS {wire}
.endif
.ends load_revised

.subckt latch_revised INP INN CLK RST Q QB VDD VSS wire=0
XM0 TAIL CLK VSS VSS sg13_lv_nmos w=2u l=0.25u ng=2
XM1 XP INP TAIL VSS sg13_lv_nmos w=32u l=0.25u ng=16
XM2 XN INN TAIL VSS sg13_lv_nmos w=32u l=0.25u ng=16
XM3 DP DN XP VSS sg13_lv_nmos w=8u l=0.5u
XM4 DN DP XN VSS sg13_lv_nmos w=8u l=0.5u
XM5 DP DN VDD VDD sg13_lv_pmos w=8u l=0.5u
XM6 DN DP VDD VDD sg13_lv_pmos w=8u l=0.5u
XM7 DP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XM8 DN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XM9 XP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XM10 XN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u

* buffers
XB1 SP DP VDD VDD sg13_lv_pmos w=1u l=0.13u
XB2 SP DP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB3 SPB SP VDD VDD sg13_lv_pmos w=2u l=0.13u
XB4 SPB SP VSS VSS sg13_lv_nmos w=1u l=0.13u
XB5 SN DN VDD VDD sg13_lv_pmos w=1u l=0.13u
XB6 SN DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB7 SNB SN VDD VDD sg13_lv_pmos w=2u l=0.13u
XB8 SNB SN VSS VSS sg13_lv_nmos w=1u l=0.13u

* reset inverter
XM11 RSTB RST VDD VDD sg13_lv_pmos w=2u l=0.13u
XM12 RSTB RST VSS VSS sg13_lv_nmos w=1u l=0.13u

* Q = NAND2(SPB, QB), SPB at the foot of the stack
XM13 Q SPB VDD VDD sg13_lv_pmos w=2u l=0.13u
XM14 Q QB VDD VDD sg13_lv_pmos w=2u l=0.13u
XM15 Q QB S1 VSS sg13_lv_nmos w=1u l=0.13u
XM16 S1 SPB VSS VSS sg13_lv_nmos w=1u l=0.13u

* QB = NAND3(SNB, Q, RSTB), SNB at the foot of the stack
XM17 QB SNB VDD VDD sg13_lv_pmos w=2u l=0.13u
XM18 QB Q VDD VDD sg13_lv_pmos w=2u l=0.13u
XM19 QB RSTB VDD VDD sg13_lv_pmos w=2u l=0.13u
XM20 QB Q S2 VSS sg13_lv_nmos w=1u l=0.13u
XM21 S2 RSTB S3 VSS sg13_lv_nmos w=1u l=0.13u
XM22 S3 SNB VSS VSS sg13_lv_nmos w=1u l=0.13u

.if (wire > 0)
C1 TAIL VSS {wire}
C2 XP VSS {wire}
C3 XN VSS {wire}
C4 DP VSS {wire}
C5 DN VSS {wire}
C6 RSTB VSS {wire}
C7 Q VSS {wire}
C8 QB VSS {wire}
C9 S1 VSS {wire}
C10 S2 VSS {wire}
C11 S3 VSS {wire}
.endif
.ends latch_revised
