column bit-line split testbench

.subckt bench_driver in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends

vvdd vdd 0 {vdd}

* column under test with every row awake; the other rows' word lines are held low by a driver
xcol wl0 wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ preb wen din sae dout vdd vdd 0 column
cdout dout 0 10f

* word-line load of the other 15 columns: two access gates and 2.8 um of Metal2 each
cwl wl0 0 15f

* drivers, each fed from a source with 100 ps edges; a 10 ns cycle starts at 1, 11, 21 and 31 ns
* with the bit lines precharged while the clock would be low
vs_wl s_wl 0 pwl(0 {vdd} 1.1n {vdd} 1.2n 0 2.6n 0 2.7n {vdd} 11.1n {vdd} 11.2n 0 12.0n 0 12.1n {vdd}
+ 21.1n {vdd} 21.2n 0 22.6n 0 22.7n {vdd} 31.1n {vdd} 31.2n 0 32.0n 0 32.1n {vdd})
xd_wl s_wl wl0 vdd 0 bench_driver
vs_off s_off 0 {vdd}
xd_off s_off wloff vdd 0 bench_driver
vs_pre s_pre 0 pwl(0 {vdd} 1.0n {vdd} 1.1n 0 6.0n 0 6.1n {vdd} 11.0n {vdd} 11.1n 0 16.0n 0 16.1n {vdd}
+ 21.0n {vdd} 21.1n 0 26.0n 0 26.1n {vdd} 31.0n {vdd} 31.1n 0 36.0n 0 36.1n {vdd})
xd_pre s_pre preb vdd 0 bench_driver
vs_wen s_wen 0 pwl(0 {vdd} 1.1n {vdd} 1.2n 0 2.7n 0 2.8n {vdd} 21.1n {vdd} 21.2n 0 22.7n 0 22.8n {vdd})
xd_wen s_wen wen vdd 0 bench_driver
vs_din s_din 0 pwl(0 {vdd} 18.0n {vdd} 18.1n 0)
xd_din s_din din vdd 0 bench_driver

* sense enable 0.5 ns after the word line, as the timer places it after the decoder, and low with the clock
vs_sae s_sae 0 pwl(0 {vdd} 11.7n {vdd} 11.8n 0 16.0n 0 16.1n {vdd} 31.7n {vdd} 31.8n 0 36.0n 0 36.1n {vdd})
xd_sae s_sae sae vdd 0 bench_driver

.tran 10p 40n
.option method=gear

.meas tran t_wl0 when v(wl0)='0.5*vdd' rise=2
.meas tran t_sae0 when v(sae)='0.5*vdd' rise=1
.meas tran split0 find par('v(xcol.blb)-v(xcol.bl)') when v(sae)='0.5*vdd' rise=1
.meas tran t_sae1 when v(sae)='0.5*vdd' rise=2
.meas tran split1 find par('v(xcol.bl)-v(xcol.blb)') when v(sae)='0.5*vdd' rise=2
.meas tran dout0 find v(dout) at=20n
.meas tran dout1 find v(dout) at=40n
.meas tran split_mv param='1000*min(split0, split1)'
.meas tran wl_to_sae_ns param='1e9*(t_sae0-t_wl0)'
.end
