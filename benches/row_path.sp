row path testbench
.subckt bench_driver in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends
* supplies ramp from zero, the operating point of this many latches fails at ss
vvdd vdd 0 pwl(0 0 0.5n {vdd})
vvdda vdda 0 pwl(0 0 0.5n {vdd})
vvret vret 0 pwl(0 0 0.5n {vref})
* ngspice renames a node that matches a parameter name past the hundredth port
vmctl vdd vctl 0
vs_clk s_clk 0 pwl(0 {vdd} 5.00n {vdd} 5.10n 0 10.00n 0 10.10n {vdd} 15.00n {vdd} 15.10n 0 20.00n 0 20.10n {vdd} 25.00n {vdd} 25.10n 0 30.00n 0 30.10n {vdd} 35.00n {vdd} 35.10n 0 40.00n 0 40.10n {vdd} 45.00n {vdd} 45.10n 0 50.00n 0 50.10n {vdd} 55.00n {vdd} 55.10n 0 60.00n 0 60.10n {vdd} 65.00n {vdd} 65.10n 0 70.00n 0 70.10n {vdd} 75.00n {vdd} 75.10n 0 80.00n 0 80.10n {vdd} 85.00n {vdd} 85.10n 0 90.00n 0 90.10n {vdd} 95.00n {vdd} 95.10n 0 100.00n 0 100.10n {vdd} 105.00n {vdd} 105.10n 0 110.00n 0 110.10n {vdd})
xd_clk s_clk clk vdd 0 bench_driver
vs_we s_we 0 pwl(0 0 22.00n 0 22.10n {vdd})
xd_we s_we we vdd 0 bench_driver
vs_a0 s_a0 0 pwl(0 {vdd} 12.00n {vdd} 12.10n 0 22.00n 0 22.10n {vdd} 32.00n {vdd} 32.10n 0 62.00n 0 62.10n {vdd})
xd_a0 s_a0 a0 vdd 0 bench_driver
vs_a1 s_a1 0 pwl(0 {vdd})
xd_a1 s_a1 a1 vdd 0 bench_driver
vs_a2 s_a2 0 pwl(0 {vdd})
xd_a2 s_a2 a2 vdd 0 bench_driver
vs_a3 s_a3 0 pwl(0 {vdd})
xd_a3 s_a3 a3 vdd 0 bench_driver
vs_d0 s_d0 0 pwl(0 0 12.00n 0 12.10n {vdd})
xd_d0 s_d0 d0 vdd 0 bench_driver
vs_d1 s_d1 0 pwl(0 {vdd} 12.00n {vdd} 12.10n 0 22.00n 0 22.10n {vdd})
xd_d1 s_d1 d1 vdd 0 bench_driver
vs_dr0 s_dr0 0 pwl(0 {vdd} 72.00n {vdd} 72.10n 0 81.00n 0 81.10n {vdd})
xd_dr0 s_dr0 dr0 vdd 0 bench_driver
vs_dr1 s_dr1 0 pwl(0 {vdd} 36.00n {vdd} 36.10n 0 46.00n 0 46.10n {vdd} 72.00n {vdd} 72.10n 0 87.00n 0 87.10n {vdd})
xd_dr1 s_dr1 dr1 vdd 0 bench_driver
vs_drx s_drx 0 pwl(0 {vdd} 72.00n {vdd} 72.10n 0 87.00n 0 87.10n {vdd})
xd_drx s_drx drx vdd 0 bench_driver
xrdyx drx rdyx vdd 0 lg_inv
xctl clk a0 a1 a2 a3 d0 d1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 we dr0 dr1 drx drx drx drx drx drx drx drx drx drx drx drx drx drx rdy0 rdy1 rdyx rdyx rdyx rdyx rdyx rdyx rdyx rdyx rdyx rdyx rdyx rdyx rdyx rdyx wlen saet ck ra0 ra1 ra2 ra3 wd0 wd1 wdx2 wdx3 wdx4 wdx5 wdx6 wdx7 wdx8 wdx9 wdx10 wdx11 wdx12 wdx13 wdx14 wdx15 wen sae preb en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 sleep0 sleep1 sleep2 sleep3 sleep4 sleep5 sleep6 sleep7 sleep8 sleep9 sleep10 sleep11 sleep12 sleep13 sleep14 sleep15 wake_ready vctl 0 control
xtim ck wlen saet vdd 0 timer
xdec ra0 ra1 ra2 ra3 wlen en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder
xsw0 sleep0 vret vv0 vdda 0 drowsy_switch
xsw1 sleep1 vret vv1 vdda 0 drowsy_switch
xwd0 vv0 dr0 rdy0 vdd 0 wake_detect
xwd1 vv1 dr1 rdy1 vdd 0 wake_detect
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vv0 vv1 vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda preb wen wd0 sae dout0 vdda vdd 0 column
cl0 dout0 0 10f
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vv0 vv1 vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda preb wen wd1 sae dout1 vdda vdd 0 column
cl1 dout1 0 10f
* the other 14 columns as lumped loads
cwl0 wl0 0 43f
cwl1 wl1 0 43f
cwl2 wl2 0 43f
cwl3 wl3 0 43f
cwl4 wl4 0 43f
cwl5 wl5 0 43f
cwl6 wl6 0 43f
cwl7 wl7 0 43f
cwl8 wl8 0 43f
cwl9 wl9 0 43f
cwl10 wl10 0 43f
cwl11 wl11 0 43f
cwl12 wl12 0 43f
cwl13 wl13 0 43f
cwl14 wl14 0 43f
cwl15 wl15 0 43f
cpre preb 0 31f
cwen wen 0 48f
csae sae 0 80f
cwr wake_ready 0 10f
.csparam vh={vdd/2}
.csparam v1={0.1*vdd}
.csparam v9={0.9*vdd}
.csparam vdc={vdd}
.tran 20p 106n uic
.save v(clk) v(wlen) v(wl0) v(wl1) v(wen) v(sae) v(saet) v(preb) v(dout0) v(dout1) v(sleep0) v(sleep1) v(en1) v(en0)
+ v(rdy0) v(rdy1) v(vv0) v(vv1) v(wake_ready) v(dr0) v(dr1) v(xctl.awake) v(xctl.prc) v(ra0) v(xctl.wereg) v(xctl.clki)
.control
run
* write of row 1, edge at 15 ns
meas tran t_clk when v(clk)=vh rise=1 td=14n
meas tran t_ra when v(ra0)=vh rise=1 td=14n
meas tran t_wlen when v(wlen)=vh rise=1 td=14n
meas tran t_wlr when v(wl1)=vh rise=1 td=14n
meas tran t_wl10 when v(wl1)=v1 rise=1 td=14n
meas tran t_wl90 when v(wl1)=v9 rise=1 td=14n
meas tran t_wlf when v(wl1)=vh fall=1 td=14n
meas tran t_wenr when v(wen)=vh rise=1 td=14n
meas tran t_wenf when v(wen)=vh fall=1 td=14n
let clk_to_ra_ns = (t_ra - t_clk)*1e9
let clk_to_wlen_ns = (t_wlen - t_clk)*1e9
let clk_to_wl_ns = (t_wlr - t_clk)*1e9
let wlen_to_wl_ns = (t_wlr - t_wlen)*1e9
let wl_rise_ns = (t_wl90 - t_wl10)*1e9
let wl_end_ns = (t_wlf - t_clk)*1e9
let wen_start_ns = (t_wenr - t_clk)*1e9
let wen_end_ns = (t_wenf - t_clk)*1e9
print clk_to_ra_ns clk_to_wlen_ns clk_to_wl_ns wlen_to_wl_ns wl_rise_ns wl_end_ns wen_start_ns wen_end_ns
meas tran wl0_in_write max v(wl0) from=15n to=25n
meas tran wen_in_read max v(wen) from=25n to=35n
meas tran t_sae when v(sae)=vh rise=1 td=24n
let clk_to_sae_ns = (t_sae - 25.05n)*1e9
print wl0_in_write wen_in_read clk_to_sae_ns

