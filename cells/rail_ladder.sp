* typed out once by a short script, then commented and edited by hand
.subckt rail_ladder vret tap c0 c1 c2 c3 vdd vss

* ladder
* each length is trimmed by the two contacts of its segment so that the tap ratios hold
xr0 vret t1 vss rhigh w=0.5u l=13.874u b=0  $ code 0 taps vret itself
xr1 t1 t2 vss rhigh w=0.5u l=11.545u b=0
xr2 t2 t3 vss rhigh w=0.5u l=9.754u b=0
xr3 t3 t4 vss rhigh w=0.5u l=8.346u b=0
xr4 t4 t5 vss rhigh w=0.5u l=7.220u b=0
xr5 t5 t6 vss rhigh w=0.5u l=6.305u b=0
xr6 t6 t7 vss rhigh w=0.5u l=5.552u b=0
xr7 t7 t8 vss rhigh w=0.5u l=4.924u b=0
xr8 t8 t9 vss rhigh w=0.5u l=4.395u b=0
xr9 t9 t10 vss rhigh w=0.5u l=3.946u b=0
xr10 t10 t11 vss rhigh w=0.5u l=3.561u b=0
xr11 t11 t12 vss rhigh w=0.5u l=3.228u b=0
xr12 t12 t13 vss rhigh w=0.5u l=2.939u b=0
xr13 t13 t14 vss rhigh w=0.5u l=2.686u b=0
xr14 t14 t15 vss rhigh w=0.5u l=2.463u b=0
xr15 t15 vss vss rhigh w=0.5u l=61.383u b=0

* code inverters
xpi0 c0b c0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xni0 c0b c0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpi1 c1b c1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xni1 c1b c1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpi2 c2b c2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xni2 c2b c2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpi3 c3b c3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xni3 c3b c3 vss vss sg13_lv_nmos w=0.15u l=0.13u

