.subckt rail_ota inp inn out sdrv pbias vdd vss

* tail and input pair
xpt tail pbias vdd vdd sg13_lv_pmos w=2u l=2u  $ one unit, 0.2 uA
xp1 d1 inn tail vdd sg13_lv_pmos w=10u l=1u  $ deep weak inversion at 0.1 uA
xp2 x inp tail vdd sg13_lv_pmos w=10u l=1u  $ matches xp1

* cascoded mirror load
xn3 s1 d1 vss vss sg13_lv_nmos w=1u l=1u  $ mirror
xn4 s2 d1 vss vss sg13_lv_nmos w=1u l=1u  $ matches xn3
xc1 d1 vbc s1 vss sg13_lv_nmos w=2u l=0.5u  $ low density so s1 sits above the mirror's saturation
xc2 x vbc s2 vss sg13_lv_nmos w=2u l=0.5u  $ matches xc1

* cascode bias
xpb vbc pbias vdd vdd sg13_lv_pmos w=2u l=2u  $ unit leg
xnb vbc vbc vss vss sg13_lv_nmos w=0.5u l=4u  $ 30 times the cascode density, one vgs plus about 0.1 V

* compensation
* the first stage integrates on cz for dc gain, and rz turns it into a plain
* transconductance near crossover, where the pole of vret and its decoupling
* then sets the slope. A miller or indirect capacitor from vret cannot be used
* at these currents, because the pass stage is non-inverting from x.
xrz x xz vss rhigh w=0.5u l=61u b=0  $ 200 kohm, sets the crossover with gm1 and the pass gm
xcz xz vss cap_cmim w=52u l=52u  $ 4 pF, zero a decade under the crossover

* second stage into the pass mirror
xn6 out x vss vss sg13_lv_nmos w=0.5u l=1u  $ carries a quarter of the pass current

* sink drive
* a copy of the second stage eight times stronger pulls against one bias unit.
* It wins while the pass carries more than about a quarter of the lightest
* ladder current, so sdrv only sources current once vret is high and x has fallen.
xn8 sdrv x vss vss sg13_lv_nmos w=2u l=0.5u  $ about eight times xn6, small gate on x
xp8 sdrv pbias vdd vdd sg13_lv_pmos w=2u l=2u  $ unit, 0.2 uA into the sink mirror at most
.ends
