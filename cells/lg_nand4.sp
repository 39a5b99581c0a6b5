.subckt lg_nand4 a b c d y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ unit pull-up
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ unit pull-up
xpc y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ unit pull-up
xpd y d vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ unit pull-up
xna y a n1 vss sg13_lv_nmos w=1.2u l=0.13u  $ stack of four, four times unit
xnb n1 b n2 vss sg13_lv_nmos w=1.2u l=0.13u  $ as above
xnc n2 c n3 vss sg13_lv_nmos w=1.2u l=0.13u  $ as above
xnd n3 d vss vss sg13_lv_nmos w=1.2u l=0.13u  $ as above
.ends
