rail_generator start-up from a supply ramp, codes 0 and 15, full drowsy array

.param code=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

* supply ramp
vdd vdd 0 pwl(0 0 10u {vdd})
vdda vdda 0 pwl(0 0 10u {vdd})
vr vrefs 0 {vref}
rr vrefs vref 10k
cr vref 0 1p

* code pins follow the supply through 1k
rc0 c0 c0s 1k
rc1 c1 c1s 1k
rc2 c2 c2s 1k
rc3 c3 c3s 1k
ec0 c0s 0 vdd 0 {b0}
ec1 c1s 0 vdd 0 {b1}
ec2 c2s 0 vdd 0 {b2}
ec3 c3s 0 vdd 0 {b3}
rsl sleep vdd 1k

xdut vref c0 c1 c2 c3 vret vdd 0 rail_generator

* full drowsy array
* every row sleeps with its word line low and its n-well at vdd. The bit lines
* float in full drowsy, so each column's 16 cells share one bit-line pair with
* 30 fF of wire and nothing else.
.subckt row_even vret sleep vdda vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
xsw sleep vret vvdd vdda vss drowsy_switch
xb0 bl0 blb0 vss vvdd vdda vss bitcell
xb1 bl1 blb1 vss vvdd vdda vss bitcell
xb2 bl2 blb2 vss vvdd vdda vss bitcell
xb3 bl3 blb3 vss vvdd vdda vss bitcell
xb4 bl4 blb4 vss vvdd vdda vss bitcell
xb5 bl5 blb5 vss vvdd vdda vss bitcell
xb6 bl6 blb6 vss vvdd vdda vss bitcell
xb7 bl7 blb7 vss vvdd vdda vss bitcell
xb8 bl8 blb8 vss vvdd vdda vss bitcell
xb9 bl9 blb9 vss vvdd vdda vss bitcell
xb10 bl10 blb10 vss vvdd vdda vss bitcell
xb11 bl11 blb11 vss vvdd vdda vss bitcell
xb12 bl12 blb12 vss vvdd vdda vss bitcell
xb13 bl13 blb13 vss vvdd vdda vss bitcell
xb14 bl14 blb14 vss vvdd vdda vss bitcell
xb15 bl15 blb15 vss vvdd vdda vss bitcell
.ends
.subckt row_odd vret sleep vdda vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
xsw sleep vret vvdd vdda vss drowsy_switch
xb0 bl0 blb0 vss vvdd vdda vss bitcell
xb1 bl1 blb1 vss vvdd vdda vss bitcell
xb2 bl2 blb2 vss vvdd vdda vss bitcell
xb3 bl3 blb3 vss vvdd vdda vss bitcell
xb4 bl4 blb4 vss vvdd vdda vss bitcell
xb5 bl5 blb5 vss vvdd vdda vss bitcell
xb6 bl6 blb6 vss vvdd vdda vss bitcell
xb7 bl7 blb7 vss vvdd vdda vss bitcell
xb8 bl8 blb8 vss vvdd vdda vss bitcell
xb9 bl9 blb9 vss vvdd vdda vss bitcell
xb10 bl10 blb10 vss vvdd vdda vss bitcell
xb11 bl11 blb11 vss vvdd vdda vss bitcell
xb12 bl12 blb12 vss vvdd vdda vss bitcell
xb13 bl13 blb13 vss vvdd vdda vss bitcell
xb14 bl14 blb14 vss vvdd vdda vss bitcell
xb15 bl15 blb15 vss vvdd vdda vss bitcell
.ends

xrow0 vret sleep vdda 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 row_even
xrow1 vret sleep vdda 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 row_odd
xrow2 vret sleep vdda 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 row_even
xrow3 vret sleep vdda 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 row_odd
xrow4 vret sleep vdda 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 row_even
xrow5 vret sleep vdda 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 row_odd
xrow6 vret sleep vdda 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 row_even
xrow7 vret sleep vdda 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 row_odd
xrow8 vret sleep vdda 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 row_even
xrow9 vret sleep vdda 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 row_odd
xrow10 vret sleep vdda 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 row_even
xrow11 vret sleep vdda 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 row_odd
xrow12 vret sleep vdda 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 row_even
xrow13 vret sleep vdda 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 row_odd
xrow14 vret sleep vdda 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 row_even
xrow15 vret sleep vdda 0 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 row_odd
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

