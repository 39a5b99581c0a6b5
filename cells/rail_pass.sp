.subckt rail_pass gate vret nbias vdd vss

* pass device
xpp vret gate vdd vdd sg13_lv_pmos w=2u l=0.5u  $ small gate load, weak inversion at the lightest load

* gate clamp
* the clamp stops the gate about 0.1 V under vdd and hands the second stage's
* spare current to the sink mirror, so the sink only runs while vret is high
xpr vcl vcl vdd vdd sg13_lv_pmos w=0.15u l=2u  $ replica diode at 50 nA
xnr vcl nbias vss vss sg13_lv_nmos w=0.5u l=2u  $ quarter unit, 50 nA
xpc kd vcl gate vdd sg13_lv_pmos w=6u l=0.5u  $ about 400 times the replica, takes 1 uA near vdd

* sink
xnd kd kd vss vss sg13_lv_nmos w=0.5u l=0.5u  $ mirror input
xns vret kd vss vss sg13_lv_nmos w=5u l=0.5u  $ ten times, 10 uA at full clamp
.ends
