* Device lines that must not be read
.SUBCKT EMPTY_LENGTH A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1u l= ng=1
.ENDS

.SUBCKT BAD_WIDTH A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1x l=130n ng=1
.ENDS

.SUBCKT NO_BULK A Y VDD VSS
MN0 Y A VSS sg13_lv_nmos m=1 w=1u l=130n ng=1
.ENDS

.SUBCKT NO_LENGTH A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1u ng=1
.ENDS

.SUBCKT HALF_FINGER A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1u l=130n ng=1.5
.ENDS
