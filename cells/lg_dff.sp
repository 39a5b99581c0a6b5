.subckt lg_dff d clk q vdd vss
* local clock phases
xpc1 cb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ unit
xnc1 cb clk vss vss sg13_lv_nmos w=0.3u l=0.13u  $ unit
xpc2 ci cb vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ unit
xnc2 ci cb vss vss sg13_lv_nmos w=0.3u l=0.13u  $ unit

* master, transparent while clk low
xnm1 d cb m vss sg13_lv_nmos w=0.3u l=0.13u  $ unit pass gate
xpm1 d ci m vdd sg13_lv_pmos w=0.3u l=0.13u  $ unit pass gate
xpm2 mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ unit
xnm2 mb m vss vss sg13_lv_nmos w=0.3u l=0.13u  $ unit
xpm3 fm1 mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u  $ clocked keeper, minimum
xpm4 m cb fm1 vdd sg13_lv_pmos w=0.15u l=0.13u  $ as above
xnm4 m ci fm2 vss sg13_lv_nmos w=0.15u l=0.13u  $ as above
xnm3 fm2 mb vss vss sg13_lv_nmos w=0.15u l=0.13u  $ as above

* slave, transparent while clk high
xns1 mb ci s vss sg13_lv_nmos w=0.3u l=0.13u  $ unit pass gate
xps1 mb cb s vdd sg13_lv_pmos w=0.3u l=0.13u  $ unit pass gate
xps2 sb s vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ unit
xns2 sb s vss vss sg13_lv_nmos w=0.3u l=0.13u  $ unit
xps3 fs1 sb vdd vdd sg13_lv_pmos w=0.15u l=0.13u  $ clocked keeper, minimum
xps4 s ci fs1 vdd sg13_lv_pmos w=0.15u l=0.13u  $ as above
xns4 s cb fs2 vss sg13_lv_nmos w=0.15u l=0.13u  $ as above
xns3 fs2 sb vss vss sg13_lv_nmos w=0.15u l=0.13u  $ as above

* output, kept off the storage loop
xpo q s vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ drives a column or the predecoder
xno q s vss vss sg13_lv_nmos w=0.6u l=0.13u  $ as above
.ends
