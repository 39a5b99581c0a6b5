.subckt rail_bias pbias nbias vdd vss

* beta multiplier, 8:1 density in weak inversion
xn1 nbias nbias vss vss sg13_lv_nmos w=2u l=2u  $ unit nmos, long for mirror matching
xn2 pbias nbias src vss sg13_lv_nmos w=16u l=2u  $ eight units
xr src vss vss rhigh w=0.5u l=110u b=0  $ about 360 kohm, 0.3 uA a unit at tt
xp1 nbias pbias vdd vdd sg13_lv_pmos w=2u l=2u  $ unit pmos
xp2 pbias pbias vdd vdd sg13_lv_pmos w=2u l=2u  $ unit pmos

* start-up
* the sense inverter's nmos is a four-unit mirror leg, so once the core runs it
* outvotes the long pull-up and the only static cost is that pull-up current
xsp sense nbias vdd vdd sg13_lv_pmos w=0.15u l=10u  $ weak pull-up, tens of nA
xsn sense nbias vss vss sg13_lv_nmos w=8u l=2u  $ four units, beats the pull-up at every corner
xst pbias sense nbias vss sg13_lv_nmos w=0.3u l=0.5u  $ injects until nbias rises
.ends
