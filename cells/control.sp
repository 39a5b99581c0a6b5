.subckt control clk a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 we dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15 rdy0 rdy1 rdy2 rdy3 rdy4 rdy5 rdy6 rdy7 rdy8 rdy9 rdy10 rdy11 rdy12 rdy13 rdy14 rdy15 wlen saet ck ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 wen sae preb en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 sleep0 sleep1 sleep2 sleep3 sleep4 sleep5 sleep6 sleep7 sleep8 sleep9 sleep10 sleep11 sleep12 sleep13 sleep14 sleep15 wake_ready vdd vss
* clock to the registers and row latches
xpc1 clkn clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ fans out to the bus driver
xnc1 clkn clk vss vss sg13_lv_nmos w=0.75u l=0.13u  $ as above
xpc2 clki clkn vdd vdd sg13_lv_pmos w=4u l=0.13u  $ 53 register and latch clock inputs, about 80f
xnc2 clki clkn vss vss sg13_lv_nmos w=2u l=0.13u  $ as above

* clock to the timer
xpk1 ckn clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ own branch keeps the timer edge clean
xnk1 ckn clk vss vss sg13_lv_nmos w=0.6u l=0.13u  $ as above
xpk2 ck ckn vdd vdd sg13_lv_pmos w=2.4u l=0.13u  $ timer input and wire, about 10f
xnk2 ck ckn vss vss sg13_lv_nmos w=1.2u l=0.13u  $ as above

* input registers
xra0 a0 clki ra0 vdd vss lg_dff
xra1 a1 clki ra1 vdd vss lg_dff
xra2 a2 clki ra2 vdd vss lg_dff
xra3 a3 clki ra3 vdd vss lg_dff
xrd0 d0 clki wd0 vdd vss lg_dff
xrd1 d1 clki wd1 vdd vss lg_dff
xrd2 d2 clki wd2 vdd vss lg_dff
xrd3 d3 clki wd3 vdd vss lg_dff
xrd4 d4 clki wd4 vdd vss lg_dff
xrd5 d5 clki wd5 vdd vss lg_dff
xrd6 d6 clki wd6 vdd vss lg_dff
xrd7 d7 clki wd7 vdd vss lg_dff
xrd8 d8 clki wd8 vdd vss lg_dff
xrd9 d9 clki wd9 vdd vss lg_dff
xrd10 d10 clki wd10 vdd vss lg_dff
xrd11 d11 clki wd11 vdd vss lg_dff
xrd12 d12 clki wd12 vdd vss lg_dff
xrd13 d13 clki wd13 vdd vss lg_dff
xrd14 d14 clki wd14 vdd vss lg_dff
xrd15 d15 clki wd15 vdd vss lg_dff
xrwe we clki wereg vdd vss lg_dff
xiwe wereg weregb vdd vss lg_inv

* write window
xnwe wlen wereg wenb vdd vss lg_nand2
xpwe wen wenb vdd vdd sg13_lv_pmos w=3u l=0.13u  $ 16 write drivers
xnwe2 wen wenb vss vss sg13_lv_nmos w=1.5u l=0.13u  $ as above

* sense enable, reads only
xnsa saet weregb saeb vdd vss lg_nand2
xpsa sae saeb vdd vdd sg13_lv_pmos w=3u l=0.13u  $ 16 sense amplifiers
xnsa2 sae saeb vss vss sg13_lv_nmos w=1.5u l=0.13u  $ as above

* row latches, transparent while clk is low
* en is also cleared by the row's own sleep latch, so a drowsy bit that rises just
* before the edge cannot leave a sleeping row enabled
xls0 dr0 clki sleep0 sleepb0 vdd vss lg_latch
xle0 rdy0 clki enq0 enb0 vdd vss lg_latch
xen0 enb0 sleep0 en0 vdd vss lg_nor2
xls1 dr1 clki sleep1 sleepb1 vdd vss lg_latch
xle1 rdy1 clki enq1 enb1 vdd vss lg_latch
xen1 enb1 sleep1 en1 vdd vss lg_nor2
xls2 dr2 clki sleep2 sleepb2 vdd vss lg_latch
xle2 rdy2 clki enq2 enb2 vdd vss lg_latch
xen2 enb2 sleep2 en2 vdd vss lg_nor2
xls3 dr3 clki sleep3 sleepb3 vdd vss lg_latch
xle3 rdy3 clki enq3 enb3 vdd vss lg_latch
xen3 enb3 sleep3 en3 vdd vss lg_nor2
xls4 dr4 clki sleep4 sleepb4 vdd vss lg_latch
xle4 rdy4 clki enq4 enb4 vdd vss lg_latch
xen4 enb4 sleep4 en4 vdd vss lg_nor2
xls5 dr5 clki sleep5 sleepb5 vdd vss lg_latch
xle5 rdy5 clki enq5 enb5 vdd vss lg_latch
xen5 enb5 sleep5 en5 vdd vss lg_nor2
xls6 dr6 clki sleep6 sleepb6 vdd vss lg_latch
xle6 rdy6 clki enq6 enb6 vdd vss lg_latch
xen6 enb6 sleep6 en6 vdd vss lg_nor2
xls7 dr7 clki sleep7 sleepb7 vdd vss lg_latch
xle7 rdy7 clki enq7 enb7 vdd vss lg_latch
xen7 enb7 sleep7 en7 vdd vss lg_nor2
xls8 dr8 clki sleep8 sleepb8 vdd vss lg_latch
xle8 rdy8 clki enq8 enb8 vdd vss lg_latch
xen8 enb8 sleep8 en8 vdd vss lg_nor2
xls9 dr9 clki sleep9 sleepb9 vdd vss lg_latch
xle9 rdy9 clki enq9 enb9 vdd vss lg_latch
xen9 enb9 sleep9 en9 vdd vss lg_nor2
xls10 dr10 clki sleep10 sleepb10 vdd vss lg_latch
xle10 rdy10 clki enq10 enb10 vdd vss lg_latch
xen10 enb10 sleep10 en10 vdd vss lg_nor2
xls11 dr11 clki sleep11 sleepb11 vdd vss lg_latch
xle11 rdy11 clki enq11 enb11 vdd vss lg_latch
xen11 enb11 sleep11 en11 vdd vss lg_nor2
xls12 dr12 clki sleep12 sleepb12 vdd vss lg_latch
xle12 rdy12 clki enq12 enb12 vdd vss lg_latch
xen12 enb12 sleep12 en12 vdd vss lg_nor2
xls13 dr13 clki sleep13 sleepb13 vdd vss lg_latch
xle13 rdy13 clki enq13 enb13 vdd vss lg_latch
xen13 enb13 sleep13 en13 vdd vss lg_nor2
xls14 dr14 clki sleep14 sleepb14 vdd vss lg_latch
xle14 rdy14 clki enq14 enb14 vdd vss lg_latch
xen14 enb14 sleep14 en14 vdd vss lg_nor2
xls15 dr15 clki sleep15 sleepb15 vdd vss lg_latch
xle15 rdy15 clki enq15 enb15 vdd vss lg_latch
xen15 enb15 sleep15 en15 vdd vss lg_nor2

