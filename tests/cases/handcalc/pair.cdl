* Two devices, listed in both orders
.SUBCKT PAIR A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 B A VSS VSS sg13_lv_nmos m=1 w=1u l=130n ng=1
MP0 Y B VDD VDD sg13_lv_pmos m=2 w=2u l=130n ng=2
.ENDS

.SUBCKT PAIR_REVERSED A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 Y B VDD VDD sg13_lv_pmos m=2 w=2u l=130n ng=2
MN0 B A VSS VSS sg13_lv_nmos m=1 w=1u l=130n ng=1
.ENDS

.SUBCKT HV_GATE A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=1u l=450n ng=1
.ENDS

.SUBCKT INSTANCE_ON_PIN A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1u l=130n ng=1
X0 A Y VDD VSS INV
.ENDS
