* tulip_cbias: cascode gate lines
* Each line sits one HV threshold above a tap at 0.37 of vddh. The HV diode
* is a cascode finger at low density, so when a half turns off its LV drain
* rises to the tap voltage plus about 0.2 V at every corner. That keeps the
* LV devices within 1.65 V and leaves the cascodes 3.6 V less that voltage
* for the drain swing. With its segment off, a switch lowers the tap to
* about 0.21 of vddh.
.subckt tulip_cbias vddh vcasa vcasb on_n b_on_n vss
Xlinea vddh vcasa on_n vss tulip_cline
Xlineb vddh vcasb b_on_n vss tulip_cline
.ends tulip_cbias

.subckt tulip_cline vddh vcas off vss

* tap divider, 21 units, about 50 uA at 3.3 V
XRt1 vddh t1 vss rppd w=1u l=12u
XRt2 t1 t2 vss rppd w=1u l=12u
XRt3 t2 t3 vss rppd w=1u l=12u
XRt4 t3 t4 vss rppd w=1u l=12u
XRt5 t4 t5 vss rppd w=1u l=12u
XRt6 t5 t6 vss rppd w=1u l=12u
XRt7 t6 t7 vss rppd w=1u l=12u
XRt8 t7 t8 vss rppd w=1u l=12u
XRt9 t8 t9 vss rppd w=1u l=12u
XRt10 t9 t10 vss rppd w=1u l=12u
XRt11 t10 t11 vss rppd w=1u l=12u
XRt12 t11 t12 vss rppd w=1u l=12u
XRt13 t12 t13 vss rppd w=1u l=12u
XRt14 t13 tap vss rppd w=1u l=12u
XRb1 tap b1 vss rppd w=1u l=12u
XRb2 b1 b2 vss rppd w=1u l=12u
XRb3 b2 b3 vss rppd w=1u l=12u
XRb4 b3 b4 vss rppd w=1u l=12u
XRb5 b4 b5 vss rppd w=1u l=12u
XRb6 b5 b6 vss rppd w=1u l=12u
XRb7 b6 vss vss rppd w=1u l=12u

* threshold above the tap, about 7 uA through one cascode finger
XRf vddh vcas vss rppd w=0.5u l=300u
XDh vcas vcas tap vss sg13_hv_nmos w=10u l=0.6u

* off tap, at most 0.6 V across the switch
XMoff b3 off vss vss sg13_lv_nmos w=4u l=0.13u
.ends tulip_cline