* drowsy bit of row 1 rises at 36 ns, during its read
meas tran t_wl3f when v(wl1)=vh fall=1 td=35n
meas tran t_clkf when v(clk)=vh fall=1 td=39n
meas tran t_sleep when v(sleep1)=vh rise=1 td=35n
meas tran t_vvf when v(vv1)=v9 fall=1 td=35n
meas tran t_rdyf when v(rdy1)=vh fall=1 td=35n
let rdy_fall_ns = (t_rdyf - 36.05n)*1e9
let sleep_after_wl_ns = (t_sleep - t_wl3f)*1e9
let sleep_after_clk_fall_ns = (t_sleep - t_clkf)*1e9
let vvdd_leaves_after_clk_fall_ns = (t_vvf - t_clkf)*1e9
print rdy_fall_ns sleep_after_wl_ns sleep_after_clk_fall_ns vvdd_leaves_after_clk_fall_ns

* drowsy bit falls at 46 ns, during the access of the drowsy row
meas tran wl_in_wake_cycle max v(wl1) from=45n to=55n
meas tran t_wake when v(sleep1)=vh fall=1 td=45n
meas tran t_vv90 when v(vv1)=v9 rise=1 td=45n
meas tran t_rdyr when v(rdy1)=vh rise=1 td=45n
meas tran vvdd_at_ready find v(vv1) when v(rdy1)=vh rise=1 td=45n
meas tran t_wr when v(wake_ready)=vh rise=1 td=47n
let sleep_after_clk_fall2_ns = (t_wake - 50.09n)*1e9
let vvdd_90_ns = (t_vv90 - t_wake)*1e9
let ready_ns = (t_rdyr - t_wake)*1e9
let vvdd_at_ready_pct = 100*vvdd_at_ready/vdc
let wake_ready_ns = (t_wr - t_wake)*1e9
print wl_in_wake_cycle sleep_after_clk_fall2_ns vvdd_90_ns ready_ns vvdd_at_ready_pct wake_ready_ns

