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

vsleep sleep_source 0 pwl(0 0 50n 0 50.1n {vdd})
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

.tran 1n 2u 0 5n
.meas tran vret_mv avg par('1000*v(vret)') from=1.9u to=2u
.meas tran vvdd_mv avg par('1000*v(vv)') from=1.9u to=2u
.meas tran drop_signed_mv avg par('1000*(v(vret)-v(vv))') from=1.9u to=2u
* vvdd above vret is no better than below it
.meas tran drop_mv param='abs(drop_signed_mv)'
.end
