* tulip_bias: reference mirrors and replica feeds
* iref enters a wide diode, so the pin sits at 0.37 to 0.47 V at every
* corner. Every NMOS mirror is a self-cascode of 8 um units (l = 1 um over
* l = 4 um) at 12.5 uA, so each branch is a finger count.
.subckt tulip_bias iref ipre ipk xa xb vga vgb vcasa vcasb on on_n b_on b_on_n vddh vddl vss

* reference, 8 units at 100 uA
XMref iref iref ref_s vss sg13_lv_nmos w=64u l=1u ng=8
XMrefs ref_s iref vss vss sg13_lv_nmos w=64u l=4u ng=8

* pre-driver references from vddl, 25 uA and 6.25 uA
XMl nl iref nl_s vss sg13_lv_nmos w=16u l=1u ng=2
XMls nl_s iref vss vss sg13_lv_nmos w=16u l=4u ng=2
XPl nl nl vddl vddl sg13_lv_pmos w=32u l=4u ng=4
XPpre ipre nl vddl vddl sg13_lv_pmos w=32u l=4u ng=4
XPpk ipk nl vddl vddl sg13_lv_pmos w=8u l=4u

* segment mirror gates
* Each segment's sink takes its gate from the reference line through a pass
* device, and is grounded when the segment is off, so no switch carries
* branch current.
XMpa gna on iref vss sg13_lv_nmos w=1u l=0.13u
XMga gna on_n vss vss sg13_lv_nmos w=1u l=0.13u
XMpb gnb b_on iref vss sg13_lv_nmos w=1u l=0.13u
XMgb gnb b_on_n vss vss sg13_lv_nmos w=1u l=0.13u

* segment A feed, 5 units: 50 uA to the replica, 12.5 uA to the level shift
XMna na gna na_s vss sg13_lv_nmos w=40u l=1u ng=5
XMnas na_s gna vss vss sg13_lv_nmos w=40u l=4u ng=5
XKna nah vddl na vss sg13_hv_nmos w=200u l=0.6u ng=20
XQa nah nah vddh vddh sg13_hv_pmos w=20u l=1u ng=2
XQa2 xa nah vddh vddh sg13_hv_pmos w=20u l=1u ng=2

* segment B feed, 7 units: 75 uA to the replica, 12.5 uA to the level shift
XMnb nb gnb nb_s vss sg13_lv_nmos w=56u l=1u ng=7
XMnbs nb_s gnb vss vss sg13_lv_nmos w=56u l=4u ng=7
XKnb nbh vddl nb vss sg13_hv_nmos w=200u l=0.6u ng=20
XQb nbh nbh vddh vddh sg13_hv_pmos w=24u l=1u ng=2
XQb2 xb nbh vddh vddh sg13_hv_pmos w=24u l=1u ng=2

* level shifts, 1.75 V at 12.5 uA
* The replica loop closes from its cascode drain to its LV gate through
* 140 kohm, which holds the cascode drain high enough to keep the cascode
* saturated at 3.6 V. The MIM across it makes the loop single-pole.
XRsa xa vga vss rppd w=0.5u l=269u
XCsa xa vga cap_cmim w=36u l=36u
XMsa vga iref vga_s vss sg13_lv_nmos w=8u l=1u
XMsas vga_s iref vss vss sg13_lv_nmos w=8u l=4u
XRsb xb vgb vss rppd w=0.5u l=269u
XCsb xb vgb cap_cmim w=36u l=36u
XMsb vgb iref vgb_s vss sg13_lv_nmos w=8u l=1u
XMsbs vgb_s iref vss vss sg13_lv_nmos w=8u l=4u

* keepers
* With a segment off its feed stops and the keeper holds the feed node
* near its cascode line less a threshold, so that no HV device sees the
* whole of vddh. In operation the keeper's source sits above its gate.
XKa vddh vcasa xa vss sg13_hv_nmos w=1u l=0.6u
XKb vddh vcasb xb vss sg13_hv_nmos w=1u l=0.6u
.ends tulip_bias
