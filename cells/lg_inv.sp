.subckt lg_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ twice the nmos for even edges
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u  $ unit
.ends
