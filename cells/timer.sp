.subckt timer ck wlen sae vdd vss
* the slow stages fall through a copy of the cell read stack (access over
* pull-down), so the sense delay follows the cell current across corners.
* their rise is fast, so the timer resets soon after ck falls.

* word-line start delay
xa1p a1 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u        $ fast reset edge
xa1n a1 ck a1m vss sg13_lv_nmos w=0.2u l=0.13u        $ access copy
xa1s a1m ck vss vss sg13_lv_nmos w=0.3u l=0.13u       $ pull-down copy
xa1c a1 vss cap_cmim w=2.4u l=2.4u                    $ about 0.45 ns a stage at ss
xa2p a2 a1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u        $ restores the slow edge
xa2n a2 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xa3p a3 a2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xa3n a3 a2 a3m vss sg13_lv_nmos w=0.2u l=0.13u
xa3s a3m a2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xa3c a3 vss cap_cmim w=2.4u l=2.4u
xa4p d1 a3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xa4n d1 a3 vss vss sg13_lv_nmos w=0.3u l=0.13u

* sense delay
xb1p b1 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xb1n b1 d1 b1m vss sg13_lv_nmos w=0.2u l=0.13u
xb1s b1m d1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb1c b1 vss cap_cmim w=1.75u l=1.75u                  $ wlen to sae 0.79 ns at ss with the stages below
xb2p b2 b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xb2n b2 b1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb3p b3 b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xb3n b3 b2 b3m vss sg13_lv_nmos w=0.2u l=0.13u
xb3s b3m b2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb3c b3 vss cap_cmim w=1.75u l=1.75u
xb4p d2 b3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xb4n d2 b3 vss vss sg13_lv_nmos w=0.3u l=0.13u

* sense enable out
xs1p saeb d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xs1n saeb d2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs2p sae saeb vdd vdd sg13_lv_pmos w=2.0u l=0.13u     $ drives the read gate in control
xs2n sae saeb vss vss sg13_lv_nmos w=1.0u l=0.13u

* word-line end, three gates after the sense edge
xe1p e1 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u        $ minimum delay, the window only needs to cover sae
xe1n e1 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xe2p e2 e1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xe2n e2 e1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xe3p e3 e2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xe3n e3 e2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* window: d1 and not delayed d2
xwp1 wlenb d1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u      $ sized into the output stage
xwp2 wlenb e3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xwn1 wlenb d1 wm vss sg13_lv_nmos w=0.8u l=0.13u
xwn2 wm e3 vss vss sg13_lv_nmos w=0.8u l=0.13u
xwop wlen wlenb vdd vdd sg13_lv_pmos w=4.0u l=0.13u   $ decoder gates and wire, about 60 fF
xwon wlen wlenb vss vss sg13_lv_nmos w=2.0u l=0.13u
.ends
