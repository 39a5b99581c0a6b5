.subckt wake_detect vvdd drowsy ready vdd vss
xpd0 awake drowsy vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ unit
xnd0 awake drowsy vss vss sg13_lv_nmos w=0.15u l=0.13u  $ unit

* level detector on vvdd, footed by the drowsy bit
xpv low vvdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ against the stack below, trips near vdd/2
xpa low awake vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ holds low high in drowsy
xnv low vvdd foot vss sg13_lv_nmos w=0.6u l=0.13u  $ stack of two
xna foot awake vss vss sg13_lv_nmos w=0.6u l=0.13u  $ foot, off in drowsy

* rc delay, slow rise and fast reset
* the reset device discharges the capacitor directly, so a dip of vvdd
* restarts the whole delay
xpc chg low vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ small against the resistor
xr chg rc vss rhigh w=0.5u l=18u b=0  $ about 50k
xc rc vss cap_cmim w=2.6u l=2.6u  $ about 10f, about seven header time constants at ss cold
xnc rc low vss vss sg13_lv_nmos w=0.6u l=0.13u  $ reset in tens of ps

* output, forced low while drowsy
xpi rcb rc vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ trips a little below vdd/2
xni rcb rc vss vss sg13_lv_nmos w=0.3u l=0.13u  $ as above
xpo1 mid rcb vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ stack of two, latch input and wake tree
xpo2 ready drowsy mid vdd sg13_lv_pmos w=1.2u l=0.13u  $ as above
xno1 ready rcb vss vss sg13_lv_nmos w=0.3u l=0.13u  $ unit
xno2 ready drowsy vss vss sg13_lv_nmos w=0.3u l=0.13u  $ unit
.ends
