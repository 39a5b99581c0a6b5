.subckt row_decoder a0 a1 a2 a3 wlen en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss
* address buffers
xib0 a0 ab0 vdd vss lg_inv
xit0 ab0 at0 vdd vss lg_inv
xib1 a1 ab1 vdd vss lg_inv
xit1 ab1 at1 vdd vss lg_inv
xib2 a2 ab2 vdd vss lg_inv
xit2 ab2 at2 vdd vss lg_inv
xib3 a3 ab3 vdd vss lg_inv
xit3 ab3 at3 vdd vss lg_inv

* low pair, gated by wlen
* skewed for the rising word line, the falling edge only ends the pulse
xpl0a lo0b ab0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u  $ pull-up, slow edge
xpl0b lo0b ab1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u  $ pull-up, slow edge
xpl0c lo0b wlen vdd vdd sg13_lv_pmos w=0.8u l=0.13u  $ pull-up, slow edge
xnl0a lo0b wlen lo0n1 vss sg13_lv_nmos w=1.5u l=0.13u  $ stack of three, wlen on top as it arrives last
xnl0b lo0n1 ab0 lo0n2 vss sg13_lv_nmos w=1.5u l=0.13u  $ stack of three
xnl0c lo0n2 ab1 vss vss sg13_lv_nmos w=1.5u l=0.13u  $ stack of three
xpl0o lo0 lo0b vdd vdd sg13_lv_pmos w=3u l=0.13u  $ four row gates and wire, fast edge
xnl0o lo0 lo0b vss vss sg13_lv_nmos w=0.8u l=0.13u  $ slow edge
xpl1a lo1b at0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u  $ as in pair 0
xpl1b lo1b ab1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u  $ as in pair 0
xpl1c lo1b wlen vdd vdd sg13_lv_pmos w=0.8u l=0.13u  $ as in pair 0
xnl1a lo1b wlen lo1n1 vss sg13_lv_nmos w=1.5u l=0.13u  $ as in pair 0
xnl1b lo1n1 at0 lo1n2 vss sg13_lv_nmos w=1.5u l=0.13u  $ as in pair 0
xnl1c lo1n2 ab1 vss vss sg13_lv_nmos w=1.5u l=0.13u  $ as in pair 0
xpl1o lo1 lo1b vdd vdd sg13_lv_pmos w=3u l=0.13u  $ as in pair 0
xnl1o lo1 lo1b vss vss sg13_lv_nmos w=0.8u l=0.13u  $ as in pair 0
xpl2a lo2b ab0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u  $ as in pair 0
xpl2b lo2b at1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u  $ as in pair 0
xpl2c lo2b wlen vdd vdd sg13_lv_pmos w=0.8u l=0.13u  $ as in pair 0
xnl2a lo2b wlen lo2n1 vss sg13_lv_nmos w=1.5u l=0.13u  $ as in pair 0
xnl2b lo2n1 ab0 lo2n2 vss sg13_lv_nmos w=1.5u l=0.13u  $ as in pair 0
xnl2c lo2n2 at1 vss vss sg13_lv_nmos w=1.5u l=0.13u  $ as in pair 0
xpl2o lo2 lo2b vdd vdd sg13_lv_pmos w=3u l=0.13u  $ as in pair 0
xnl2o lo2 lo2b vss vss sg13_lv_nmos w=0.8u l=0.13u  $ as in pair 0
xpl3a lo3b at0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u  $ as in pair 0
xpl3b lo3b at1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u  $ as in pair 0
xpl3c lo3b wlen vdd vdd sg13_lv_pmos w=0.8u l=0.13u  $ as in pair 0
xnl3a lo3b wlen lo3n1 vss sg13_lv_nmos w=1.5u l=0.13u  $ as in pair 0
xnl3b lo3n1 at0 lo3n2 vss sg13_lv_nmos w=1.5u l=0.13u  $ as in pair 0
xnl3c lo3n2 at1 vss vss sg13_lv_nmos w=1.5u l=0.13u  $ as in pair 0
xpl3o lo3 lo3b vdd vdd sg13_lv_pmos w=3u l=0.13u  $ as in pair 0
xnl3o lo3 lo3b vss vss sg13_lv_nmos w=0.8u l=0.13u  $ as in pair 0

* high pair, settled before wlen
xph0 ab2 ab3 hi0b vdd vss lg_nand2
xph0o hi0 hi0b vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ four row gates
xnh0o hi0 hi0b vss vss sg13_lv_nmos w=0.6u l=0.13u  $ four row gates
xph1 at2 ab3 hi1b vdd vss lg_nand2
xph1o hi1 hi1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ as in pair 0
xnh1o hi1 hi1b vss vss sg13_lv_nmos w=0.6u l=0.13u  $ as in pair 0
xph2 ab2 at3 hi2b vdd vss lg_nand2
xph2o hi2 hi2b vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ as in pair 0
xnh2o hi2 hi2b vss vss sg13_lv_nmos w=0.6u l=0.13u  $ as in pair 0
xph3 at2 at3 hi3b vdd vss lg_nand2
xph3o hi3 hi3b vdd vdd sg13_lv_pmos w=1.2u l=0.13u  $ as in pair 0
xnh3o hi3 hi3b vss vss sg13_lv_nmos w=0.6u l=0.13u  $ as in pair 0

* rows
xrow0 lo0 hi0 en0 wl0 vdd vss lg_wldrv
xrow1 lo1 hi0 en1 wl1 vdd vss lg_wldrv
xrow2 lo2 hi0 en2 wl2 vdd vss lg_wldrv
xrow3 lo3 hi0 en3 wl3 vdd vss lg_wldrv
xrow4 lo0 hi1 en4 wl4 vdd vss lg_wldrv
xrow5 lo1 hi1 en5 wl5 vdd vss lg_wldrv
xrow6 lo2 hi1 en6 wl6 vdd vss lg_wldrv
xrow7 lo3 hi1 en7 wl7 vdd vss lg_wldrv
xrow8 lo0 hi2 en8 wl8 vdd vss lg_wldrv
xrow9 lo1 hi2 en9 wl9 vdd vss lg_wldrv
xrow10 lo2 hi2 en10 wl10 vdd vss lg_wldrv
xrow11 lo3 hi2 en11 wl11 vdd vss lg_wldrv
xrow12 lo0 hi3 en12 wl12 vdd vss lg_wldrv
xrow13 lo1 hi3 en13 wl13 vdd vss lg_wldrv
xrow14 lo2 hi3 en14 wl14 vdd vss lg_wldrv
xrow15 lo3 hi3 en15 wl15 vdd vss lg_wldrv
.ends
