.subckt lg_nor2 a b y vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ stack of two, doubled
xpb y b mid vdd sg13_lv_pmos w=1.2u l=0.13u  $ as above
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u  $ unit
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u  $ unit
.ends
