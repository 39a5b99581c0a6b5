.subckt write_driver bl blb wen d vdda vss
* data complement
xpinv db d vdda vdda sg13_lv_pmos w=0.3u l=0.13u       $ drives two gates only
xninv db d vss vss sg13_lv_nmos w=0.15u l=0.13u

* d high pulls blb, d low pulls bl
xnbe blb wen nb vss sg13_lv_nmos w=1.0u l=0.13u        $ stack pulls 30 fF to ground in about 0.3 ns at sf
xnbd nb d vss vss sg13_lv_nmos w=1.0u l=0.13u
xnte bl wen nt vss sg13_lv_nmos w=1.0u l=0.13u
xntd nt db vss vss sg13_lv_nmos w=1.0u l=0.13u
.ends
