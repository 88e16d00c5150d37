.SUBCKT UPS A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MN0 AN A VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MN1 Y AN VSS VSS sg13_hv_nmos m=1 w=1.6u l=450n ng=2
MP1 Y AN VDDH VDDH sg13_hv_pmos m=1 w=300n l=400n ng=1
.ENDS
.SUBCKT DNS A Y VDD VSS
MN1 Y A VSS VSS sg13_hv_nmos m=1 w=800n l=450n ng=1
.ENDS
.SUBCKT ODD A Y VDD VDDH VSS
R1 A Y 1k
.ENDS
.SUBCKT NOPORT A Y VSS
MN1 Y A VSS VSS sg13_hv_nmos m=1 w=800n l=450n ng=1
.ENDS
