.subckt sg13g2_LevelUp vdd vss i o
Xn_i_inv i_n i vss vss sg13_lv_nmos l=0.13um w=2.75um
.ends sg13g2_LevelUp
