.SUBCKT uc_lcsa_x1 Q D CLK VDD VDDL VSS
*.PININFO D:I CLK:I Q:O VDD:B VDDL:B VSS:B
* input and clock inverters in the VDDL island
MP1 db D VDDL VDDL sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN1 db D VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP2 clkb CLK VDDL VDDL sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN2 clkb CLK VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* clock level shifter, lsb low and ls at VDDH while CLK is high
* MP3 and MP4 have long channels, so that MN3 and MN4 with VDDL gate drive win at ss, -40 C and the
* lowest VDDL. MP2 is wide, because clkb's rise starts the precharge.
MN3 lsb CLK VSS VSS sg13_lv_nmos m=1 w=1.90u l=130.00n ng=1
MN4 ls clkb VSS VSS sg13_lv_nmos m=1 w=2.85u l=130.00n ng=1
MP3 lsb ls VDD VDD sg13_lv_pmos m=1 w=150.00n l=500.00n ng=1
MP4 ls lsb VDD VDD sg13_lv_pmos m=1 w=150.00n l=800.00n ng=1
* clkh, CLK at VDDH
MP5 clkh lsb VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MN5 clkh lsb VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
* sense amplifier, sb and rb precharged while clkh is low
MP6 sb clkh VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP7 rb clkh VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP8 sb rb VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP9 rb sb VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN6 sb rb n1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN7 rb sb n2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN8 n1 D n3 VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
MN9 n2 db n3 VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
MN10 n3 clkh VSS VSS sg13_lv_nmos m=1 w=1.80u l=130.00n ng=1
* weak leaker, which holds the low side through either input when D changes while CLK is high
MN11 n1 VDD n2 VSS sg13_lv_nmos m=1 w=150.00n l=350.00n ng=1
* SR latch on VDDH, Q = NAND(sb, qb) and qb = NAND(rb, Q)
MP10 Q sb VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP11 Q qb VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN12 Q sb n4 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN13 n4 qb VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP12 qb rb VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP13 qb Q VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN14 qb rb n5 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MN15 n5 Q VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
.ENDS
