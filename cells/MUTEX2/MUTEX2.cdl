.SUBCKT MUTEX2 R1 R2 G1 G2 VDD VSS
*.PININFO R1:I R2:I G1:O G2:O VDD:B VSS:B
* LATCH: n1 falls when R1 is granted, n2 when R2 is
MN1 n1 n2 sn1 VSS sg13_lv_nmos m=1 w=1u l=130n ng=1
MN2 sn1 R1 VSS VSS sg13_lv_nmos m=1 w=1u l=130n ng=1
MP1 n1 n2 VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP2 n1 R1 VDD VDD sg13_lv_pmos m=1 w=420n l=130n ng=1
MN3 n2 n1 sn2 VSS sg13_lv_nmos m=1 w=1u l=130n ng=1
MN4 sn2 R2 VSS VSS sg13_lv_nmos m=1 w=1u l=130n ng=1
MP3 n2 n1 VDD VDD sg13_lv_pmos m=1 w=740n l=130n ng=1
MP4 n2 R2 VDD VDD sg13_lv_pmos m=1 w=420n l=130n ng=1
* FILTER: f1 rises only when n2 stands above n1 by a threshold
MP5 f1 n1 n2 VDD sg13_lv_pmos m=1 w=420n l=130n ng=1
MN5 f1 n1 VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MP6 f2 n2 n1 VDD sg13_lv_pmos m=1 w=420n l=130n ng=1
MN6 f2 n2 VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
* OUTPUT BUFFERS
MN7 f1b f1 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP7 f1b f1 VDD VDD sg13_lv_pmos m=1 w=640n l=130n ng=1
MN8 G1 f1b VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP8 G1 f1b VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
MN9 f2b f2 VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP9 f2b f2 VDD VDD sg13_lv_pmos m=1 w=640n l=130n ng=1
MN10 G2 f2b VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP10 G2 f2b VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
.ENDS
