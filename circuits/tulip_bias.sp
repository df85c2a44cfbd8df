* tulip_bias: reference split and steering
* iref divides among the replica diodes, which are all 1.7 um fingers at
* l = 0.18 um, so each branch takes 25 uA a finger. Switch widths follow the
* branch currents to keep every branch a scaled copy.
.subckt tulip_bias iref ipre ia ib on on_n b_on b_on_n vddl vss

* pre-driver, 25 uA, always on so that its gates stay biased when disabled
XMpre iref vddl ipre vss sg13_lv_nmos w=8u l=0.13u

* segment A, 25 uA
XMa iref on ia vss sg13_lv_nmos w=8u l=0.13u

* segment B, 50 uA
XMb iref b_on ib vss sg13_lv_nmos w=16u l=0.13u

* dumps keep 25 uA a finger when a branch is off
XMdpa iref on_n dpa vss sg13_lv_nmos w=8u l=0.13u
XDpa dpa dpa vss vss sg13_lv_nmos w=1.7u l=0.18u
XMdb iref b_on_n db vss sg13_lv_nmos w=16u l=0.13u
XDb db db vss vss sg13_lv_nmos w=3.4u l=0.18u ng=2
.ends tulip_bias