* all rows asleep
xas0 sleep0 sleep1 sleep2 sleep3 asg0 vdd vss lg_nand4
xas1 sleep4 sleep5 sleep6 sleep7 asg1 vdd vss lg_nand4
xas2 sleep8 sleep9 sleep10 sleep11 asg2 vdd vss lg_nand4
xas3 sleep12 sleep13 sleep14 sleep15 asg3 vdd vss lg_nand4
xas4 asg0 asg1 ash0 vdd vss lg_nor2
xas5 asg2 asg3 ash1 vdd vss lg_nor2
xas6 ash0 ash1 awake vdd vss lg_nand2

* precharge while clk is low and a row is awake
xnpr clkn awake prn vdd vss lg_nand2
xpp1 pr prn vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ taper into the final stage
xnp1 pr prn vss vss sg13_lv_nmos w=0.75u l=0.13u  $ as above
xpp2 preb pr vdd vdd sg13_lv_pmos w=8u l=0.13u  $ 48 precharge gates and wire
xnp2 preb pr vss vss sg13_lv_nmos w=4u l=0.13u  $ as above

* precharged flag, slow rise after the first row wakes, cleared at once
xiaw awake awakeb vdd vss lg_inv
xppc pchg awakeb vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ small against the resistor
xrpc pchg prc vss rhigh w=0.5u l=18u b=0  $ about 50k
xcpc prc vss cap_cmim w=3.6u l=3.6u  $ about 19f, 1.5 ns at tt and about 2.5 ns at ss cold
xnpc prc awakeb vss vss sg13_lv_nmos w=0.6u l=0.13u  $ reset in tens of ps
xipc prc prcb vdd vss lg_inv

* wake ready
xok0 rdy0 dr0 nok0 vdd vss lg_nor2
xok1 rdy1 dr1 nok1 vdd vss lg_nor2
xok2 rdy2 dr2 nok2 vdd vss lg_nor2
xok3 rdy3 dr3 nok3 vdd vss lg_nor2
xok4 rdy4 dr4 nok4 vdd vss lg_nor2
xok5 rdy5 dr5 nok5 vdd vss lg_nor2
xok6 rdy6 dr6 nok6 vdd vss lg_nor2
xok7 rdy7 dr7 nok7 vdd vss lg_nor2
xok8 rdy8 dr8 nok8 vdd vss lg_nor2
xok9 rdy9 dr9 nok9 vdd vss lg_nor2
xok10 rdy10 dr10 nok10 vdd vss lg_nor2
xok11 rdy11 dr11 nok11 vdd vss lg_nor2
xok12 rdy12 dr12 nok12 vdd vss lg_nor2
xok13 rdy13 dr13 nok13 vdd vss lg_nor2
xok14 rdy14 dr14 nok14 vdd vss lg_nor2
xok15 rdy15 dr15 nok15 vdd vss lg_nor2
xwg0 nok0 nok1 nok2 nok3 okg0 vdd vss lg_nor4
xwg1 nok4 nok5 nok6 nok7 okg1 vdd vss lg_nor4
xwg2 nok8 nok9 nok10 nok11 okg2 vdd vss lg_nor4
xwg3 nok12 nok13 nok14 nok15 okg3 vdd vss lg_nor4
xwa okg0 okg1 okg2 okg3 allokb vdd vss lg_nand4
xwr allokb prcb wr vdd vss lg_nor2
xwb1 wr wrb vdd vss lg_inv
xpwb wake_ready wrb vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ 10f load
xnwb wake_ready wrb vss vss sg13_lv_nmos w=0.6u l=0.13u  $ as above
.ends
