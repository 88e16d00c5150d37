* In the form of a Magic extraction, with values chosen for the tests
.subckt PAIR A B Y VDD VSS
X0 B A VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X1 Y B VDD VDD sg13_lv_pmos w=2u l=0.13u pre_layout=0
Cw0 A B 1e-16
Cw1 A VSS 2.5e-16
Cw2 VDD A 0.4f
Cw3 B VDD 3e-17
Cw4 Y VSS 5e-16
.ends PAIR

.subckt BADCAP A Y VDD VSS
Cw0 A VSS many
.ends BADCAP

.subckt NOCAP A Y VDD VSS
Cw0 Y VSS 1e-16
.ends NOCAP
