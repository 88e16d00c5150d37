* one inverter and no C2
.subckt INV A Y VDD VSS w=0.74u
X0 Y A VSS VSS sg13_lv_nmos w={w} l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
