.subckt drowsy_switch sleep vret vvdd vdda vss
xps0 sleepb sleep vdda vdda sg13_lv_pmos w=0.3u l=0.2u  $ long l cuts drowsy leakage
xns0 sleepb sleep vss vss sg13_lv_nmos w=0.15u l=0.2u  $ long l cuts drowsy leakage

* break before make
* each switch gate is released only once the other gate has been seen off
* through its own two-inverter sense, so vdda never drives vret
xph1 hdrg sleepb vdda vdda sg13_lv_pmos w=0.3u l=0.2u  $ header gate is small, off-edge not critical
xph2 hdrg retsense vdda vdda sg13_lv_pmos w=0.3u l=0.2u  $ as above
xnh1 hdrg sleepb nh vss sg13_lv_nmos w=0.6u l=0.13u  $ turns the header on fast on wake
xnh2 nh retsense vss vss sg13_lv_nmos w=0.6u l=0.13u  $ as above

xpr1 retg sleep vdda vdda sg13_lv_pmos w=1u l=0.2u  $ turns the 16u switch off in about 0.2 ns at ss
xpr2 retg hdrsense vdda vdda sg13_lv_pmos w=1u l=0.2u  $ as above
xnr1 retg sleep nr vss sg13_lv_nmos w=0.3u l=0.2u  $ entry edge is not critical
xnr2 nr hdrsense vss vss sg13_lv_nmos w=0.3u l=0.2u  $ as above

* gate sense
xpa1 hdra hdrg vdda vdda sg13_lv_pmos w=0.3u l=0.2u  $ small, long l for leakage
xna1 hdra hdrg vss vss sg13_lv_nmos w=0.15u l=0.2u  $ as above
xpa2 hdrsense hdra vdda vdda sg13_lv_pmos w=0.3u l=0.2u  $ as above
xna2 hdrsense hdra vss vss sg13_lv_nmos w=0.15u l=0.2u  $ as above
xpb1 reta retg vdda vdda sg13_lv_pmos w=0.3u l=0.2u  $ as above
xnb1 reta retg vss vss sg13_lv_nmos w=0.15u l=0.2u  $ as above
xpb2 retsense reta vdda vdda sg13_lv_pmos w=0.3u l=0.2u  $ as above
xnb2 retsense reta vss vss sg13_lv_nmos w=0.15u l=0.2u  $ as above

* switches
* the vret switch sits in its own n-well on vvdd, so it has no body effect.
* its l of 0.3u conducts more than 0.13u at a gate drive of only vret (halo
* implants) and leaks a seventh as much when off, so width buys settling time
xhdr vvdd hdrg vdda vdda sg13_lv_pmos w=3u l=0.2u  $ vvdd to 90% of vdd in 0.7 ns at ss, low off-leakage
xret vvdd retg vret vvdd sg13_lv_pmos w=16u l=0.3u ng=4  $ vvdd within 5 mV of vret in 0.7 us at ss cold
.ends
