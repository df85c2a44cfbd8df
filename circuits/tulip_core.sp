* tulip_core: cascoded output stage with replica bias
* Each half of a segment is four units, and each unit is an LV device under
* its own HV cascode. Every LV device uses 1.7 um fingers at l = 0.18 um and
* every cascode 10 um fingers at l = 0.6 um, two LV fingers to one HV finger,
* like the replicas. A replica is one such pair of fingers with its cascode
* gate on the same line, so it copies the output device's drain voltage too,
* and the finger count alone sets the current ratio: segment A's 112 fingers
* a half copy replica A 56 times, segment B's 192 fingers copy replica B 96
* times. Segment A holds 37 percent of the width, which sets the LP
* saturation level. Each replica serves both halves.
.subckt tulip_core inp inn dp dn vcasa vcasb xa xb vga vgb on_n b_on_n vss

* coupling, about 6 times the segment's input capacitance
XCap inp ga_p cap_cmim w=42u l=42u
XCan inn ga_n cap_cmim w=42u l=42u
XCbp inp gb_p cap_cmim w=50u l=50u
XCbn inn gb_n cap_cmim w=50u l=50u

* gate bias from the replica lines, 3 kohm against the 150 ohm drive
XRap ga_p vga vss rppd w=1u l=11.3u
XRan ga_n vga vss rppd w=1u l=11.3u
XRbp gb_p vgb vss rppd w=1u l=11.3u
XRbn gb_n vgb vss rppd w=1u l=11.3u

* segment A, half p, 37 um2 of LV area
XMap1 ma_p ga_p vss vss sg13_lv_nmos w=47.6u l=0.18u ng=28
XHap1 dp vcasa ma_p vss sg13_hv_nmos w=140u l=0.6u ng=14
XMap2 ma_p ga_p vss vss sg13_lv_nmos w=47.6u l=0.18u ng=28
XHap2 dp vcasa ma_p vss sg13_hv_nmos w=140u l=0.6u ng=14
XMap3 ma_p ga_p vss vss sg13_lv_nmos w=47.6u l=0.18u ng=28
XHap3 dp vcasa ma_p vss sg13_hv_nmos w=140u l=0.6u ng=14
XMap4 ma_p ga_p vss vss sg13_lv_nmos w=47.6u l=0.18u ng=28
XHap4 dp vcasa ma_p vss sg13_hv_nmos w=140u l=0.6u ng=14

* segment A, half n
XMan1 ma_n ga_n vss vss sg13_lv_nmos w=47.6u l=0.18u ng=28
XHan1 dn vcasa ma_n vss sg13_hv_nmos w=140u l=0.6u ng=14
XMan2 ma_n ga_n vss vss sg13_lv_nmos w=47.6u l=0.18u ng=28
XHan2 dn vcasa ma_n vss sg13_hv_nmos w=140u l=0.6u ng=14
XMan3 ma_n ga_n vss vss sg13_lv_nmos w=47.6u l=0.18u ng=28
XHan3 dn vcasa ma_n vss sg13_hv_nmos w=140u l=0.6u ng=14
XMan4 ma_n ga_n vss vss sg13_lv_nmos w=47.6u l=0.18u ng=28
XHan4 dn vcasa ma_n vss sg13_hv_nmos w=140u l=0.6u ng=14

* segment B, half p, 59 um2 of LV area
XMbp1 mb_p gb_p vss vss sg13_lv_nmos w=81.6u l=0.18u ng=48
XHbp1 dp vcasb mb_p vss sg13_hv_nmos w=240u l=0.6u ng=24
XMbp2 mb_p gb_p vss vss sg13_lv_nmos w=81.6u l=0.18u ng=48
XHbp2 dp vcasb mb_p vss sg13_hv_nmos w=240u l=0.6u ng=24
XMbp3 mb_p gb_p vss vss sg13_lv_nmos w=81.6u l=0.18u ng=48
XHbp3 dp vcasb mb_p vss sg13_hv_nmos w=240u l=0.6u ng=24
XMbp4 mb_p gb_p vss vss sg13_lv_nmos w=81.6u l=0.18u ng=48
XHbp4 dp vcasb mb_p vss sg13_hv_nmos w=240u l=0.6u ng=24

* segment B, half n
XMbn1 mb_n gb_n vss vss sg13_lv_nmos w=81.6u l=0.18u ng=48
XHbn1 dn vcasb mb_n vss sg13_hv_nmos w=240u l=0.6u ng=24
XMbn2 mb_n gb_n vss vss sg13_lv_nmos w=81.6u l=0.18u ng=48
XHbn2 dn vcasb mb_n vss sg13_hv_nmos w=240u l=0.6u ng=24
XMbn3 mb_n gb_n vss vss sg13_lv_nmos w=81.6u l=0.18u ng=48
XHbn3 dn vcasb mb_n vss sg13_hv_nmos w=240u l=0.6u ng=24
XMbn4 mb_n gb_n vss vss sg13_lv_nmos w=81.6u l=0.18u ng=48
XHbn4 dn vcasb mb_n vss sg13_hv_nmos w=240u l=0.6u ng=24

* replicas, fed at the cascode drain
* The bias block feeds each replica at xa or xb and closes the loop to the
* LV gate through a level shift, so the cascode stays saturated and the LV
* drain sits where the output devices' drains sit.
XMra ra vga vss vss sg13_lv_nmos w=3.4u l=0.18u ng=2
XHra xa vcasa ra vss sg13_hv_nmos w=10u l=0.6u ng=1
XMrb rb vgb vss vss sg13_lv_nmos w=3.4u l=0.18u ng=2
XHrb xb vcasb rb vss sg13_hv_nmos w=10u l=0.6u ng=1

* segment off: replica gates grounded behind the bias resistors
XMaoff vga on_n vss vss sg13_lv_nmos w=2u l=0.13u
XMboff vgb b_on_n vss vss sg13_lv_nmos w=2u l=0.13u

* bias line and cascode decoupling
XCga vga vss cap_cmim w=50u l=50u
XCgb vgb vss cap_cmim w=50u l=50u
XCcasa vcasa vss cap_cmim w=56u l=56u
XCcasb vcasb vss cap_cmim w=56u l=56u
.ends tulip_core
