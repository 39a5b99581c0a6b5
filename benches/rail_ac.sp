rail_generator loop gain at codes 0 and 15, without load and with the full drowsy array

.param code=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

* supplies and static inputs
* each regulator has its own supply source, so that its current can be read
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vr vrefs 0 {vref}
rr vrefs vref 10k
vc0 c0s 0 {b0*vdd}
vc1 c1s 0 {b1*vdd}
vc2 c2s 0 {b2*vdd}
vc3 c3s 0 {b3*vdd}
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
vsl sls 0 {vdd}
rsl sls sleep 1k

* two regulators wired as rail_generator, each opened at its ota input by a
* 1 MH choke that closes the loop for the operating point and a 1 F capacitor
* that carries the test signal
xbiasa pbiasa nbiasa vdda 0 rail_bias
xotaa inja vref gatea sdrva pbiasa nbiasa vdda 0 rail_ota
xpassa gatea sdrva nbiasa vreta vdda 0 rail_pass
xladdera vreta tapa c0 c1 c2 c3 vdda 0 rail_ladder
xcda1 vreta 0 cap_cmim w=40u l=40u
xcda2 vreta 0 cap_cmim w=40u l=40u
xcda3 vreta 0 cap_cmim w=40u l=40u
xcda4 vreta 0 cap_cmim w=40u l=40u
xcda5 vreta 0 cap_cmim w=40u l=40u
lbrka tapa inja 1e6
cbrka inja acs 1

xbiasb pbiasb nbiasb vddb 0 rail_bias
xotab injb vref gateb sdrvb pbiasb nbiasb vddb 0 rail_ota
xpassb gateb sdrvb nbiasb vretb vddb 0 rail_pass
xladderb vretb tapb c0 c1 c2 c3 vddb 0 rail_ladder
xcdb1 vretb 0 cap_cmim w=40u l=40u
xcdb2 vretb 0 cap_cmim w=40u l=40u
xcdb3 vretb 0 cap_cmim w=40u l=40u
xcdb4 vretb 0 cap_cmim w=40u l=40u
xcdb5 vretb 0 cap_cmim w=40u l=40u
lbrkb tapb injb 1e6
cbrkb injb acs 1

vac acs 0 dc 0 ac 1

