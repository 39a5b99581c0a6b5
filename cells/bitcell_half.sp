.subckt bitcell_half in out wl bit vvdd vnw vss
* junction areas and perimeters are those the drawn column extracts; shared diffusions are split
* between their devices

* storage inverter
xpu out in vvdd vnw sg13_lv_pmos w=0.15u l=0.20u as=0.0555p ad=0.1005p ps=0.74u pd=1.34u    $ long, holds better at low vvdd and eases writes
xpd out in vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.0765p ad=0.058p ps=0.81u pd=0.71u    $ cell ratio 1.5, minimum length leaks least here

* access
xpg bit wl out vss sg13_lv_nmos w=0.20u l=0.13u as=0.058p ad=0.104p ps=0.71u pd=1.34u    $ about 29 uA read current at ss
.ends
