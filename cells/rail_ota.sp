.subckt rail_ota inp inn out sdrv pbias nbias vdd vss

* first stage
* the tail is two instances because one 24 um device carries only 4% more than one of 12 um
xpt1 tail pbias vdd vdd sg13_lv_pmos w=12u l=2u  $ with xpt2 ten units, about 2.9 uA at tt, the slew current into cc
xpt2 tail pbias vdd vdd sg13_lv_pmos w=8u l=2u  $ four units
xp1 d1 inn tail tail sg13_lv_pmos w=10u l=1u  $ own well on the tail, so the pair fits at 0.25 V and 1.08 V
xp2 x inp tail tail sg13_lv_pmos w=10u l=1u  $ weak inversion, most gm for the tail current
xn3 d1 d1 vss vss sg13_lv_nmos w=0.8u l=1u  $ widened with the tail, so x keeps its balance point
xn4 x d1 vss vss sg13_lv_nmos w=0.8u l=1u  $ as xn3

* second stage
xn6 out x vss vss sg13_lv_nmos w=1.1u l=1u  $ width set for the least level error over tt, ss and ff, within 1.6 mV
xp7 out pbias vdd vdd sg13_lv_pmos w=18u l=2u  $ nine units drawn, about eight as one wide device; current-source load and the sink's drive

* miller compensation
xrz x cz vss rhigh w=0.5u l=186u b=0  $ 550 kohm, the loop crosses at gm1 rz gm of the pass over the decoupling
xcc cz out cap_cmim w=36.5u l=36.5u  $ 2 pF, rz cc of 1.1 us keeps the zero well under the fastest crossover

* supply feed-forward
* the pass gate must follow vdd, so a supply step has to change the charge on cc, which
* the first stage alone would deliver only over several rz cc. A copy of rz and cc from
* vdd into the mirror diode carries that charge, and xn4 takes it out of x again.
xrf d1 feed vss rhigh w=0.5u l=186u b=0  $ as xrz, so that both branches share one time constant
xcf feed vdd cap_cmim w=36.5u l=36.5u  $ as xcc

* sink feed
* xp8 hands what xp7 gives beyond xn6 to the sink mirror. Its gate sits two replica
* drops below vdd, one of the pass device and one of xp8 at one unit, so xp8 reaches
* the sink threshold once the pass device is down to about 80 nA at every corner.
xpr r1 r1 vdd vdd sg13_lv_pmos w=4u l=2u  $ two pass devices
xpq vc vc r1 r1 sg13_lv_pmos w=10u l=0.5u  $ as xp8
xnc vc nbias vss vss sg13_lv_nmos w=2u l=2u  $ one unit
xp8 sdrv vc out out sg13_lv_pmos w=10u l=0.5u  $ own well on out, like xpq on r1
.ends
