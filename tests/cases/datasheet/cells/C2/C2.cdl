.SUBCKT C2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 n A sn VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN2 sn B VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP1 n A sp VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MP2 sp B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MN3 Y n VSS VSS sg13_lv_nmos m=2 w=420n l=130n ng=1
MP3 Y n VDD VDD sg13_lv_pmos m=2
+ w=640n l=130n ng=1
.ENDS
