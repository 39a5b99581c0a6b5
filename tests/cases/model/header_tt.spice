* tt
.lib /pdk/models/cornerMOSlv.lib mos_tt
.lib /pdk/models/cornerMOShv.lib mos_tt
.lib /pdk/models/cornerRES.lib res_typ
.option seed=1 method=gear klu
.temp 25
.param vdd=1.2
