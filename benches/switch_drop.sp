switch drop testbench
* one drowsy row held from the rail at code 0; its bit lines float on their wire
vvdd vdd 0 {vdd}
vvref vref_source 0 {vref}
rref vref_source vref 10k
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
xrail vref c0 c1 c2 c3 vret vdd 0 rail_generator

vsleep sleep_source 0 {vdd}
rsleep sleep_source sleep 1k
xswitch sleep vret vv vdd 0 drowsy_switch
xcell0 bl0 blb0 0 vv vdd 0 bitcell
xcell1 bl1 blb1 0 vv vdd 0 bitcell
xcell2 bl2 blb2 0 vv vdd 0 bitcell
xcell3 bl3 blb3 0 vv vdd 0 bitcell
xcell4 bl4 blb4 0 vv vdd 0 bitcell
xcell5 bl5 blb5 0 vv vdd 0 bitcell
xcell6 bl6 blb6 0 vv vdd 0 bitcell
xcell7 bl7 blb7 0 vv vdd 0 bitcell
xcell8 bl8 blb8 0 vv vdd 0 bitcell
xcell9 bl9 blb9 0 vv vdd 0 bitcell
xcell10 bl10 blb10 0 vv vdd 0 bitcell
xcell11 bl11 blb11 0 vv vdd 0 bitcell
xcell12 bl12 blb12 0 vv vdd 0 bitcell
xcell13 bl13 blb13 0 vv vdd 0 bitcell
xcell14 bl14 blb14 0 vv vdd 0 bitcell
xcell15 bl15 blb15 0 vv vdd 0 bitcell
cbl0 bl0 0 30f
cbl1 bl1 0 30f
cbl2 bl2 0 30f
cbl3 bl3 0 30f
cbl4 bl4 0 30f
cbl5 bl5 0 30f
cbl6 bl6 0 30f
cbl7 bl7 0 30f
cbl8 bl8 0 30f
cbl9 bl9 0 30f
cbl10 bl10 0 30f
cbl11 bl11 0 30f
cbl12 bl12 0 30f
cbl13 bl13 0 30f
cbl14 bl14 0 30f
cbl15 bl15 0 30f
cblb0 blb0 0 30f
cblb1 blb1 0 30f
cblb2 blb2 0 30f
cblb3 blb3 0 30f
cblb4 blb4 0 30f
cblb5 blb5 0 30f
cblb6 blb6 0 30f
cblb7 blb7 0 30f
cblb8 blb8 0 30f
cblb9 blb9 0 30f
cblb10 blb10 0 30f
cblb11 blb11 0 30f
cblb12 blb12 0 30f
cblb13 blb13 0 30f
cblb14 blb14 0 30f
cblb15 blb15 0 30f

* checkerboard held through the operating point, each high node at the rail's level
* a row entering from vdd leaves its high nodes above vvdd for microseconds at ss
.ic v(xcell0.q)=0 v(xcell0.qb)=0.25
.ic v(xcell1.q)=0.25 v(xcell1.qb)=0
.ic v(xcell2.q)=0 v(xcell2.qb)=0.25
.ic v(xcell3.q)=0.25 v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)=0.25
.ic v(xcell5.q)=0.25 v(xcell5.qb)=0
.ic v(xcell6.q)=0 v(xcell6.qb)=0.25
.ic v(xcell7.q)=0.25 v(xcell7.qb)=0
.ic v(xcell8.q)=0 v(xcell8.qb)=0.25
.ic v(xcell9.q)=0.25 v(xcell9.qb)=0
.ic v(xcell10.q)=0 v(xcell10.qb)=0.25
.ic v(xcell11.q)=0.25 v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)=0.25
.ic v(xcell13.q)=0.25 v(xcell13.qb)=0
.ic v(xcell14.q)=0 v(xcell14.qb)=0.25
.ic v(xcell15.q)=0.25 v(xcell15.qb)=0

.tran 1n 2u 0 5n
.meas tran vret_mv avg par('1000*v(vret)') from=1.9u to=2u
.meas tran vvdd_mv avg par('1000*v(vv)') from=1.9u to=2u
.meas tran drop_signed_mv avg par('1000*(v(vret)-v(vv))') from=1.9u to=2u
* vvdd above vret is no better than below it
.meas tran drop_mv param='abs(drop_signed_mv)'

* each cell's split at the end, positive while it holds its state
* a cell under half of vvdd counts as lost
.meas tran held0_mv find par('1000*(v(xcell0.qb)-v(xcell0.q))') at=2u
.meas tran held1_mv find par('1000*(v(xcell1.q)-v(xcell1.qb))') at=2u
.meas tran held2_mv find par('1000*(v(xcell2.qb)-v(xcell2.q))') at=2u
.meas tran held3_mv find par('1000*(v(xcell3.q)-v(xcell3.qb))') at=2u
.meas tran held4_mv find par('1000*(v(xcell4.qb)-v(xcell4.q))') at=2u
.meas tran held5_mv find par('1000*(v(xcell5.q)-v(xcell5.qb))') at=2u
.meas tran held6_mv find par('1000*(v(xcell6.qb)-v(xcell6.q))') at=2u
.meas tran held7_mv find par('1000*(v(xcell7.q)-v(xcell7.qb))') at=2u
.meas tran held8_mv find par('1000*(v(xcell8.qb)-v(xcell8.q))') at=2u
.meas tran held9_mv find par('1000*(v(xcell9.q)-v(xcell9.qb))') at=2u
.meas tran held10_mv find par('1000*(v(xcell10.qb)-v(xcell10.q))') at=2u
.meas tran held11_mv find par('1000*(v(xcell11.q)-v(xcell11.qb))') at=2u
.meas tran held12_mv find par('1000*(v(xcell12.qb)-v(xcell12.q))') at=2u
.meas tran held13_mv find par('1000*(v(xcell13.q)-v(xcell13.qb))') at=2u
.meas tran held14_mv find par('1000*(v(xcell14.qb)-v(xcell14.q))') at=2u
.meas tran held15_mv find par('1000*(v(xcell15.q)-v(xcell15.qb))') at=2u
.meas tran cells_lost param='(held0_mv < 0.5*vvdd_mv) + (held1_mv < 0.5*vvdd_mv) + (held2_mv < 0.5*vvdd_mv)
+ + (held3_mv < 0.5*vvdd_mv) + (held4_mv < 0.5*vvdd_mv) + (held5_mv < 0.5*vvdd_mv)
+ + (held6_mv < 0.5*vvdd_mv) + (held7_mv < 0.5*vvdd_mv) + (held8_mv < 0.5*vvdd_mv)
+ + (held9_mv < 0.5*vvdd_mv) + (held10_mv < 0.5*vvdd_mv) + (held11_mv < 0.5*vvdd_mv)
+ + (held12_mv < 0.5*vvdd_mv) + (held13_mv < 0.5*vvdd_mv) + (held14_mv < 0.5*vvdd_mv)
+ + (held15_mv < 0.5*vvdd_mv)'
.end
