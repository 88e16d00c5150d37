.SUBCKT INV A Y VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
.ENDS
