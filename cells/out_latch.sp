.subckt out_latch out outb dout vdd vss
* nor latch, out sets and outb resets, holds while both are low
xp1 n1 out vdd vdd sg13_lv_pmos w=1.6u l=0.13u       $ series pull-up, twice the nmos
xp2 qb q n1 vdd sg13_lv_pmos w=1.6u l=0.13u
xn1 qb out vss vss sg13_lv_nmos w=0.8u l=0.13u
xn2 qb q vss vss sg13_lv_nmos w=0.8u l=0.13u
xp3 n2 outb vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xp4 q qb n2 vdd sg13_lv_pmos w=1.6u l=0.13u
xn3 q outb vss vss sg13_lv_nmos w=0.8u l=0.13u
xn4 q qb vss vss sg13_lv_nmos w=1.0u l=0.13u       $ wider, so that the latch leaves the operating point at 0 and never rests metastable

* output driver for 10 fF, straight from qb
* a rising dout then follows sout through one latch gate, and a falling one through two
xpo dout qb vdd vdd sg13_lv_pmos w=2.0u l=0.13u      $ 10 fF in about 60 ps at ss
xno dout qb vss vss sg13_lv_nmos w=1.0u l=0.13u
.ends
