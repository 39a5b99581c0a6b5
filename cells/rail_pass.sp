.subckt rail_pass gate sdrv vret vdd vss

* pass mirror
* the diode holds the pass gate at low impedance and never lets it rise past
* vdd, so the second stage stays out of saturation when the pass turns off
xpd gate gate vdd vdd sg13_lv_pmos w=2u l=0.5u  $ gate clamp, a quarter of the pass
xpp vret gate vdd vdd sg13_lv_pmos w=8u l=0.5u  $ weak inversion up to a few uA, so its gm follows the load

* sink
xnd sdrv sdrv vss vss sg13_lv_nmos w=0.3u l=0.13u  $ mirror input
xns vret sdrv vss vss sg13_lv_nmos w=6u l=0.13u  $ twenty times, about 10 uA at full drive
.ends
