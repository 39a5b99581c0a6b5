.subckt rail_ota inp inn out sdrv pbias vdd vss

* tail and input pair
xpt tail pbias vdd vdd sg13_lv_pmos w=2u l=2u  $ one unit, about 0.3 uA at tt
xp1 d1 inn tail vdd sg13_lv_pmos w=10u l=1u  $ deep weak inversion for the most gm per current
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
* transconductance near crossover, where vret and its decoupling set the
* slope. A capacitor from vret returned through the mirror cascode does not
* work at these currents, because the cascode's 1/gm of several hundred kohm
* leaves a second integrator inside that capacitor's local loop.
xrz x xz vss rhigh w=0.5u l=61u b=0  $ 200 kohm, sets the crossover with gm1 and the pass gm
xcz xz vss cap_cmim w=52u l=52u  $ 4 pF, zero a decade under the crossover

* second stage into the pass mirror
xn6 out x vss vss sg13_lv_nmos w=0.5u l=1u  $ carries a quarter of the pass current

* sink drive
* a copy of the diode side of the first stage pulls against 0.8 of the tail.
* The excess only appears once vret sits some 40 mV over its level at the ota
* input, and both sides scale with the same bias, so the threshold holds at
* every corner. The excess is mirrored out on sdrv. Its gain is kept low
* because a stronger sink rings against the main loop.
* four copies of xn3 and xc1, because a single wide device does not hold the ratio
xn9a s9 d1 vss vss sg13_lv_nmos w=1u l=1u  $ as xn3
xn9b s9 d1 vss vss sg13_lv_nmos w=1u l=1u  $ as xn3
xn9c s9 d1 vss vss sg13_lv_nmos w=1u l=1u  $ as xn3
xn9d s9 d1 vss vss sg13_lv_nmos w=1u l=1u  $ as xn3
xc9a k2 vbc s9 vss sg13_lv_nmos w=2u l=0.5u  $ as xc1
xc9b k2 vbc s9 vss sg13_lv_nmos w=2u l=0.5u  $ as xc1
xc9c k2 vbc s9 vss sg13_lv_nmos w=2u l=0.5u  $ as xc1
xc9d k2 vbc s9 vss sg13_lv_nmos w=2u l=0.5u  $ as xc1
xp9a k2 pbias vdd vdd sg13_lv_pmos w=2u l=2u  $ unit
xp9b k2 pbias vdd vdd sg13_lv_pmos w=2u l=2u  $ unit
xp9c k2 pbias vdd vdd sg13_lv_pmos w=2u l=2u  $ unit
xp9d k2 pbias vdd vdd sg13_lv_pmos w=1.2u l=2u  $ 0.6 unit, 3.2 units in all
xpk k2 k2 vdd vdd sg13_lv_pmos w=1u l=0.5u  $ takes the excess
xpm sdrv k2 vdd vdd sg13_lv_pmos w=1u l=0.5u  $ the excess into the sink mirror
.ends