* every row asleep at 72 ns, row 0 wakes at 81 ns with clk low
meas tran t_pre_off when v(preb)=vh rise=1 td=72n
meas tran preb_min_asleep min v(preb) from=75n to=80n
meas tran t_pre_on when v(preb)=vh fall=1 td=81n
meas tran t_wr2 when v(wake_ready)=vh rise=1 td=81n
meas tran t_prc when v(xctl.prc)=vh rise=1 td=81n
let precharge_off_ns = (t_pre_off - 72.05n)*1e9
let precharge_start_ns = (t_pre_on - 81.05n)*1e9
let precharged_ns = (t_prc - 81.05n)*1e9
let wake_ready_all_asleep_ns = (t_wr2 - 81.05n)*1e9
print precharge_off_ns preb_min_asleep precharge_start_ns precharged_ns wake_ready_all_asleep_ns

* read-back, dout0 and dout1 expected 10, 01, 01, 10, 10
meas tran q0a find v(dout0) at=34n
meas tran q1a find v(dout1) at=34n
meas tran q0b find v(dout0) at=44n
meas tran q1b find v(dout1) at=44n
meas tran q0c find v(dout0) at=64n
meas tran q1c find v(dout1) at=64n
meas tran q0d find v(dout0) at=94n
meas tran q1d find v(dout1) at=94n
meas tran q0e find v(dout0) at=104n
meas tran q1e find v(dout1) at=104n
let errors = (q0a lt vh) + (q1a gt vh) + (q0b gt vh) + (q1b lt vh) + (q0c gt vh) + (q1c lt vh) + (q0d lt vh) + (q1d gt vh) + (q0e lt vh) + (q1e gt vh)
print errors
.endc
.end