* full drowsy array on the second regulator
* every row sleeps with its word line low and its n-well at vdd, and the bit lines
* float on 30 fF of wire. Each storage node hangs on a 1 MH choke, the high side
* to its row supply and the low side to ground: the chokes carry the checkerboard
* into the operating point, where gmin stepping would otherwise leave the cells at
* their metastable point, and are open at every frequency that the loop sees.
xsw0 sleep vretb vv0 vdd 0 drowsy_switch
xc0_0 bl0 blb0 0 vv0 vdd 0 bitcell
lh0_0 xc0_0.qb vv0 1e6
ll0_0 xc0_0.q 0 1e6
xc0_1 bl1 blb1 0 vv0 vdd 0 bitcell
lh0_1 xc0_1.q vv0 1e6
ll0_1 xc0_1.qb 0 1e6
xc0_2 bl2 blb2 0 vv0 vdd 0 bitcell
lh0_2 xc0_2.qb vv0 1e6
ll0_2 xc0_2.q 0 1e6
xc0_3 bl3 blb3 0 vv0 vdd 0 bitcell
lh0_3 xc0_3.q vv0 1e6
ll0_3 xc0_3.qb 0 1e6
xc0_4 bl4 blb4 0 vv0 vdd 0 bitcell
lh0_4 xc0_4.qb vv0 1e6
ll0_4 xc0_4.q 0 1e6
xc0_5 bl5 blb5 0 vv0 vdd 0 bitcell
lh0_5 xc0_5.q vv0 1e6
ll0_5 xc0_5.qb 0 1e6
xc0_6 bl6 blb6 0 vv0 vdd 0 bitcell
lh0_6 xc0_6.qb vv0 1e6
ll0_6 xc0_6.q 0 1e6
xc0_7 bl7 blb7 0 vv0 vdd 0 bitcell
lh0_7 xc0_7.q vv0 1e6
ll0_7 xc0_7.qb 0 1e6
xc0_8 bl8 blb8 0 vv0 vdd 0 bitcell
lh0_8 xc0_8.qb vv0 1e6
ll0_8 xc0_8.q 0 1e6
xc0_9 bl9 blb9 0 vv0 vdd 0 bitcell
lh0_9 xc0_9.q vv0 1e6
ll0_9 xc0_9.qb 0 1e6
xc0_10 bl10 blb10 0 vv0 vdd 0 bitcell
lh0_10 xc0_10.qb vv0 1e6
ll0_10 xc0_10.q 0 1e6
xc0_11 bl11 blb11 0 vv0 vdd 0 bitcell
lh0_11 xc0_11.q vv0 1e6
ll0_11 xc0_11.qb 0 1e6
xc0_12 bl12 blb12 0 vv0 vdd 0 bitcell
lh0_12 xc0_12.qb vv0 1e6
ll0_12 xc0_12.q 0 1e6
xc0_13 bl13 blb13 0 vv0 vdd 0 bitcell
lh0_13 xc0_13.q vv0 1e6
ll0_13 xc0_13.qb 0 1e6
xc0_14 bl14 blb14 0 vv0 vdd 0 bitcell
lh0_14 xc0_14.qb vv0 1e6
ll0_14 xc0_14.q 0 1e6
xc0_15 bl15 blb15 0 vv0 vdd 0 bitcell
lh0_15 xc0_15.q vv0 1e6
ll0_15 xc0_15.qb 0 1e6
xsw1 sleep vretb vv1 vdd 0 drowsy_switch
xc1_0 bl0 blb0 0 vv1 vdd 0 bitcell
lh1_0 xc1_0.q vv1 1e6
ll1_0 xc1_0.qb 0 1e6
xc1_1 bl1 blb1 0 vv1 vdd 0 bitcell
lh1_1 xc1_1.qb vv1 1e6
ll1_1 xc1_1.q 0 1e6
xc1_2 bl2 blb2 0 vv1 vdd 0 bitcell
lh1_2 xc1_2.q vv1 1e6
ll1_2 xc1_2.qb 0 1e6
xc1_3 bl3 blb3 0 vv1 vdd 0 bitcell
lh1_3 xc1_3.qb vv1 1e6
ll1_3 xc1_3.q 0 1e6
xc1_4 bl4 blb4 0 vv1 vdd 0 bitcell
lh1_4 xc1_4.q vv1 1e6
ll1_4 xc1_4.qb 0 1e6
xc1_5 bl5 blb5 0 vv1 vdd 0 bitcell
lh1_5 xc1_5.qb vv1 1e6
ll1_5 xc1_5.q 0 1e6
xc1_6 bl6 blb6 0 vv1 vdd 0 bitcell
lh1_6 xc1_6.q vv1 1e6
ll1_6 xc1_6.qb 0 1e6
xc1_7 bl7 blb7 0 vv1 vdd 0 bitcell
lh1_7 xc1_7.qb vv1 1e6
ll1_7 xc1_7.q 0 1e6
xc1_8 bl8 blb8 0 vv1 vdd 0 bitcell
lh1_8 xc1_8.q vv1 1e6
ll1_8 xc1_8.qb 0 1e6
xc1_9 bl9 blb9 0 vv1 vdd 0 bitcell
lh1_9 xc1_9.qb vv1 1e6
ll1_9 xc1_9.q 0 1e6
xc1_10 bl10 blb10 0 vv1 vdd 0 bitcell
lh1_10 xc1_10.q vv1 1e6
ll1_10 xc1_10.qb 0 1e6
xc1_11 bl11 blb11 0 vv1 vdd 0 bitcell
lh1_11 xc1_11.qb vv1 1e6
ll1_11 xc1_11.q 0 1e6
xc1_12 bl12 blb12 0 vv1 vdd 0 bitcell
lh1_12 xc1_12.q vv1 1e6
ll1_12 xc1_12.qb 0 1e6
xc1_13 bl13 blb13 0 vv1 vdd 0 bitcell
lh1_13 xc1_13.qb vv1 1e6
ll1_13 xc1_13.q 0 1e6
xc1_14 bl14 blb14 0 vv1 vdd 0 bitcell
lh1_14 xc1_14.q vv1 1e6
ll1_14 xc1_14.qb 0 1e6
xc1_15 bl15 blb15 0 vv1 vdd 0 bitcell
lh1_15 xc1_15.qb vv1 1e6
ll1_15 xc1_15.q 0 1e6
xsw2 sleep vretb vv2 vdd 0 drowsy_switch
xc2_0 bl0 blb0 0 vv2 vdd 0 bitcell
lh2_0 xc2_0.qb vv2 1e6
ll2_0 xc2_0.q 0 1e6
xc2_1 bl1 blb1 0 vv2 vdd 0 bitcell
lh2_1 xc2_1.q vv2 1e6
ll2_1 xc2_1.qb 0 1e6
xc2_2 bl2 blb2 0 vv2 vdd 0 bitcell
lh2_2 xc2_2.qb vv2 1e6
ll2_2 xc2_2.q 0 1e6
xc2_3 bl3 blb3 0 vv2 vdd 0 bitcell
lh2_3 xc2_3.q vv2 1e6
ll2_3 xc2_3.qb 0 1e6
xc2_4 bl4 blb4 0 vv2 vdd 0 bitcell
lh2_4 xc2_4.qb vv2 1e6
ll2_4 xc2_4.q 0 1e6
xc2_5 bl5 blb5 0 vv2 vdd 0 bitcell
lh2_5 xc2_5.q vv2 1e6
ll2_5 xc2_5.qb 0 1e6
xc2_6 bl6 blb6 0 vv2 vdd 0 bitcell
lh2_6 xc2_6.qb vv2 1e6
ll2_6 xc2_6.q 0 1e6
xc2_7 bl7 blb7 0 vv2 vdd 0 bitcell
lh2_7 xc2_7.q vv2 1e6
ll2_7 xc2_7.qb 0 1e6
xc2_8 bl8 blb8 0 vv2 vdd 0 bitcell
lh2_8 xc2_8.qb vv2 1e6
ll2_8 xc2_8.q 0 1e6
xc2_9 bl9 blb9 0 vv2 vdd 0 bitcell
lh2_9 xc2_9.q vv2 1e6
ll2_9 xc2_9.qb 0 1e6
xc2_10 bl10 blb10 0 vv2 vdd 0 bitcell
lh2_10 xc2_10.qb vv2 1e6
ll2_10 xc2_10.q 0 1e6
xc2_11 bl11 blb11 0 vv2 vdd 0 bitcell
lh2_11 xc2_11.q vv2 1e6
ll2_11 xc2_11.qb 0 1e6
xc2_12 bl12 blb12 0 vv2 vdd 0 bitcell
lh2_12 xc2_12.qb vv2 1e6
ll2_12 xc2_12.q 0 1e6
xc2_13 bl13 blb13 0 vv2 vdd 0 bitcell
lh2_13 xc2_13.q vv2 1e6
ll2_13 xc2_13.qb 0 1e6
xc2_14 bl14 blb14 0 vv2 vdd 0 bitcell
lh2_14 xc2_14.qb vv2 1e6
ll2_14 xc2_14.q 0 1e6
xc2_15 bl15 blb15 0 vv2 vdd 0 bitcell
lh2_15 xc2_15.q vv2 1e6
ll2_15 xc2_15.qb 0 1e6
xsw3 sleep vretb vv3 vdd 0 drowsy_switch
xc3_0 bl0 blb0 0 vv3 vdd 0 bitcell
lh3_0 xc3_0.q vv3 1e6
ll3_0 xc3_0.qb 0 1e6
xc3_1 bl1 blb1 0 vv3 vdd 0 bitcell
lh3_1 xc3_1.qb vv3 1e6
ll3_1 xc3_1.q 0 1e6
xc3_2 bl2 blb2 0 vv3 vdd 0 bitcell
lh3_2 xc3_2.q vv3 1e6
ll3_2 xc3_2.qb 0 1e6
xc3_3 bl3 blb3 0 vv3 vdd 0 bitcell
lh3_3 xc3_3.qb vv3 1e6
ll3_3 xc3_3.q 0 1e6
xc3_4 bl4 blb4 0 vv3 vdd 0 bitcell
lh3_4 xc3_4.q vv3 1e6
ll3_4 xc3_4.qb 0 1e6
xc3_5 bl5 blb5 0 vv3 vdd 0 bitcell
lh3_5 xc3_5.qb vv3 1e6
ll3_5 xc3_5.q 0 1e6
xc3_6 bl6 blb6 0 vv3 vdd 0 bitcell
lh3_6 xc3_6.q vv3 1e6
ll3_6 xc3_6.qb 0 1e6
xc3_7 bl7 blb7 0 vv3 vdd 0 bitcell
lh3_7 xc3_7.qb vv3 1e6
ll3_7 xc3_7.q 0 1e6
xc3_8 bl8 blb8 0 vv3 vdd 0 bitcell
lh3_8 xc3_8.q vv3 1e6
ll3_8 xc3_8.qb 0 1e6
xc3_9 bl9 blb9 0 vv3 vdd 0 bitcell
lh3_9 xc3_9.qb vv3 1e6
ll3_9 xc3_9.q 0 1e6
xc3_10 bl10 blb10 0 vv3 vdd 0 bitcell
lh3_10 xc3_10.q vv3 1e6
ll3_10 xc3_10.qb 0 1e6
xc3_11 bl11 blb11 0 vv3 vdd 0 bitcell
lh3_11 xc3_11.qb vv3 1e6
ll3_11 xc3_11.q 0 1e6
xc3_12 bl12 blb12 0 vv3 vdd 0 bitcell
lh3_12 xc3_12.q vv3 1e6
ll3_12 xc3_12.qb 0 1e6
xc3_13 bl13 blb13 0 vv3 vdd 0 bitcell
lh3_13 xc3_13.qb vv3 1e6
ll3_13 xc3_13.q 0 1e6
xc3_14 bl14 blb14 0 vv3 vdd 0 bitcell
lh3_14 xc3_14.q vv3 1e6
ll3_14 xc3_14.qb 0 1e6
xc3_15 bl15 blb15 0 vv3 vdd 0 bitcell
lh3_15 xc3_15.qb vv3 1e6
ll3_15 xc3_15.q 0 1e6
xsw4 sleep vretb vv4 vdd 0 drowsy_switch
xc4_0 bl0 blb0 0 vv4 vdd 0 bitcell
lh4_0 xc4_0.qb vv4 1e6
ll4_0 xc4_0.q 0 1e6
xc4_1 bl1 blb1 0 vv4 vdd 0 bitcell
lh4_1 xc4_1.q vv4 1e6
ll4_1 xc4_1.qb 0 1e6
xc4_2 bl2 blb2 0 vv4 vdd 0 bitcell
lh4_2 xc4_2.qb vv4 1e6
ll4_2 xc4_2.q 0 1e6
xc4_3 bl3 blb3 0 vv4 vdd 0 bitcell
lh4_3 xc4_3.q vv4 1e6
ll4_3 xc4_3.qb 0 1e6
xc4_4 bl4 blb4 0 vv4 vdd 0 bitcell
lh4_4 xc4_4.qb vv4 1e6
ll4_4 xc4_4.q 0 1e6
xc4_5 bl5 blb5 0 vv4 vdd 0 bitcell
lh4_5 xc4_5.q vv4 1e6
ll4_5 xc4_5.qb 0 1e6
xc4_6 bl6 blb6 0 vv4 vdd 0 bitcell
lh4_6 xc4_6.qb vv4 1e6
ll4_6 xc4_6.q 0 1e6
xc4_7 bl7 blb7 0 vv4 vdd 0 bitcell
lh4_7 xc4_7.q vv4 1e6
ll4_7 xc4_7.qb 0 1e6
xc4_8 bl8 blb8 0 vv4 vdd 0 bitcell
lh4_8 xc4_8.qb vv4 1e6
ll4_8 xc4_8.q 0 1e6
xc4_9 bl9 blb9 0 vv4 vdd 0 bitcell
lh4_9 xc4_9.q vv4 1e6
ll4_9 xc4_9.qb 0 1e6
xc4_10 bl10 blb10 0 vv4 vdd 0 bitcell
lh4_10 xc4_10.qb vv4 1e6
ll4_10 xc4_10.q 0 1e6
xc4_11 bl11 blb11 0 vv4 vdd 0 bitcell
lh4_11 xc4_11.q vv4 1e6
ll4_11 xc4_11.qb 0 1e6
xc4_12 bl12 blb12 0 vv4 vdd 0 bitcell
lh4_12 xc4_12.qb vv4 1e6
ll4_12 xc4_12.q 0 1e6
xc4_13 bl13 blb13 0 vv4 vdd 0 bitcell
lh4_13 xc4_13.q vv4 1e6
ll4_13 xc4_13.qb 0 1e6
xc4_14 bl14 blb14 0 vv4 vdd 0 bitcell
lh4_14 xc4_14.qb vv4 1e6
ll4_14 xc4_14.q 0 1e6
xc4_15 bl15 blb15 0 vv4 vdd 0 bitcell
lh4_15 xc4_15.q vv4 1e6
ll4_15 xc4_15.qb 0 1e6
xsw5 sleep vretb vv5 vdd 0 drowsy_switch
xc5_0 bl0 blb0 0 vv5 vdd 0 bitcell
lh5_0 xc5_0.q vv5 1e6
ll5_0 xc5_0.qb 0 1e6
xc5_1 bl1 blb1 0 vv5 vdd 0 bitcell
lh5_1 xc5_1.qb vv5 1e6
ll5_1 xc5_1.q 0 1e6
xc5_2 bl2 blb2 0 vv5 vdd 0 bitcell
lh5_2 xc5_2.q vv5 1e6
ll5_2 xc5_2.qb 0 1e6
xc5_3 bl3 blb3 0 vv5 vdd 0 bitcell
lh5_3 xc5_3.qb vv5 1e6
ll5_3 xc5_3.q 0 1e6
xc5_4 bl4 blb4 0 vv5 vdd 0 bitcell
lh5_4 xc5_4.q vv5 1e6
ll5_4 xc5_4.qb 0 1e6
xc5_5 bl5 blb5 0 vv5 vdd 0 bitcell
lh5_5 xc5_5.qb vv5 1e6
ll5_5 xc5_5.q 0 1e6
xc5_6 bl6 blb6 0 vv5 vdd 0 bitcell
lh5_6 xc5_6.q vv5 1e6
ll5_6 xc5_6.qb 0 1e6
xc5_7 bl7 blb7 0 vv5 vdd 0 bitcell
lh5_7 xc5_7.qb vv5 1e6
ll5_7 xc5_7.q 0 1e6
xc5_8 bl8 blb8 0 vv5 vdd 0 bitcell
lh5_8 xc5_8.q vv5 1e6
ll5_8 xc5_8.qb 0 1e6
xc5_9 bl9 blb9 0 vv5 vdd 0 bitcell
lh5_9 xc5_9.qb vv5 1e6
ll5_9 xc5_9.q 0 1e6
xc5_10 bl10 blb10 0 vv5 vdd 0 bitcell
lh5_10 xc5_10.q vv5 1e6
ll5_10 xc5_10.qb 0 1e6
xc5_11 bl11 blb11 0 vv5 vdd 0 bitcell
lh5_11 xc5_11.qb vv5 1e6
ll5_11 xc5_11.q 0 1e6
xc5_12 bl12 blb12 0 vv5 vdd 0 bitcell
lh5_12 xc5_12.q vv5 1e6
ll5_12 xc5_12.qb 0 1e6
xc5_13 bl13 blb13 0 vv5 vdd 0 bitcell
lh5_13 xc5_13.qb vv5 1e6
ll5_13 xc5_13.q 0 1e6
xc5_14 bl14 blb14 0 vv5 vdd 0 bitcell
lh5_14 xc5_14.q vv5 1e6
ll5_14 xc5_14.qb 0 1e6
xc5_15 bl15 blb15 0 vv5 vdd 0 bitcell
lh5_15 xc5_15.qb vv5 1e6
ll5_15 xc5_15.q 0 1e6
xsw6 sleep vretb vv6 vdd 0 drowsy_switch
xc6_0 bl0 blb0 0 vv6 vdd 0 bitcell
lh6_0 xc6_0.qb vv6 1e6
ll6_0 xc6_0.q 0 1e6
xc6_1 bl1 blb1 0 vv6 vdd 0 bitcell
lh6_1 xc6_1.q vv6 1e6
ll6_1 xc6_1.qb 0 1e6
xc6_2 bl2 blb2 0 vv6 vdd 0 bitcell
lh6_2 xc6_2.qb vv6 1e6
ll6_2 xc6_2.q 0 1e6
xc6_3 bl3 blb3 0 vv6 vdd 0 bitcell
lh6_3 xc6_3.q vv6 1e6
ll6_3 xc6_3.qb 0 1e6
xc6_4 bl4 blb4 0 vv6 vdd 0 bitcell
lh6_4 xc6_4.qb vv6 1e6
ll6_4 xc6_4.q 0 1e6
xc6_5 bl5 blb5 0 vv6 vdd 0 bitcell
lh6_5 xc6_5.q vv6 1e6
ll6_5 xc6_5.qb 0 1e6
xc6_6 bl6 blb6 0 vv6 vdd 0 bitcell
lh6_6 xc6_6.qb vv6 1e6
ll6_6 xc6_6.q 0 1e6
xc6_7 bl7 blb7 0 vv6 vdd 0 bitcell
lh6_7 xc6_7.q vv6 1e6
ll6_7 xc6_7.qb 0 1e6
xc6_8 bl8 blb8 0 vv6 vdd 0 bitcell
lh6_8 xc6_8.qb vv6 1e6
ll6_8 xc6_8.q 0 1e6
xc6_9 bl9 blb9 0 vv6 vdd 0 bitcell
lh6_9 xc6_9.q vv6 1e6
ll6_9 xc6_9.qb 0 1e6
xc6_10 bl10 blb10 0 vv6 vdd 0 bitcell
lh6_10 xc6_10.qb vv6 1e6
ll6_10 xc6_10.q 0 1e6
xc6_11 bl11 blb11 0 vv6 vdd 0 bitcell
lh6_11 xc6_11.q vv6 1e6
ll6_11 xc6_11.qb 0 1e6
xc6_12 bl12 blb12 0 vv6 vdd 0 bitcell
lh6_12 xc6_12.qb vv6 1e6
ll6_12 xc6_12.q 0 1e6
xc6_13 bl13 blb13 0 vv6 vdd 0 bitcell
lh6_13 xc6_13.q vv6 1e6
ll6_13 xc6_13.qb 0 1e6
xc6_14 bl14 blb14 0 vv6 vdd 0 bitcell
lh6_14 xc6_14.qb vv6 1e6
ll6_14 xc6_14.q 0 1e6
xc6_15 bl15 blb15 0 vv6 vdd 0 bitcell
lh6_15 xc6_15.q vv6 1e6
ll6_15 xc6_15.qb 0 1e6
xsw7 sleep vretb vv7 vdd 0 drowsy_switch
xc7_0 bl0 blb0 0 vv7 vdd 0 bitcell
lh7_0 xc7_0.q vv7 1e6
ll7_0 xc7_0.qb 0 1e6
xc7_1 bl1 blb1 0 vv7 vdd 0 bitcell
lh7_1 xc7_1.qb vv7 1e6
ll7_1 xc7_1.q 0 1e6
xc7_2 bl2 blb2 0 vv7 vdd 0 bitcell
lh7_2 xc7_2.q vv7 1e6
ll7_2 xc7_2.qb 0 1e6
xc7_3 bl3 blb3 0 vv7 vdd 0 bitcell
lh7_3 xc7_3.qb vv7 1e6
ll7_3 xc7_3.q 0 1e6
xc7_4 bl4 blb4 0 vv7 vdd 0 bitcell
lh7_4 xc7_4.q vv7 1e6
ll7_4 xc7_4.qb 0 1e6
xc7_5 bl5 blb5 0 vv7 vdd 0 bitcell
lh7_5 xc7_5.qb vv7 1e6
ll7_5 xc7_5.q 0 1e6
xc7_6 bl6 blb6 0 vv7 vdd 0 bitcell
lh7_6 xc7_6.q vv7 1e6
ll7_6 xc7_6.qb 0 1e6
xc7_7 bl7 blb7 0 vv7 vdd 0 bitcell
lh7_7 xc7_7.qb vv7 1e6
ll7_7 xc7_7.q 0 1e6
xc7_8 bl8 blb8 0 vv7 vdd 0 bitcell
lh7_8 xc7_8.q vv7 1e6
ll7_8 xc7_8.qb 0 1e6
xc7_9 bl9 blb9 0 vv7 vdd 0 bitcell
lh7_9 xc7_9.qb vv7 1e6
ll7_9 xc7_9.q 0 1e6
xc7_10 bl10 blb10 0 vv7 vdd 0 bitcell
lh7_10 xc7_10.q vv7 1e6
ll7_10 xc7_10.qb 0 1e6
xc7_11 bl11 blb11 0 vv7 vdd 0 bitcell
lh7_11 xc7_11.qb vv7 1e6
ll7_11 xc7_11.q 0 1e6
xc7_12 bl12 blb12 0 vv7 vdd 0 bitcell
lh7_12 xc7_12.q vv7 1e6
ll7_12 xc7_12.qb 0 1e6
xc7_13 bl13 blb13 0 vv7 vdd 0 bitcell
lh7_13 xc7_13.qb vv7 1e6
ll7_13 xc7_13.q 0 1e6
xc7_14 bl14 blb14 0 vv7 vdd 0 bitcell
lh7_14 xc7_14.q vv7 1e6
ll7_14 xc7_14.qb 0 1e6
xc7_15 bl15 blb15 0 vv7 vdd 0 bitcell
lh7_15 xc7_15.qb vv7 1e6
ll7_15 xc7_15.q 0 1e6
xsw8 sleep vretb vv8 vdd 0 drowsy_switch
xc8_0 bl0 blb0 0 vv8 vdd 0 bitcell
lh8_0 xc8_0.qb vv8 1e6
ll8_0 xc8_0.q 0 1e6
xc8_1 bl1 blb1 0 vv8 vdd 0 bitcell
lh8_1 xc8_1.q vv8 1e6
ll8_1 xc8_1.qb 0 1e6
xc8_2 bl2 blb2 0 vv8 vdd 0 bitcell
lh8_2 xc8_2.qb vv8 1e6
ll8_2 xc8_2.q 0 1e6
xc8_3 bl3 blb3 0 vv8 vdd 0 bitcell
lh8_3 xc8_3.q vv8 1e6
ll8_3 xc8_3.qb 0 1e6
xc8_4 bl4 blb4 0 vv8 vdd 0 bitcell
lh8_4 xc8_4.qb vv8 1e6
ll8_4 xc8_4.q 0 1e6
xc8_5 bl5 blb5 0 vv8 vdd 0 bitcell
lh8_5 xc8_5.q vv8 1e6
ll8_5 xc8_5.qb 0 1e6
xc8_6 bl6 blb6 0 vv8 vdd 0 bitcell
lh8_6 xc8_6.qb vv8 1e6
ll8_6 xc8_6.q 0 1e6
xc8_7 bl7 blb7 0 vv8 vdd 0 bitcell
lh8_7 xc8_7.q vv8 1e6
ll8_7 xc8_7.qb 0 1e6
xc8_8 bl8 blb8 0 vv8 vdd 0 bitcell
lh8_8 xc8_8.qb vv8 1e6
ll8_8 xc8_8.q 0 1e6
xc8_9 bl9 blb9 0 vv8 vdd 0 bitcell
lh8_9 xc8_9.q vv8 1e6
ll8_9 xc8_9.qb 0 1e6
xc8_10 bl10 blb10 0 vv8 vdd 0 bitcell
lh8_10 xc8_10.qb vv8 1e6
ll8_10 xc8_10.q 0 1e6
xc8_11 bl11 blb11 0 vv8 vdd 0 bitcell
lh8_11 xc8_11.q vv8 1e6
ll8_11 xc8_11.qb 0 1e6
xc8_12 bl12 blb12 0 vv8 vdd 0 bitcell
lh8_12 xc8_12.qb vv8 1e6
ll8_12 xc8_12.q 0 1e6
xc8_13 bl13 blb13 0 vv8 vdd 0 bitcell
lh8_13 xc8_13.q vv8 1e6
ll8_13 xc8_13.qb 0 1e6
xc8_14 bl14 blb14 0 vv8 vdd 0 bitcell
lh8_14 xc8_14.qb vv8 1e6
ll8_14 xc8_14.q 0 1e6
xc8_15 bl15 blb15 0 vv8 vdd 0 bitcell
lh8_15 xc8_15.q vv8 1e6
ll8_15 xc8_15.qb 0 1e6
xsw9 sleep vretb vv9 vdd 0 drowsy_switch
xc9_0 bl0 blb0 0 vv9 vdd 0 bitcell
lh9_0 xc9_0.q vv9 1e6
ll9_0 xc9_0.qb 0 1e6
xc9_1 bl1 blb1 0 vv9 vdd 0 bitcell
lh9_1 xc9_1.qb vv9 1e6
ll9_1 xc9_1.q 0 1e6
xc9_2 bl2 blb2 0 vv9 vdd 0 bitcell
lh9_2 xc9_2.q vv9 1e6
ll9_2 xc9_2.qb 0 1e6
xc9_3 bl3 blb3 0 vv9 vdd 0 bitcell
lh9_3 xc9_3.qb vv9 1e6
ll9_3 xc9_3.q 0 1e6
xc9_4 bl4 blb4 0 vv9 vdd 0 bitcell
lh9_4 xc9_4.q vv9 1e6
ll9_4 xc9_4.qb 0 1e6
xc9_5 bl5 blb5 0 vv9 vdd 0 bitcell
lh9_5 xc9_5.qb vv9 1e6
ll9_5 xc9_5.q 0 1e6
xc9_6 bl6 blb6 0 vv9 vdd 0 bitcell
lh9_6 xc9_6.q vv9 1e6
ll9_6 xc9_6.qb 0 1e6
xc9_7 bl7 blb7 0 vv9 vdd 0 bitcell
lh9_7 xc9_7.qb vv9 1e6
ll9_7 xc9_7.q 0 1e6
xc9_8 bl8 blb8 0 vv9 vdd 0 bitcell
lh9_8 xc9_8.q vv9 1e6
ll9_8 xc9_8.qb 0 1e6
xc9_9 bl9 blb9 0 vv9 vdd 0 bitcell
lh9_9 xc9_9.qb vv9 1e6
ll9_9 xc9_9.q 0 1e6
xc9_10 bl10 blb10 0 vv9 vdd 0 bitcell
lh9_10 xc9_10.q vv9 1e6
ll9_10 xc9_10.qb 0 1e6
xc9_11 bl11 blb11 0 vv9 vdd 0 bitcell
lh9_11 xc9_11.qb vv9 1e6
ll9_11 xc9_11.q 0 1e6
xc9_12 bl12 blb12 0 vv9 vdd 0 bitcell
lh9_12 xc9_12.q vv9 1e6
ll9_12 xc9_12.qb 0 1e6
xc9_13 bl13 blb13 0 vv9 vdd 0 bitcell
lh9_13 xc9_13.qb vv9 1e6
ll9_13 xc9_13.q 0 1e6
xc9_14 bl14 blb14 0 vv9 vdd 0 bitcell
lh9_14 xc9_14.q vv9 1e6
ll9_14 xc9_14.qb 0 1e6
xc9_15 bl15 blb15 0 vv9 vdd 0 bitcell
lh9_15 xc9_15.qb vv9 1e6
ll9_15 xc9_15.q 0 1e6
xsw10 sleep vretb vv10 vdd 0 drowsy_switch
xc10_0 bl0 blb0 0 vv10 vdd 0 bitcell
lh10_0 xc10_0.qb vv10 1e6
ll10_0 xc10_0.q 0 1e6
xc10_1 bl1 blb1 0 vv10 vdd 0 bitcell
lh10_1 xc10_1.q vv10 1e6
ll10_1 xc10_1.qb 0 1e6
xc10_2 bl2 blb2 0 vv10 vdd 0 bitcell
lh10_2 xc10_2.qb vv10 1e6
ll10_2 xc10_2.q 0 1e6
xc10_3 bl3 blb3 0 vv10 vdd 0 bitcell
lh10_3 xc10_3.q vv10 1e6
ll10_3 xc10_3.qb 0 1e6
xc10_4 bl4 blb4 0 vv10 vdd 0 bitcell
lh10_4 xc10_4.qb vv10 1e6
ll10_4 xc10_4.q 0 1e6
xc10_5 bl5 blb5 0 vv10 vdd 0 bitcell
lh10_5 xc10_5.q vv10 1e6
ll10_5 xc10_5.qb 0 1e6
xc10_6 bl6 blb6 0 vv10 vdd 0 bitcell
lh10_6 xc10_6.qb vv10 1e6
ll10_6 xc10_6.q 0 1e6
xc10_7 bl7 blb7 0 vv10 vdd 0 bitcell
lh10_7 xc10_7.q vv10 1e6
ll10_7 xc10_7.qb 0 1e6
xc10_8 bl8 blb8 0 vv10 vdd 0 bitcell
lh10_8 xc10_8.qb vv10 1e6
ll10_8 xc10_8.q 0 1e6
xc10_9 bl9 blb9 0 vv10 vdd 0 bitcell
lh10_9 xc10_9.q vv10 1e6
ll10_9 xc10_9.qb 0 1e6
xc10_10 bl10 blb10 0 vv10 vdd 0 bitcell
lh10_10 xc10_10.qb vv10 1e6
ll10_10 xc10_10.q 0 1e6
xc10_11 bl11 blb11 0 vv10 vdd 0 bitcell
lh10_11 xc10_11.q vv10 1e6
ll10_11 xc10_11.qb 0 1e6
xc10_12 bl12 blb12 0 vv10 vdd 0 bitcell
lh10_12 xc10_12.qb vv10 1e6
ll10_12 xc10_12.q 0 1e6
xc10_13 bl13 blb13 0 vv10 vdd 0 bitcell
lh10_13 xc10_13.q vv10 1e6
ll10_13 xc10_13.qb 0 1e6
xc10_14 bl14 blb14 0 vv10 vdd 0 bitcell
lh10_14 xc10_14.qb vv10 1e6
ll10_14 xc10_14.q 0 1e6
xc10_15 bl15 blb15 0 vv10 vdd 0 bitcell
lh10_15 xc10_15.q vv10 1e6
ll10_15 xc10_15.qb 0 1e6
xsw11 sleep vretb vv11 vdd 0 drowsy_switch
xc11_0 bl0 blb0 0 vv11 vdd 0 bitcell
lh11_0 xc11_0.q vv11 1e6
ll11_0 xc11_0.qb 0 1e6
xc11_1 bl1 blb1 0 vv11 vdd 0 bitcell
lh11_1 xc11_1.qb vv11 1e6
ll11_1 xc11_1.q 0 1e6
xc11_2 bl2 blb2 0 vv11 vdd 0 bitcell
lh11_2 xc11_2.q vv11 1e6
ll11_2 xc11_2.qb 0 1e6
xc11_3 bl3 blb3 0 vv11 vdd 0 bitcell
lh11_3 xc11_3.qb vv11 1e6
ll11_3 xc11_3.q 0 1e6
xc11_4 bl4 blb4 0 vv11 vdd 0 bitcell
lh11_4 xc11_4.q vv11 1e6
ll11_4 xc11_4.qb 0 1e6
xc11_5 bl5 blb5 0 vv11 vdd 0 bitcell
lh11_5 xc11_5.qb vv11 1e6
ll11_5 xc11_5.q 0 1e6
xc11_6 bl6 blb6 0 vv11 vdd 0 bitcell
lh11_6 xc11_6.q vv11 1e6
ll11_6 xc11_6.qb 0 1e6
xc11_7 bl7 blb7 0 vv11 vdd 0 bitcell
lh11_7 xc11_7.qb vv11 1e6
ll11_7 xc11_7.q 0 1e6
xc11_8 bl8 blb8 0 vv11 vdd 0 bitcell
lh11_8 xc11_8.q vv11 1e6
ll11_8 xc11_8.qb 0 1e6
xc11_9 bl9 blb9 0 vv11 vdd 0 bitcell
lh11_9 xc11_9.qb vv11 1e6
ll11_9 xc11_9.q 0 1e6
xc11_10 bl10 blb10 0 vv11 vdd 0 bitcell
lh11_10 xc11_10.q vv11 1e6
ll11_10 xc11_10.qb 0 1e6
xc11_11 bl11 blb11 0 vv11 vdd 0 bitcell
lh11_11 xc11_11.qb vv11 1e6
ll11_11 xc11_11.q 0 1e6
xc11_12 bl12 blb12 0 vv11 vdd 0 bitcell
lh11_12 xc11_12.q vv11 1e6
ll11_12 xc11_12.qb 0 1e6
xc11_13 bl13 blb13 0 vv11 vdd 0 bitcell
lh11_13 xc11_13.qb vv11 1e6
ll11_13 xc11_13.q 0 1e6
xc11_14 bl14 blb14 0 vv11 vdd 0 bitcell
lh11_14 xc11_14.q vv11 1e6
ll11_14 xc11_14.qb 0 1e6
xc11_15 bl15 blb15 0 vv11 vdd 0 bitcell
lh11_15 xc11_15.qb vv11 1e6
ll11_15 xc11_15.q 0 1e6
xsw12 sleep vretb vv12 vdd 0 drowsy_switch
xc12_0 bl0 blb0 0 vv12 vdd 0 bitcell
lh12_0 xc12_0.qb vv12 1e6
ll12_0 xc12_0.q 0 1e6
xc12_1 bl1 blb1 0 vv12 vdd 0 bitcell
lh12_1 xc12_1.q vv12 1e6
ll12_1 xc12_1.qb 0 1e6
xc12_2 bl2 blb2 0 vv12 vdd 0 bitcell
lh12_2 xc12_2.qb vv12 1e6
ll12_2 xc12_2.q 0 1e6
xc12_3 bl3 blb3 0 vv12 vdd 0 bitcell
lh12_3 xc12_3.q vv12 1e6
ll12_3 xc12_3.qb 0 1e6
xc12_4 bl4 blb4 0 vv12 vdd 0 bitcell
lh12_4 xc12_4.qb vv12 1e6
ll12_4 xc12_4.q 0 1e6
xc12_5 bl5 blb5 0 vv12 vdd 0 bitcell
lh12_5 xc12_5.q vv12 1e6
ll12_5 xc12_5.qb 0 1e6
xc12_6 bl6 blb6 0 vv12 vdd 0 bitcell
lh12_6 xc12_6.qb vv12 1e6
ll12_6 xc12_6.q 0 1e6
xc12_7 bl7 blb7 0 vv12 vdd 0 bitcell
lh12_7 xc12_7.q vv12 1e6
ll12_7 xc12_7.qb 0 1e6
xc12_8 bl8 blb8 0 vv12 vdd 0 bitcell
lh12_8 xc12_8.qb vv12 1e6
ll12_8 xc12_8.q 0 1e6
xc12_9 bl9 blb9 0 vv12 vdd 0 bitcell
lh12_9 xc12_9.q vv12 1e6
ll12_9 xc12_9.qb 0 1e6
xc12_10 bl10 blb10 0 vv12 vdd 0 bitcell
lh12_10 xc12_10.qb vv12 1e6
ll12_10 xc12_10.q 0 1e6
xc12_11 bl11 blb11 0 vv12 vdd 0 bitcell
lh12_11 xc12_11.q vv12 1e6
ll12_11 xc12_11.qb 0 1e6
xc12_12 bl12 blb12 0 vv12 vdd 0 bitcell
lh12_12 xc12_12.qb vv12 1e6
ll12_12 xc12_12.q 0 1e6
xc12_13 bl13 blb13 0 vv12 vdd 0 bitcell
lh12_13 xc12_13.q vv12 1e6
ll12_13 xc12_13.qb 0 1e6
xc12_14 bl14 blb14 0 vv12 vdd 0 bitcell
lh12_14 xc12_14.qb vv12 1e6
ll12_14 xc12_14.q 0 1e6
xc12_15 bl15 blb15 0 vv12 vdd 0 bitcell
lh12_15 xc12_15.q vv12 1e6
ll12_15 xc12_15.qb 0 1e6
xsw13 sleep vretb vv13 vdd 0 drowsy_switch
xc13_0 bl0 blb0 0 vv13 vdd 0 bitcell
lh13_0 xc13_0.q vv13 1e6
ll13_0 xc13_0.qb 0 1e6
xc13_1 bl1 blb1 0 vv13 vdd 0 bitcell
lh13_1 xc13_1.qb vv13 1e6
ll13_1 xc13_1.q 0 1e6
xc13_2 bl2 blb2 0 vv13 vdd 0 bitcell
lh13_2 xc13_2.q vv13 1e6
ll13_2 xc13_2.qb 0 1e6
xc13_3 bl3 blb3 0 vv13 vdd 0 bitcell
lh13_3 xc13_3.qb vv13 1e6
ll13_3 xc13_3.q 0 1e6
xc13_4 bl4 blb4 0 vv13 vdd 0 bitcell
lh13_4 xc13_4.q vv13 1e6
ll13_4 xc13_4.qb 0 1e6
xc13_5 bl5 blb5 0 vv13 vdd 0 bitcell
lh13_5 xc13_5.qb vv13 1e6
ll13_5 xc13_5.q 0 1e6
xc13_6 bl6 blb6 0 vv13 vdd 0 bitcell
lh13_6 xc13_6.q vv13 1e6
ll13_6 xc13_6.qb 0 1e6
xc13_7 bl7 blb7 0 vv13 vdd 0 bitcell
lh13_7 xc13_7.qb vv13 1e6
ll13_7 xc13_7.q 0 1e6
xc13_8 bl8 blb8 0 vv13 vdd 0 bitcell
lh13_8 xc13_8.q vv13 1e6
ll13_8 xc13_8.qb 0 1e6
xc13_9 bl9 blb9 0 vv13 vdd 0 bitcell
lh13_9 xc13_9.qb vv13 1e6
ll13_9 xc13_9.q 0 1e6
xc13_10 bl10 blb10 0 vv13 vdd 0 bitcell
lh13_10 xc13_10.q vv13 1e6
ll13_10 xc13_10.qb 0 1e6
xc13_11 bl11 blb11 0 vv13 vdd 0 bitcell
lh13_11 xc13_11.qb vv13 1e6
ll13_11 xc13_11.q 0 1e6
xc13_12 bl12 blb12 0 vv13 vdd 0 bitcell
lh13_12 xc13_12.q vv13 1e6
ll13_12 xc13_12.qb 0 1e6
xc13_13 bl13 blb13 0 vv13 vdd 0 bitcell
lh13_13 xc13_13.qb vv13 1e6
ll13_13 xc13_13.q 0 1e6
xc13_14 bl14 blb14 0 vv13 vdd 0 bitcell
lh13_14 xc13_14.q vv13 1e6
ll13_14 xc13_14.qb 0 1e6
xc13_15 bl15 blb15 0 vv13 vdd 0 bitcell
lh13_15 xc13_15.qb vv13 1e6
ll13_15 xc13_15.q 0 1e6
xsw14 sleep vretb vv14 vdd 0 drowsy_switch
xc14_0 bl0 blb0 0 vv14 vdd 0 bitcell
lh14_0 xc14_0.qb vv14 1e6
ll14_0 xc14_0.q 0 1e6
xc14_1 bl1 blb1 0 vv14 vdd 0 bitcell
lh14_1 xc14_1.q vv14 1e6
ll14_1 xc14_1.qb 0 1e6
xc14_2 bl2 blb2 0 vv14 vdd 0 bitcell
lh14_2 xc14_2.qb vv14 1e6
ll14_2 xc14_2.q 0 1e6
xc14_3 bl3 blb3 0 vv14 vdd 0 bitcell
lh14_3 xc14_3.q vv14 1e6
ll14_3 xc14_3.qb 0 1e6
xc14_4 bl4 blb4 0 vv14 vdd 0 bitcell
lh14_4 xc14_4.qb vv14 1e6
ll14_4 xc14_4.q 0 1e6
xc14_5 bl5 blb5 0 vv14 vdd 0 bitcell
lh14_5 xc14_5.q vv14 1e6
ll14_5 xc14_5.qb 0 1e6
xc14_6 bl6 blb6 0 vv14 vdd 0 bitcell
lh14_6 xc14_6.qb vv14 1e6
ll14_6 xc14_6.q 0 1e6
xc14_7 bl7 blb7 0 vv14 vdd 0 bitcell
lh14_7 xc14_7.q vv14 1e6
ll14_7 xc14_7.qb 0 1e6
xc14_8 bl8 blb8 0 vv14 vdd 0 bitcell
lh14_8 xc14_8.qb vv14 1e6
ll14_8 xc14_8.q 0 1e6
xc14_9 bl9 blb9 0 vv14 vdd 0 bitcell
lh14_9 xc14_9.q vv14 1e6
ll14_9 xc14_9.qb 0 1e6
xc14_10 bl10 blb10 0 vv14 vdd 0 bitcell
lh14_10 xc14_10.qb vv14 1e6
ll14_10 xc14_10.q 0 1e6
xc14_11 bl11 blb11 0 vv14 vdd 0 bitcell
lh14_11 xc14_11.q vv14 1e6
ll14_11 xc14_11.qb 0 1e6
xc14_12 bl12 blb12 0 vv14 vdd 0 bitcell
lh14_12 xc14_12.qb vv14 1e6
ll14_12 xc14_12.q 0 1e6
xc14_13 bl13 blb13 0 vv14 vdd 0 bitcell
lh14_13 xc14_13.q vv14 1e6
ll14_13 xc14_13.qb 0 1e6
xc14_14 bl14 blb14 0 vv14 vdd 0 bitcell
lh14_14 xc14_14.qb vv14 1e6
ll14_14 xc14_14.q 0 1e6
xc14_15 bl15 blb15 0 vv14 vdd 0 bitcell
lh14_15 xc14_15.q vv14 1e6
ll14_15 xc14_15.qb 0 1e6
xsw15 sleep vretb vv15 vdd 0 drowsy_switch
xc15_0 bl0 blb0 0 vv15 vdd 0 bitcell
lh15_0 xc15_0.q vv15 1e6
ll15_0 xc15_0.qb 0 1e6
xc15_1 bl1 blb1 0 vv15 vdd 0 bitcell
lh15_1 xc15_1.qb vv15 1e6
ll15_1 xc15_1.q 0 1e6
xc15_2 bl2 blb2 0 vv15 vdd 0 bitcell
lh15_2 xc15_2.q vv15 1e6
ll15_2 xc15_2.qb 0 1e6
xc15_3 bl3 blb3 0 vv15 vdd 0 bitcell
lh15_3 xc15_3.qb vv15 1e6
ll15_3 xc15_3.q 0 1e6
xc15_4 bl4 blb4 0 vv15 vdd 0 bitcell
lh15_4 xc15_4.q vv15 1e6
ll15_4 xc15_4.qb 0 1e6
xc15_5 bl5 blb5 0 vv15 vdd 0 bitcell
lh15_5 xc15_5.qb vv15 1e6
ll15_5 xc15_5.q 0 1e6
xc15_6 bl6 blb6 0 vv15 vdd 0 bitcell
lh15_6 xc15_6.q vv15 1e6
ll15_6 xc15_6.qb 0 1e6
xc15_7 bl7 blb7 0 vv15 vdd 0 bitcell
lh15_7 xc15_7.qb vv15 1e6
ll15_7 xc15_7.q 0 1e6
xc15_8 bl8 blb8 0 vv15 vdd 0 bitcell
lh15_8 xc15_8.q vv15 1e6
ll15_8 xc15_8.qb 0 1e6
xc15_9 bl9 blb9 0 vv15 vdd 0 bitcell
lh15_9 xc15_9.qb vv15 1e6
ll15_9 xc15_9.q 0 1e6
xc15_10 bl10 blb10 0 vv15 vdd 0 bitcell
lh15_10 xc15_10.q vv15 1e6
ll15_10 xc15_10.qb 0 1e6
xc15_11 bl11 blb11 0 vv15 vdd 0 bitcell
lh15_11 xc15_11.qb vv15 1e6
ll15_11 xc15_11.q 0 1e6
xc15_12 bl12 blb12 0 vv15 vdd 0 bitcell
lh15_12 xc15_12.q vv15 1e6
ll15_12 xc15_12.qb 0 1e6
xc15_13 bl13 blb13 0 vv15 vdd 0 bitcell
lh15_13 xc15_13.qb vv15 1e6
ll15_13 xc15_13.q 0 1e6
xc15_14 bl14 blb14 0 vv15 vdd 0 bitcell
lh15_14 xc15_14.q vv15 1e6
ll15_14 xc15_14.qb 0 1e6
xc15_15 bl15 blb15 0 vv15 vdd 0 bitcell
lh15_15 xc15_15.qb vv15 1e6
ll15_15 xc15_15.q 0 1e6
cbl0 bl0 0 30f
cblb0 blb0 0 30f
cbl1 bl1 0 30f
cblb1 blb1 0 30f
cbl2 bl2 0 30f
cblb2 blb2 0 30f
cbl3 bl3 0 30f
cblb3 blb3 0 30f
cbl4 bl4 0 30f
cblb4 blb4 0 30f
cbl5 bl5 0 30f
cblb5 blb5 0 30f
cbl6 bl6 0 30f
cblb6 blb6 0 30f
cbl7 bl7 0 30f
cblb7 blb7 0 30f
cbl8 bl8 0 30f
cblb8 blb8 0 30f
cbl9 bl9 0 30f
cblb9 blb9 0 30f
cbl10 bl10 0 30f
cblb10 blb10 0 30f
cbl11 bl11 0 30f
cblb11 blb11 0 30f
cbl12 bl12 0 30f
cblb12 blb12 0 30f
cbl13 bl13 0 30f
cblb13 blb13 0 30f
cbl14 bl14 0 30f
cblb14 blb14 0 30f
cbl15 bl15 0 30f
cblb15 blb15 0 30f

