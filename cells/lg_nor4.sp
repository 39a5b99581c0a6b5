.subckt lg_nor4 a b c d y vdd vss
xpa n1 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ stack of four, status path only
xpb n2 b n1 vdd sg13_lv_pmos w=1.2u l=0.13u  $ as above
xpc n3 c n2 vdd sg13_lv_pmos w=1.2u l=0.13u  $ as above
xpd y d n3 vdd sg13_lv_pmos w=1.2u l=0.13u  $ as above
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u  $ unit
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u  $ unit
xnc y c vss vss sg13_lv_nmos w=0.3u l=0.13u  $ unit
xnd y d vss vss sg13_lv_nmos w=0.3u l=0.13u  $ unit
.ends
