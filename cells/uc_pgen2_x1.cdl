.SUBCKT uc_pgen2_x1 P CLK VDD VSS
*.PININFO CLK:I P:O VDD:B VSS:B
* clkb, the complement of CLK
* MN1 and MN2 are narrower than their PMOS so that on a slow CLK edge the chain switches after the XNOR
* and the pulse keeps its height.
MP1 clkb CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 clkb CLK VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
* the pulse lasts three inverter delays, CLK to clkdb after a rising edge and clkb to clkd after a falling one
* The middle inverters have 0.30 um channels and the chain and XNOR devices are single fingers up to 1.12 um,
* so that the devices rather than the wiring set the delay.
MP2 slow clkb VDD VDD sg13_lv_pmos m=1 w=1.12u l=300.00n ng=1
MN2 slow clkb VSS VSS sg13_lv_nmos m=1 w=700.00n l=300.00n ng=1
MP3 clkdb slow VDD VDD sg13_lv_pmos m=1 w=1.12u l=300.00n ng=1
MN3 clkdb slow VSS VSS sg13_lv_nmos m=1 w=960.00n l=300.00n ng=1
* clkd, CLK after the delay
MP9 clkd clkdb VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN9 clkd clkdb VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
* y is low while CLK and its delayed copy clkd differ
MN4 y CLK n1 VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN5 n1 clkdb VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN6 y clkb n2 VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN7 n2 clkd VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MP4 n3 CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP5 n3 clkdb VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP6 y clkb n3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP7 y clkd n3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* P drives the pulse to four flops
MP8 P y VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=1
MN8 P y VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
.ENDS
