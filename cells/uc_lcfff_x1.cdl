.SUBCKT uc_lcfff_x1 Q D P VDD VDDL VSS
*.PININFO D:I P:I Q:O VDD:B VDDL:B VSS:B
* input inverter in the VDDL island
MP10 db D VDDL VDDL sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
MN10 db D VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* precharge of X, MP1 being the one VDDL-gated VDDH PMOS
MP1 x D VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP2 x qb VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* weak keeper on X, on while S is low
MP4 x s VDD VDD sg13_lv_pmos m=1 w=150.00n l=1.00u ng=1
* conditional discharge of X while P is high
MN2 x P n1 VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
MN1 n1 D n2 VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=1
MN3 n2 qb VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
* storage node S, set through MP3 and cleared through the Db stack
MP3 s x VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN5 s P n3 VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
MN4 n3 db VSS VSS sg13_lv_nmos m=1 w=1.50u l=130.00n ng=1
* Qb from S
MP5 qb s VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MN6 qb s VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* weak feedback inverter holding S
MP6 s qb VDD VDD sg13_lv_pmos m=1 w=150.00n l=1.00u ng=1
MN7 s qb VSS VSS sg13_lv_nmos m=1 w=150.00n l=1.00u ng=1
* output inverter
MP7 Q qb VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN8 Q qb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
