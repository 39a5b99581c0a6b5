.subckt lg_nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ unit pull-up
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ unit pull-up
xna y a mid vss sg13_lv_nmos w=0.6u l=0.13u  $ stack of two, doubled
xnb mid b vss vss sg13_lv_nmos w=0.6u l=0.13u  $ as above
.ends
