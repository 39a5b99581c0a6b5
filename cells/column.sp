.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vv0 vv1 vv2 vv3 vv4 vv5 vv6 vv7 vv8 vv9 vv10 vv11 vv12 vv13 vv14 vv15
+ preb wen din sae dout vdda vdd vss
* cells
xc0 bl blb wl0 vv0 vdda vss bitcell
xc1 bl blb wl1 vv1 vdda vss bitcell
xc2 bl blb wl2 vv2 vdda vss bitcell
xc3 bl blb wl3 vv3 vdda vss bitcell
xc4 bl blb wl4 vv4 vdda vss bitcell
xc5 bl blb wl5 vv5 vdda vss bitcell
xc6 bl blb wl6 vv6 vdda vss bitcell
xc7 bl blb wl7 vv7 vdda vss bitcell
xc8 bl blb wl8 vv8 vdda vss bitcell
xc9 bl blb wl9 vv9 vdda vss bitcell
xc10 bl blb wl10 vv10 vdda vss bitcell
xc11 bl blb wl11 vv11 vdda vss bitcell
xc12 bl blb wl12 vv12 vdda vss bitcell
xc13 bl blb wl13 vv13 vdda vss bitcell
xc14 bl blb wl14 vv14 vdda vss bitcell
xc15 bl blb wl15 vv15 vdda vss bitcell

* periphery
xpre bl blb preb vdda precharge
xwd bl blb wen din vdda vss write_driver
xsa bl blb sae sout soutb vdd vss sense_amp
xol sout soutb dout vdd vss out_latch
.ends
