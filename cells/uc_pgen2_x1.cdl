.SUBCKT uc_pgen2_x1 P CLK VDD VSS
*.PININFO CLK:I P:O VDD:B VSS:B
* slow first inverter, which sets the pulse width
MP4 c1 CLK VDD VDD sg13_lv_pmos m=1 w=230.00n l=1.00u ng=1
MN4 c1 CLK VSS VSS sg13_lv_nmos m=1 w=250.00n l=1.00u ng=1
* ckb after two inversions
MP5 ckb c1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN5 ckb c1 VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
* cknot after three inversions
MP6 cknot ckb VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN6 cknot ckb VSS VSS sg13_lv_nmos m=1 w=230.00n l=130.00n ng=1
* P follows ckb while CLK is low and cknot while CLK is high
MP8 P CLK ckb VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN8 P CLK cknot VSS sg13_lv_nmos m=1 w=160.00n l=130.00n ng=1
* transmission gate passes CLK while ckb and cknot lag it
MP9 P ckb CLK VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN9 P cknot CLK VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
.ENDS
