.SUBCKT uc_lcsa_x1 Q D CLK VDD VDDL VSS
*.PININFO D:I CLK:I Q:O VDD:B VDDL:B VSS:B
* input inverter in the VDDL island
MP1 db D VDDL VDDL sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN1 db D VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* clock level shifter, lsb low and ls at VDDH while CLK is high
* MN3 passes a low CLK to ls, so that no inverter on VDDL delays the precharge. MP2 and MP3 have long
* channels, so that MN2 and MN3 with VDDL gate drive win at ss, -40 C and the lowest VDDL.
MN2 lsb CLK VSS VSS sg13_lv_nmos m=1 w=1.90u l=130.00n ng=1
MN3 ls VDDL CLK VSS sg13_lv_nmos m=1 w=2.85u l=130.00n ng=1
MP2 lsb ls VDD VDD sg13_lv_pmos m=1 w=150.00n l=500.00n ng=1
MP3 ls lsb VDD VDD sg13_lv_pmos m=1 w=150.00n l=800.00n ng=1
* clkh, CLK at VDDH
MP4 clkh lsb VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MN4 clkh lsb VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
* sense amplifier, sb and rb precharged while clkh is low
MP5 sb clkh VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP6 rb clkh VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP7 sb rb VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP8 rb sb VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN5 sb rb n1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN6 rb sb n2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN7 n1 D n3 VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
MN8 n2 db n3 VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
MN10 n3 clkh VSS VSS sg13_lv_nmos m=1 w=1.80u l=130.00n ng=1
* weak leaker, which holds the low side through either input when D changes while CLK is high
MN9 n1 VDD n2 VSS sg13_lv_nmos m=1 w=150.00n l=350.00n ng=1
* SR latch on VDDH, Q = NAND(sb, qb) and qb = NAND(rb, Q)
MP9 Q sb VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP10 Q qb VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN11 Q sb n4 VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MN12 n4 qb VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP11 qb rb VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP12 qb Q VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN13 qb rb n5 VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MN14 n5 Q VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
.ENDS
