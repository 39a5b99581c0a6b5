.subckt rail_ota inp inn out comp pbias nbias vdd vss

* tail and input pair
xpt tail pbias vdd vdd sg13_lv_pmos w=4u l=2u  $ two units, 0.4 uA
xp1 d1 inn tail vdd sg13_lv_pmos w=10u l=1u  $ weak inversion for gm at 0.2 uA
xp2 x inp tail vdd sg13_lv_pmos w=10u l=1u  $ matches xp1

* cascoded mirror load
* the compensation current enters at s1, on the diode side, so the mirror
* turns it over and the feedback from vret stays negative
xn3 s1 d1 vss vss sg13_lv_nmos w=2u l=2u  $ unit mirror
xn4 s2 d1 vss vss sg13_lv_nmos w=2u l=2u  $ unit mirror
xc1 d1 vbc s1 vss sg13_lv_nmos w=4u l=1u  $ low density so s1 sits above the mirror's saturation
xc2 x vbc s2 vss sg13_lv_nmos w=4u l=1u  $ matches xc1
xcc comp s1 cap_cmim w=26u l=26u  $ about 1 pF, indirect compensation from vret

* cascode bias
xpb vbc pbias vdd vdd sg13_lv_pmos w=2u l=2u  $ unit leg
xnb vbc vbc vss vss sg13_lv_nmos w=0.5u l=4u  $ narrow and long, one vgs plus about 0.12 V

* second stage
xn6 out x vss vss sg13_lv_nmos w=2u l=1u  $ 1 uA at about 0.4 V on x
xp7 out pbias vdd vdd sg13_lv_pmos w=10u l=2u  $ five units, 1 uA
.ends