.control
set num_threads=1
set failed = 0
foreach cd 0 15
  alterparam code=$cd
  reset
  op
  let split = abs(v(xc0_1.q)-v(xc0_1.qb))
  set split_{$cd} = "$&split"
  if split < 0.125 + 0.0125*$cd
    set failed = 1
  end
  let hold = (abs(i(lh0_1)) + abs(i(ll0_1)))*1e12
  set hold_{$cd} = "$&hold"
  let rail = -i(vdda)*1e6
  set rail_{$cd} = "$&rail"
  let array = (i(vdda)-i(vddb))*1e6
  set array_{$cd} = "$&array"
  let level = (v(vreta)-0.25-0.025*$cd)*1000
  set level_{$cd} = "$&level"
  ac dec 40 10 1e9
  foreach side a b
    let loop = -v(tap$side)/v(inj$side)
    let gain = db(loop)
    let phase = cph(loop)*180/pi
    let ugf = 0
    let phugf = 0
    let dcgain = 0
    let pole = 0
    meas ac ugf when gain=0
    meas ac phugf find phase at=ugf
    meas ac dcgain find gain at=10
    meas ac pole when gain='dcgain-3'
    let pm = 180 + phugf
    if ugf <= 0
      set failed = 1
    end
    if pole <= 0
      set failed = 1
    end
    if phugf >= 0
      set failed = 1
    end
    set pm_{$side}{$cd} = "$&pm"
    set ugf_{$side}{$cd} = "$&ugf"
    set pole_{$side}{$cd} = "$&pole"
    set dc_{$side}{$cd} = "$&dcgain"
  end