* power-up state
* the run starts from 0 V everywhere, and each cell's high side gets 50 mV so that
* the array powers up in a checkerboard rather than at its metastable point
.ic v(xrow0.xb0.qb)=0.05 v(xrow0.xb1.q)=0.05 v(xrow0.xb2.qb)=0.05 v(xrow0.xb3.q)=0.05 v(xrow0.xb4.qb)=0.05 v(xrow0.xb5.q)=0.05 v(xrow0.xb6.qb)=0.05 v(xrow0.xb7.q)=0.05
.ic v(xrow0.xb8.qb)=0.05 v(xrow0.xb9.q)=0.05 v(xrow0.xb10.qb)=0.05 v(xrow0.xb11.q)=0.05 v(xrow0.xb12.qb)=0.05 v(xrow0.xb13.q)=0.05 v(xrow0.xb14.qb)=0.05 v(xrow0.xb15.q)=0.05
.ic v(xrow1.xb0.q)=0.05 v(xrow1.xb1.qb)=0.05 v(xrow1.xb2.q)=0.05 v(xrow1.xb3.qb)=0.05 v(xrow1.xb4.q)=0.05 v(xrow1.xb5.qb)=0.05 v(xrow1.xb6.q)=0.05 v(xrow1.xb7.qb)=0.05
.ic v(xrow1.xb8.q)=0.05 v(xrow1.xb9.qb)=0.05 v(xrow1.xb10.q)=0.05 v(xrow1.xb11.qb)=0.05 v(xrow1.xb12.q)=0.05 v(xrow1.xb13.qb)=0.05 v(xrow1.xb14.q)=0.05 v(xrow1.xb15.qb)=0.05
.ic v(xrow2.xb0.qb)=0.05 v(xrow2.xb1.q)=0.05 v(xrow2.xb2.qb)=0.05 v(xrow2.xb3.q)=0.05 v(xrow2.xb4.qb)=0.05 v(xrow2.xb5.q)=0.05 v(xrow2.xb6.qb)=0.05 v(xrow2.xb7.q)=0.05
.ic v(xrow2.xb8.qb)=0.05 v(xrow2.xb9.q)=0.05 v(xrow2.xb10.qb)=0.05 v(xrow2.xb11.q)=0.05 v(xrow2.xb12.qb)=0.05 v(xrow2.xb13.q)=0.05 v(xrow2.xb14.qb)=0.05 v(xrow2.xb15.q)=0.05
.ic v(xrow3.xb0.q)=0.05 v(xrow3.xb1.qb)=0.05 v(xrow3.xb2.q)=0.05 v(xrow3.xb3.qb)=0.05 v(xrow3.xb4.q)=0.05 v(xrow3.xb5.qb)=0.05 v(xrow3.xb6.q)=0.05 v(xrow3.xb7.qb)=0.05
.ic v(xrow3.xb8.q)=0.05 v(xrow3.xb9.qb)=0.05 v(xrow3.xb10.q)=0.05 v(xrow3.xb11.qb)=0.05 v(xrow3.xb12.q)=0.05 v(xrow3.xb13.qb)=0.05 v(xrow3.xb14.q)=0.05 v(xrow3.xb15.qb)=0.05
.ic v(xrow4.xb0.qb)=0.05 v(xrow4.xb1.q)=0.05 v(xrow4.xb2.qb)=0.05 v(xrow4.xb3.q)=0.05 v(xrow4.xb4.qb)=0.05 v(xrow4.xb5.q)=0.05 v(xrow4.xb6.qb)=0.05 v(xrow4.xb7.q)=0.05
.ic v(xrow4.xb8.qb)=0.05 v(xrow4.xb9.q)=0.05 v(xrow4.xb10.qb)=0.05 v(xrow4.xb11.q)=0.05 v(xrow4.xb12.qb)=0.05 v(xrow4.xb13.q)=0.05 v(xrow4.xb14.qb)=0.05 v(xrow4.xb15.q)=0.05
.ic v(xrow5.xb0.q)=0.05 v(xrow5.xb1.qb)=0.05 v(xrow5.xb2.q)=0.05 v(xrow5.xb3.qb)=0.05 v(xrow5.xb4.q)=0.05 v(xrow5.xb5.qb)=0.05 v(xrow5.xb6.q)=0.05 v(xrow5.xb7.qb)=0.05
.ic v(xrow5.xb8.q)=0.05 v(xrow5.xb9.qb)=0.05 v(xrow5.xb10.q)=0.05 v(xrow5.xb11.qb)=0.05 v(xrow5.xb12.q)=0.05 v(xrow5.xb13.qb)=0.05 v(xrow5.xb14.q)=0.05 v(xrow5.xb15.qb)=0.05
.ic v(xrow6.xb0.qb)=0.05 v(xrow6.xb1.q)=0.05 v(xrow6.xb2.qb)=0.05 v(xrow6.xb3.q)=0.05 v(xrow6.xb4.qb)=0.05 v(xrow6.xb5.q)=0.05 v(xrow6.xb6.qb)=0.05 v(xrow6.xb7.q)=0.05
.ic v(xrow6.xb8.qb)=0.05 v(xrow6.xb9.q)=0.05 v(xrow6.xb10.qb)=0.05 v(xrow6.xb11.q)=0.05 v(xrow6.xb12.qb)=0.05 v(xrow6.xb13.q)=0.05 v(xrow6.xb14.qb)=0.05 v(xrow6.xb15.q)=0.05
.ic v(xrow7.xb0.q)=0.05 v(xrow7.xb1.qb)=0.05 v(xrow7.xb2.q)=0.05 v(xrow7.xb3.qb)=0.05 v(xrow7.xb4.q)=0.05 v(xrow7.xb5.qb)=0.05 v(xrow7.xb6.q)=0.05 v(xrow7.xb7.qb)=0.05
.ic v(xrow7.xb8.q)=0.05 v(xrow7.xb9.qb)=0.05 v(xrow7.xb10.q)=0.05 v(xrow7.xb11.qb)=0.05 v(xrow7.xb12.q)=0.05 v(xrow7.xb13.qb)=0.05 v(xrow7.xb14.q)=0.05 v(xrow7.xb15.qb)=0.05
.ic v(xrow8.xb0.qb)=0.05 v(xrow8.xb1.q)=0.05 v(xrow8.xb2.qb)=0.05 v(xrow8.xb3.q)=0.05 v(xrow8.xb4.qb)=0.05 v(xrow8.xb5.q)=0.05 v(xrow8.xb6.qb)=0.05 v(xrow8.xb7.q)=0.05
.ic v(xrow8.xb8.qb)=0.05 v(xrow8.xb9.q)=0.05 v(xrow8.xb10.qb)=0.05 v(xrow8.xb11.q)=0.05 v(xrow8.xb12.qb)=0.05 v(xrow8.xb13.q)=0.05 v(xrow8.xb14.qb)=0.05 v(xrow8.xb15.q)=0.05
.ic v(xrow9.xb0.q)=0.05 v(xrow9.xb1.qb)=0.05 v(xrow9.xb2.q)=0.05 v(xrow9.xb3.qb)=0.05 v(xrow9.xb4.q)=0.05 v(xrow9.xb5.qb)=0.05 v(xrow9.xb6.q)=0.05 v(xrow9.xb7.qb)=0.05
.ic v(xrow9.xb8.q)=0.05 v(xrow9.xb9.qb)=0.05 v(xrow9.xb10.q)=0.05 v(xrow9.xb11.qb)=0.05 v(xrow9.xb12.q)=0.05 v(xrow9.xb13.qb)=0.05 v(xrow9.xb14.q)=0.05 v(xrow9.xb15.qb)=0.05
.ic v(xrow10.xb0.qb)=0.05 v(xrow10.xb1.q)=0.05 v(xrow10.xb2.qb)=0.05 v(xrow10.xb3.q)=0.05 v(xrow10.xb4.qb)=0.05 v(xrow10.xb5.q)=0.05 v(xrow10.xb6.qb)=0.05 v(xrow10.xb7.q)=0.05
.ic v(xrow10.xb8.qb)=0.05 v(xrow10.xb9.q)=0.05 v(xrow10.xb10.qb)=0.05 v(xrow10.xb11.q)=0.05 v(xrow10.xb12.qb)=0.05 v(xrow10.xb13.q)=0.05 v(xrow10.xb14.qb)=0.05 v(xrow10.xb15.q)=0.05
.ic v(xrow11.xb0.q)=0.05 v(xrow11.xb1.qb)=0.05 v(xrow11.xb2.q)=0.05 v(xrow11.xb3.qb)=0.05 v(xrow11.xb4.q)=0.05 v(xrow11.xb5.qb)=0.05 v(xrow11.xb6.q)=0.05 v(xrow11.xb7.qb)=0.05
.ic v(xrow11.xb8.q)=0.05 v(xrow11.xb9.qb)=0.05 v(xrow11.xb10.q)=0.05 v(xrow11.xb11.qb)=0.05 v(xrow11.xb12.q)=0.05 v(xrow11.xb13.qb)=0.05 v(xrow11.xb14.q)=0.05 v(xrow11.xb15.qb)=0.05
.ic v(xrow12.xb0.qb)=0.05 v(xrow12.xb1.q)=0.05 v(xrow12.xb2.qb)=0.05 v(xrow12.xb3.q)=0.05 v(xrow12.xb4.qb)=0.05 v(xrow12.xb5.q)=0.05 v(xrow12.xb6.qb)=0.05 v(xrow12.xb7.q)=0.05
.ic v(xrow12.xb8.qb)=0.05 v(xrow12.xb9.q)=0.05 v(xrow12.xb10.qb)=0.05 v(xrow12.xb11.q)=0.05 v(xrow12.xb12.qb)=0.05 v(xrow12.xb13.q)=0.05 v(xrow12.xb14.qb)=0.05 v(xrow12.xb15.q)=0.05
.ic v(xrow13.xb0.q)=0.05 v(xrow13.xb1.qb)=0.05 v(xrow13.xb2.q)=0.05 v(xrow13.xb3.qb)=0.05 v(xrow13.xb4.q)=0.05 v(xrow13.xb5.qb)=0.05 v(xrow13.xb6.q)=0.05 v(xrow13.xb7.qb)=0.05
.ic v(xrow13.xb8.q)=0.05 v(xrow13.xb9.qb)=0.05 v(xrow13.xb10.q)=0.05 v(xrow13.xb11.qb)=0.05 v(xrow13.xb12.q)=0.05 v(xrow13.xb13.qb)=0.05 v(xrow13.xb14.q)=0.05 v(xrow13.xb15.qb)=0.05
.ic v(xrow14.xb0.qb)=0.05 v(xrow14.xb1.q)=0.05 v(xrow14.xb2.qb)=0.05 v(xrow14.xb3.q)=0.05 v(xrow14.xb4.qb)=0.05 v(xrow14.xb5.q)=0.05 v(xrow14.xb6.qb)=0.05 v(xrow14.xb7.q)=0.05
.ic v(xrow14.xb8.qb)=0.05 v(xrow14.xb9.q)=0.05 v(xrow14.xb10.qb)=0.05 v(xrow14.xb11.q)=0.05 v(xrow14.xb12.qb)=0.05 v(xrow14.xb13.q)=0.05 v(xrow14.xb14.qb)=0.05 v(xrow14.xb15.q)=0.05
.ic v(xrow15.xb0.q)=0.05 v(xrow15.xb1.qb)=0.05 v(xrow15.xb2.q)=0.05 v(xrow15.xb3.qb)=0.05 v(xrow15.xb4.q)=0.05 v(xrow15.xb5.qb)=0.05 v(xrow15.xb6.q)=0.05 v(xrow15.xb7.qb)=0.05
.ic v(xrow15.xb8.q)=0.05 v(xrow15.xb9.qb)=0.05 v(xrow15.xb10.q)=0.05 v(xrow15.xb11.qb)=0.05 v(xrow15.xb12.q)=0.05 v(xrow15.xb13.qb)=0.05 v(xrow15.xb14.q)=0.05 v(xrow15.xb15.qb)=0.05

* the default reltol stops the code 15 ramp at ss with 'timestep too small' at vref
.option reltol=1e-4

.control
set num_threads=1
foreach cd 0 15
  alterparam code=$cd
  reset
  tran 10n 30u 0 20n uic
  let level = 0.25 + 0.025*$cd
  let outside = abs(v(vret) - level) gt 0.005
  let tlast = vecmax(time*outside)
  let settle = tlast*1e6
  let err = (v(vret)[length(time)-1] - level)*1000
  let supply = -i(vdd)[length(time)-1]*1e6
  set settle_{$cd} = "$&settle"
  set err_{$cd} = "$&err"
  set supply_{$cd} = "$&supply"
end
echo "settle_c0_us = $settle_0"
echo "settle_c15_us = $settle_15"
echo "final_error_c0_mv = $err_0"
echo "final_error_c15_mv = $err_15"
echo "rail_supply_c0_ua = $supply_0"
echo "rail_supply_c15_ua = $supply_15"
compose settles values $settle_0 $settle_15
let settle_us = vecmax(settles)
print settle_us
.endc
.end
