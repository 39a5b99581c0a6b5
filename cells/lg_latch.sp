.subckt lg_latch d clk q qb vdd vss
* local clock phases
xpc1 cb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ unit
xnc1 cb clk vss vss sg13_lv_nmos w=0.3u l=0.13u  $ unit
xpc2 ci cb vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ unit
xnc2 ci cb vss vss sg13_lv_nmos w=0.3u l=0.13u  $ unit

* transparent while clk low
xn1 d cb l vss sg13_lv_nmos w=0.3u l=0.13u  $ unit pass gate
xp1 d ci l vdd sg13_lv_pmos w=0.3u l=0.13u  $ unit pass gate
xp2 lb l vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ unit
xn2 lb l vss vss sg13_lv_nmos w=0.3u l=0.13u  $ unit
xp3 f1 lb vdd vdd sg13_lv_pmos w=0.15u l=0.13u  $ clocked keeper, minimum
xp4 l cb f1 vdd sg13_lv_pmos w=0.15u l=0.13u  $ as above
xn4 l ci f2 vss sg13_lv_nmos w=0.15u l=0.13u  $ as above
xn3 f2 lb vss vss sg13_lv_nmos w=0.15u l=0.13u  $ as above

* outputs
xpq q lb vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ unit, one gate load
xnq q lb vss vss sg13_lv_nmos w=0.3u l=0.13u  $ unit
xpqb qb l vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ unit
xnqb qb l vss vss sg13_lv_nmos w=0.3u l=0.13u  $ unit
.ends
