* schematic sketch of the D flip-flop's topology for the timing method, not the drawn cell
.subckt dff D CLK CLR Q VDD VSS

* CLOCK AND CLEAR INVERTERS
XM0 CKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM1 CKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM2 CKI CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM3 CKI CKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM4 CLRB CLR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM5 CLRB CLR VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* MASTER, open while CLK is low
XM6 M1 CKB D VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM7 M1 CKI D VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM8 M2 M1 N1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM9 N1 CLRB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM10 M2 M1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM11 M2 CLRB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM12 M3 M2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM13 M3 M2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM14 M1 CKI M3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM15 M1 CKB M3 VDD sg13_lv_pmos w=1u l=0.13u ng=1

* SLAVE, open while CLK is high
XM16 S1 CKI M2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM17 S1 CKB M2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM18 Q S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM19 Q CLR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM20 N2 S1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM21 Q CLR N2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM22 S2 Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM23 S2 Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM24 S1 CKB S2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM25 S1 CKI S2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends dff
