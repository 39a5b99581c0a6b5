.subckt rail_generator vref c0 c1 c2 c3 vret vdd vss
xbias pbias nbias vdd vss rail_bias
xota tap vref gate sdrv pbias nbias vdd vss rail_ota
xpass gate sdrv nbias vret vdd vss rail_pass
xladder vret tap c0 c1 c2 c3 vdd vss rail_ladder

* decoupling
* five plates hold the charge of 16 rows entering at code 15 to about 15 mV (ff), which
* the loop then removes without the sink, and the entering switch gates' kick under 10 mV.
* sixteen rows waking lift VRET by up to 31 mV (ff, code 15) as their switch gates rise.
xcd1 vret vss cap_cmim w=40u l=40u  $ 2.4 pF
xcd2 vret vss cap_cmim w=40u l=40u  $ 2.4 pF
xcd3 vret vss cap_cmim w=40u l=40u  $ 2.4 pF
xcd4 vret vss cap_cmim w=40u l=40u  $ 2.4 pF
xcd5 vret vss cap_cmim w=40u l=40u  $ 2.4 pF
.ends
