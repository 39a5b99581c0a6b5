.subckt bitcell_half in out wl bit vvdd vnw vss
* storage inverter
xpu out in vvdd vnw sg13_lv_pmos w=0.15u l=0.20u as=0.036p ad=0.036p ps=0.48u pd=0.48u    $ long, holds better at low vvdd and eases writes
xpd out in vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.054p ad=0.045p ps=0.66u pd=0.30u    $ cell ratio 1.5, minimum length leaks least here

* access
xpg bit wl out vss sg13_lv_nmos w=0.20u l=0.13u as=0.030p ad=0.036p ps=0.30u pd=0.40u    $ about 29 uA read current at ss
.ends
