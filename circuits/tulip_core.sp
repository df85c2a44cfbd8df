* tulip_core: cascoded output stage with replica bias
* Each half is segment A (2.6 mA) beside segment B (7.0 mA). All LV devices
* use 1.7 um fingers at l = 0.18 um, like their replicas, and hold 93 um2 a
* half for matching. An output finger carries 1.28 times a replica finger's
* current, because its drain sits 0.5 V higher, so segment A's 83 fingers
* copy replica A's one finger at 25 uA, and segment B's 220 fingers copy
* replica B's two. Each replica serves both halves.
.subckt tulip_core inp inn dp dn vcas vga vgb on_n b_on_n vss

* coupling, about 6 times the segment's input capacitance
XCap inp ga_p cap_cmim w=36u l=36u
XCan inn ga_n cap_cmim w=36u l=36u
XCbp inp gb_p cap_cmim w=54u l=54u
XCbn inn gb_n cap_cmim w=54u l=54u

* gate bias from the replica lines, 3 kohm against the 150 ohm drive
XRap ga_p vga vss rppd w=1u l=11.3u
XRan ga_n vga vss rppd w=1u l=11.3u
XRbp gb_p vgb vss rppd w=1u l=11.3u
XRbn gb_n vgb vss rppd w=1u l=11.3u

* segment A, half p
* The cascodes are 3 times the LV width, so that at the current peaks of
* ss_hot their gates still leave the LV drains above 0.45 V.
XMap ma_p ga_p vss vss sg13_lv_nmos w=141.1u l=0.18u ng=83
XHap dp vcas ma_p vss sg13_hv_nmos w=480u l=0.6u ng=24

* segment B, half p
XMbp mb_p gb_p vss vss sg13_lv_nmos w=374u l=0.18u ng=220
XHbp dp vcas mb_p vss sg13_hv_nmos w=1120u l=0.6u ng=56

* segment A, half n
XMan ma_n ga_n vss vss sg13_lv_nmos w=141.1u l=0.18u ng=83
XHan dn vcas ma_n vss sg13_hv_nmos w=480u l=0.6u ng=24

* segment B, half n
XMbn mb_n gb_n vss vss sg13_lv_nmos w=374u l=0.18u ng=220
XHbn dn vcas mb_n vss sg13_hv_nmos w=1120u l=0.6u ng=56

* replica A, diode through the cascode
XMra ra vga vss vss sg13_lv_nmos w=1.7u l=0.18u
XHra vga vcas ra vss sg13_hv_nmos w=4u l=0.6u

* replica B
XMrb rb vgb vss vss sg13_lv_nmos w=3.4u l=0.18u ng=2
XHrb vgb vcas rb vss sg13_hv_nmos w=9.5u l=0.6u ng=2

* segment off: replica gates grounded behind the bias resistors
XMaoff vga on_n vss vss sg13_lv_nmos w=2u l=0.13u
XMboff vgb b_on_n vss vss sg13_lv_nmos w=2u l=0.13u

* bias line and cascode decoupling
XCga vga vss cap_cmim w=50u l=50u
XCgb vgb vss cap_cmim w=50u l=50u
XCcas vcas vss cap_cmim w=80u l=80u

* estimated wire loads
Cwinp inp vss 20f
Cwinn inn vss 20f
Cwgap ga_p vss 15f
Cwgan ga_n vss 15f
Cwgbp gb_p vss 25f
Cwgbn gb_n vss 25f
Cwmap ma_p vss 10f
Cwman ma_n vss 10f
Cwmbp mb_p vss 15f
Cwmbn mb_n vss 15f
Cwdp dp vss 40f
Cwdn dn vss 40f
Cwcas vcas vss 30f
.ends tulip_core
