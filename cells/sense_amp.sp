.subckt sense_amp bl blb sae out outb vdd vss
* isolation, open while sae is high
xil bl sae sl vdd sg13_lv_pmos w=0.5u l=0.13u        $ tracks the bit line in about 40 ps
xir blb sae slb vdd sg13_lv_pmos w=0.5u l=0.13u

* cross-coupled latch
xnl sl slb foot vss sg13_lv_nmos w=1.5u l=0.40u      $ 0.6 um2 sets the offset, about 7 mV sigma for the pair
xnr slb sl foot vss sg13_lv_nmos w=1.5u l=0.40u
xpl sl slb head vdd sg13_lv_pmos w=0.6u l=0.40u      $ long to match, turns on late so it adds little offset
xpr slb sl head vdd sg13_lv_pmos w=0.6u l=0.40u
xfoot foot sae vss vss sg13_lv_nmos w=1.0u l=0.13u   $ fires the latch

* The header is off while sae is low. Without it the latch pull-ups hold
* the floating bit lines of a drowsy array at vdd.
xhead head saeb vdd vdd sg13_lv_pmos w=0.6u l=0.25u  $ long, because its off current feeds the floating bit lines

* outputs low while sae is low, so writes never reach the output latch
xsp saeb sae vdd vdd sg13_lv_pmos w=0.3u l=0.13u     $ local enable complement
xsn saeb sae vss vss sg13_lv_nmos w=0.6u l=0.13u      $ saeb wire and five gates, about 20f
xop1 om saeb vdd vdd sg13_lv_pmos w=1.2u l=0.13u     $ weak pull-up keeps the trip low against the common-mode dip
xop2 out slb om vdd sg13_lv_pmos w=1.2u l=0.13u
xon1 out saeb vss vss sg13_lv_nmos w=1.2u l=0.13u    $ sized with the pull-ups for the latch input and wire
xon2 out slb vss vss sg13_lv_nmos w=1.2u l=0.13u
xobp1 obm saeb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xobp2 outb sl obm vdd sg13_lv_pmos w=1.2u l=0.13u
xobn1 outb saeb vss vss sg13_lv_nmos w=1.2u l=0.13u
xobn2 outb sl vss vss sg13_lv_nmos w=1.2u l=0.13u
.ends
