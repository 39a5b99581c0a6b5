.subckt precharge bl blb preb vdda
xpbl bl preb vdda vdda sg13_lv_pmos w=0.5u l=0.18u    $ long to cut the off current that feeds floating bit lines, still 95% in 1 ns
xpblb blb preb vdda vdda sg13_lv_pmos w=0.5u l=0.18u
xeq bl preb blb vdda sg13_lv_pmos w=0.3u l=0.18u      $ equaliser only trims the last few mV
.ends
