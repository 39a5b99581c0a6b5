.subckt bitcell_half in out wl bit vvdd vnw vss
xpu out in vvdd vnw sg13_lv_pmos w=0.15u l=0.20u
xpg bit wl out vss sg13_lv_nmos w=0.20u l=0.13u
.ends