* one-hot decode, nand4 then inverter
* minimum sizes throughout, because the decoder only settles once after a code change
xpd0_0 selb0 c0b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd0_1 selb0 c1b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd0_2 selb0 c2b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd0_3 selb0 c3b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnd0_0 selb0 c0b n0_1 vss sg13_lv_nmos w=0.3u l=0.13u
xnd0_1 n0_1 c1b n0_2 vss sg13_lv_nmos w=0.3u l=0.13u
xnd0_2 n0_2 c2b n0_3 vss sg13_lv_nmos w=0.3u l=0.13u
xnd0_3 n0_3 c3b vss vss sg13_lv_nmos w=0.3u l=0.13u
xps0 sel0 selb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xns0 sel0 selb0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd1_0 selb1 c0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd1_1 selb1 c1b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd1_2 selb1 c2b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd1_3 selb1 c3b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnd1_0 selb1 c0 n1_1 vss sg13_lv_nmos w=0.3u l=0.13u
xnd1_1 n1_1 c1b n1_2 vss sg13_lv_nmos w=0.3u l=0.13u
xnd1_2 n1_2 c2b n1_3 vss sg13_lv_nmos w=0.3u l=0.13u
xnd1_3 n1_3 c3b vss vss sg13_lv_nmos w=0.3u l=0.13u
xps1 sel1 selb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xns1 sel1 selb1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd2_0 selb2 c0b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd2_1 selb2 c1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd2_2 selb2 c2b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd2_3 selb2 c3b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnd2_0 selb2 c0b n2_1 vss sg13_lv_nmos w=0.3u l=0.13u
xnd2_1 n2_1 c1 n2_2 vss sg13_lv_nmos w=0.3u l=0.13u
xnd2_2 n2_2 c2b n2_3 vss sg13_lv_nmos w=0.3u l=0.13u
xnd2_3 n2_3 c3b vss vss sg13_lv_nmos w=0.3u l=0.13u
xps2 sel2 selb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xns2 sel2 selb2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd3_0 selb3 c0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd3_1 selb3 c1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd3_2 selb3 c2b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd3_3 selb3 c3b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnd3_0 selb3 c0 n3_1 vss sg13_lv_nmos w=0.3u l=0.13u
xnd3_1 n3_1 c1 n3_2 vss sg13_lv_nmos w=0.3u l=0.13u
xnd3_2 n3_2 c2b n3_3 vss sg13_lv_nmos w=0.3u l=0.13u
xnd3_3 n3_3 c3b vss vss sg13_lv_nmos w=0.3u l=0.13u
xps3 sel3 selb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xns3 sel3 selb3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd4_0 selb4 c0b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd4_1 selb4 c1b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd4_2 selb4 c2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd4_3 selb4 c3b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnd4_0 selb4 c0b n4_1 vss sg13_lv_nmos w=0.3u l=0.13u
xnd4_1 n4_1 c1b n4_2 vss sg13_lv_nmos w=0.3u l=0.13u
xnd4_2 n4_2 c2 n4_3 vss sg13_lv_nmos w=0.3u l=0.13u
xnd4_3 n4_3 c3b vss vss sg13_lv_nmos w=0.3u l=0.13u
xps4 sel4 selb4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xns4 sel4 selb4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd5_0 selb5 c0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd5_1 selb5 c1b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd5_2 selb5 c2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd5_3 selb5 c3b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnd5_0 selb5 c0 n5_1 vss sg13_lv_nmos w=0.3u l=0.13u
xnd5_1 n5_1 c1b n5_2 vss sg13_lv_nmos w=0.3u l=0.13u
xnd5_2 n5_2 c2 n5_3 vss sg13_lv_nmos w=0.3u l=0.13u
xnd5_3 n5_3 c3b vss vss sg13_lv_nmos w=0.3u l=0.13u
xps5 sel5 selb5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xns5 sel5 selb5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd6_0 selb6 c0b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd6_1 selb6 c1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd6_2 selb6 c2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd6_3 selb6 c3b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnd6_0 selb6 c0b n6_1 vss sg13_lv_nmos w=0.3u l=0.13u
xnd6_1 n6_1 c1 n6_2 vss sg13_lv_nmos w=0.3u l=0.13u
xnd6_2 n6_2 c2 n6_3 vss sg13_lv_nmos w=0.3u l=0.13u
xnd6_3 n6_3 c3b vss vss sg13_lv_nmos w=0.3u l=0.13u
xps6 sel6 selb6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xns6 sel6 selb6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd7_0 selb7 c0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd7_1 selb7 c1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd7_2 selb7 c2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd7_3 selb7 c3b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnd7_0 selb7 c0 n7_1 vss sg13_lv_nmos w=0.3u l=0.13u
xnd7_1 n7_1 c1 n7_2 vss sg13_lv_nmos w=0.3u l=0.13u
xnd7_2 n7_2 c2 n7_3 vss sg13_lv_nmos w=0.3u l=0.13u
xnd7_3 n7_3 c3b vss vss sg13_lv_nmos w=0.3u l=0.13u
xps7 sel7 selb7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xns7 sel7 selb7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd8_0 selb8 c0b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd8_1 selb8 c1b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd8_2 selb8 c2b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd8_3 selb8 c3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnd8_0 selb8 c0b n8_1 vss sg13_lv_nmos w=0.3u l=0.13u
xnd8_1 n8_1 c1b n8_2 vss sg13_lv_nmos w=0.3u l=0.13u
xnd8_2 n8_2 c2b n8_3 vss sg13_lv_nmos w=0.3u l=0.13u
xnd8_3 n8_3 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xps8 sel8 selb8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xns8 sel8 selb8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd9_0 selb9 c0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd9_1 selb9 c1b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd9_2 selb9 c2b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd9_3 selb9 c3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnd9_0 selb9 c0 n9_1 vss sg13_lv_nmos w=0.3u l=0.13u
xnd9_1 n9_1 c1b n9_2 vss sg13_lv_nmos w=0.3u l=0.13u
xnd9_2 n9_2 c2b n9_3 vss sg13_lv_nmos w=0.3u l=0.13u
xnd9_3 n9_3 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xps9 sel9 selb9 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xns9 sel9 selb9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd10_0 selb10 c0b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd10_1 selb10 c1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd10_2 selb10 c2b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd10_3 selb10 c3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnd10_0 selb10 c0b n10_1 vss sg13_lv_nmos w=0.3u l=0.13u
xnd10_1 n10_1 c1 n10_2 vss sg13_lv_nmos w=0.3u l=0.13u
xnd10_2 n10_2 c2b n10_3 vss sg13_lv_nmos w=0.3u l=0.13u
xnd10_3 n10_3 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xps10 sel10 selb10 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xns10 sel10 selb10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd11_0 selb11 c0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd11_1 selb11 c1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd11_2 selb11 c2b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd11_3 selb11 c3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnd11_0 selb11 c0 n11_1 vss sg13_lv_nmos w=0.3u l=0.13u
xnd11_1 n11_1 c1 n11_2 vss sg13_lv_nmos w=0.3u l=0.13u
xnd11_2 n11_2 c2b n11_3 vss sg13_lv_nmos w=0.3u l=0.13u
xnd11_3 n11_3 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xps11 sel11 selb11 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xns11 sel11 selb11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd12_0 selb12 c0b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd12_1 selb12 c1b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd12_2 selb12 c2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd12_3 selb12 c3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnd12_0 selb12 c0b n12_1 vss sg13_lv_nmos w=0.3u l=0.13u
xnd12_1 n12_1 c1b n12_2 vss sg13_lv_nmos w=0.3u l=0.13u
xnd12_2 n12_2 c2 n12_3 vss sg13_lv_nmos w=0.3u l=0.13u
xnd12_3 n12_3 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xps12 sel12 selb12 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xns12 sel12 selb12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd13_0 selb13 c0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd13_1 selb13 c1b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd13_2 selb13 c2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd13_3 selb13 c3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnd13_0 selb13 c0 n13_1 vss sg13_lv_nmos w=0.3u l=0.13u
xnd13_1 n13_1 c1b n13_2 vss sg13_lv_nmos w=0.3u l=0.13u
xnd13_2 n13_2 c2 n13_3 vss sg13_lv_nmos w=0.3u l=0.13u
xnd13_3 n13_3 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xps13 sel13 selb13 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xns13 sel13 selb13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd14_0 selb14 c0b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd14_1 selb14 c1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd14_2 selb14 c2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd14_3 selb14 c3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnd14_0 selb14 c0b n14_1 vss sg13_lv_nmos w=0.3u l=0.13u
xnd14_1 n14_1 c1 n14_2 vss sg13_lv_nmos w=0.3u l=0.13u
xnd14_2 n14_2 c2 n14_3 vss sg13_lv_nmos w=0.3u l=0.13u
xnd14_3 n14_3 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xps14 sel14 selb14 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xns14 sel14 selb14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd15_0 selb15 c0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd15_1 selb15 c1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd15_2 selb15 c2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd15_3 selb15 c3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnd15_0 selb15 c0 n15_1 vss sg13_lv_nmos w=0.3u l=0.13u
xnd15_1 n15_1 c1 n15_2 vss sg13_lv_nmos w=0.3u l=0.13u
xnd15_2 n15_2 c2 n15_3 vss sg13_lv_nmos w=0.3u l=0.13u
xnd15_3 n15_3 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xps15 sel15 selb15 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xns15 sel15 selb15 vss vss sg13_lv_nmos w=0.15u l=0.13u

