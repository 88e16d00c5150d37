.SUBCKT LSDN A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
* Down-shifter: A swings to VDDH, Y on VDD, Y = A.
* INPUT INVERTER of hv devices on VDD; its PMOS sits in the VDD NWell band
MN1 AN A VSS VSS sg13_hv_nmos m=1 w=300n l=450n ng=1
MP1 AN A VDD VDD sg13_hv_pmos m=1 w=1.66u l=400n ng=2
* OUTPUT INVERTER on VDD
MN2 Y AN VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP2 Y AN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
.ENDS
