* tulip_cbias: cascode gate divider
* 7 over 13 equal units set vcas to 0.65 of vddh, about 50 uA at 3.3 V.
* With segment B off, the switch shorts the lowest 6 units and vcas falls
* to 0.5 of vddh. That keeps the off segment's cascode node, and so its LV
* device's gate-drain voltage under its RF gate swing, within 1.65 V.
.subckt tulip_cbias vddh vcas b_on_n vss
XRt1 vddh t1 vss rppd w=1u l=12u
XRt2 t1 t2 vss rppd w=1u l=12u
XRt3 t2 t3 vss rppd w=1u l=12u
XRt4 t3 t4 vss rppd w=1u l=12u
XRt5 t4 t5 vss rppd w=1u l=12u
XRt6 t5 t6 vss rppd w=1u l=12u
XRt7 t6 vcas vss rppd w=1u l=12u
XRb1 vcas b1 vss rppd w=1u l=12u
XRb2 b1 b2 vss rppd w=1u l=12u
XRb3 b2 b3 vss rppd w=1u l=12u
XRb4 b3 b4 vss rppd w=1u l=12u
XRb5 b4 b5 vss rppd w=1u l=12u
XRb6 b5 b6 vss rppd w=1u l=12u
XRb7 b6 b7 vss rppd w=1u l=12u
XRb8 b7 b8 vss rppd w=1u l=12u
XRb9 b8 b9 vss rppd w=1u l=12u
XRb10 b9 b10 vss rppd w=1u l=12u
XRb11 b10 b11 vss rppd w=1u l=12u
XRb12 b11 b12 vss rppd w=1u l=12u
XRb13 b12 vss vss rppd w=1u l=12u

* low-power tap, at most 1.08 V across the switch
XMlp b7 b_on_n vss vss sg13_lv_nmos w=4u l=0.13u
.ends tulip_cbias
