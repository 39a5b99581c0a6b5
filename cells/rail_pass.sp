.subckt rail_pass gate sdrv nbias vret vdd vss
xpp vret gate vdd vdd sg13_lv_pmos w=2u l=2u  $ near weak inversion for gain at code 15, its gate still about 0.4 V or more below vdd for the dead band

* sink
xnd sdrv sdrv vss vss sg13_lv_nmos w=0.5u l=0.7u  $ mirror input
xns vret sdrv vss vss sg13_lv_nmos w=4u l=0.7u  $ eight times, 10 to 15 uA at full drive; l of 0.7 um keeps its leakage at ff to tens of nA
xnp sdrv nbias vss vss sg13_lv_nmos w=4u l=2u  $ two units, the sink's threshold, and empties the mirror node once xp8 lets go
.ends
