.subckt lg_wldrv pa pb en wl vdd vss
* row select
xpa sel pa vdd vdd sg13_lv_pmos w=0.8u l=0.13u  $ slow edge, ends the pulse
xpb sel pb vdd vdd sg13_lv_pmos w=0.8u l=0.13u  $ as above
xpc sel en vdd vdd sg13_lv_pmos w=0.8u l=0.13u  $ as above
xna sel pa n1 vss sg13_lv_nmos w=1.5u l=0.13u  $ stack of three, fast edge
xnb n1 pb n2 vss sg13_lv_nmos w=1.5u l=0.13u  $ as above
xnc n2 en vss vss sg13_lv_nmos w=1.5u l=0.13u  $ as above

* word-line driver
xpd wl sel vdd vdd sg13_lv_pmos w=5u l=0.13u  $ 32 access gates and the word-line wire, 0.12 ns rise at ss
xnd wl sel vss vss sg13_lv_nmos w=1.5u l=0.13u  $ fall only ends the pulse
.ends