* tap multiplexer
* the selected tap sits at vref, so the nmos carries the signal and the pmos only helps during start-up
xnt0 vret sel0 tap vss sg13_lv_nmos w=0.3u l=0.13u  $ drives only a gate, low leakage matters more than resistance
xpt0 vret selb0 tap vdd sg13_lv_pmos w=0.3u l=0.13u
xnt1 t1 sel1 tap vss sg13_lv_nmos w=0.3u l=0.13u
xpt1 t1 selb1 tap vdd sg13_lv_pmos w=0.3u l=0.13u
xnt2 t2 sel2 tap vss sg13_lv_nmos w=0.3u l=0.13u
xpt2 t2 selb2 tap vdd sg13_lv_pmos w=0.3u l=0.13u
xnt3 t3 sel3 tap vss sg13_lv_nmos w=0.3u l=0.13u
xpt3 t3 selb3 tap vdd sg13_lv_pmos w=0.3u l=0.13u
xnt4 t4 sel4 tap vss sg13_lv_nmos w=0.3u l=0.13u
xpt4 t4 selb4 tap vdd sg13_lv_pmos w=0.3u l=0.13u
xnt5 t5 sel5 tap vss sg13_lv_nmos w=0.3u l=0.13u
xpt5 t5 selb5 tap vdd sg13_lv_pmos w=0.3u l=0.13u
xnt6 t6 sel6 tap vss sg13_lv_nmos w=0.3u l=0.13u
xpt6 t6 selb6 tap vdd sg13_lv_pmos w=0.3u l=0.13u
xnt7 t7 sel7 tap vss sg13_lv_nmos w=0.3u l=0.13u
xpt7 t7 selb7 tap vdd sg13_lv_pmos w=0.3u l=0.13u
xnt8 t8 sel8 tap vss sg13_lv_nmos w=0.3u l=0.13u
xpt8 t8 selb8 tap vdd sg13_lv_pmos w=0.3u l=0.13u
xnt9 t9 sel9 tap vss sg13_lv_nmos w=0.3u l=0.13u
xpt9 t9 selb9 tap vdd sg13_lv_pmos w=0.3u l=0.13u
xnt10 t10 sel10 tap vss sg13_lv_nmos w=0.3u l=0.13u
xpt10 t10 selb10 tap vdd sg13_lv_pmos w=0.3u l=0.13u
xnt11 t11 sel11 tap vss sg13_lv_nmos w=0.3u l=0.13u
xpt11 t11 selb11 tap vdd sg13_lv_pmos w=0.3u l=0.13u
xnt12 t12 sel12 tap vss sg13_lv_nmos w=0.3u l=0.13u
xpt12 t12 selb12 tap vdd sg13_lv_pmos w=0.3u l=0.13u
xnt13 t13 sel13 tap vss sg13_lv_nmos w=0.3u l=0.13u
xpt13 t13 selb13 tap vdd sg13_lv_pmos w=0.3u l=0.13u
xnt14 t14 sel14 tap vss sg13_lv_nmos w=0.3u l=0.13u
xpt14 t14 selb14 tap vdd sg13_lv_pmos w=0.3u l=0.13u
xnt15 t15 sel15 tap vss sg13_lv_nmos w=0.3u l=0.13u
xpt15 t15 selb15 tap vdd sg13_lv_pmos w=0.3u l=0.13u
.ends