end

* a measure that failed leaves zero or its old value, and a cell split under half of the level means
* the array sat at its metastable point, so either stops the run instead of printing figures
if $failed > 0
  echo "ERROR: a loop-gain measure failed or the array was not held"
  quit 1
end

* side a carries no load and side b the full array, the suffix is the code
echo "pm_noload_c0 = $pm_a0"
echo "pm_noload_c15 = $pm_a15"
echo "pm_array_c0 = $pm_b0"
echo "pm_array_c15 = $pm_b15"
echo "ugf_noload_c0_hz = $ugf_a0"
echo "ugf_noload_c15_hz = $ugf_a15"
echo "ugf_array_c0_hz = $ugf_b0"
echo "ugf_array_c15_hz = $ugf_b15"
echo "dominant_pole_noload_c0_hz = $pole_a0"
echo "dominant_pole_noload_c15_hz = $pole_a15"
echo "dominant_pole_array_c0_hz = $pole_b0"
echo "dominant_pole_array_c15_hz = $pole_b15"
echo "dc_gain_noload_c0_db = $dc_a0"
echo "dc_gain_noload_c15_db = $dc_a15"
echo "dc_gain_array_c0_db = $dc_b0"
echo "dc_gain_array_c15_db = $dc_b15"
echo "rail_supply_c0_ua = $rail_0"
echo "rail_supply_c15_ua = $rail_15"
echo "array_current_c0_ua = $array_0"
echo "array_current_c15_ua = $array_15"
echo "level_error_c0_mv = $level_0"
echo "level_error_c15_mv = $level_15"
echo "cell_split_c0_v = $split_0"
echo "cell_split_c15_v = $split_15"
echo "hold_current_c0_pa = $hold_0"
echo "hold_current_c15_pa = $hold_15"
compose margins values $pm_a0 $pm_a15 $pm_b0 $pm_b15
let pm_deg = vecmin(margins)
print pm_deg
.endc
.end
