.SUBCKT BUF A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
X1 A n VDD VSS INV
X2 n Y VDD VSS INV
.ENDS

.SUBCKT INV A Y VDDH VDD VSS
*.PININFO A:I Y:O VDDH:B VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
.ENDS
