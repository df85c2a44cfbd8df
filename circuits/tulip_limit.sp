* tulip_limit: drain swing limiter
* The swing that a cascode can take at cut-off is about its source voltage
* there, which the replica below copies from the cascode line. Each drain's
* trough is compared with a fixed share of that voltage, and past it a PMOS
* across the pre-driver's outputs shunts the drive. Acting on the outputs
* gives the loop no dead zone, so it settles within a drive step.
.subckt tulip_limit dp dn vcas outp outn ipk vddh vddl vss

* cascode source replica, 5 uA through one cascode finger
XHs vddh vcas srep vss sg13_hv_nmos w=10u l=0.6u

* divider: sense bias at 0.45 of srep, reference tap at 0.19
* The taps' difference over the sense division (0.38) puts the threshold at
* 0.69 of srep. The trough followers conduct in short pulses and the
* reference follower steadily, which adds about 0.4 V, so the swing is held
* near 1.05 V a drain at 3.0 V and 1.25 V at 3.6 V.
XR1 srep gbias vss rppd w=0.5u l=318u
XR2 gbias rfl vss rppd w=0.5u l=152u
XR3 rfl vss vss rppd w=0.5u l=107u

* drain sense, 80 fF over 121 fF, biased through 100 kohm
XCcp dp gpk cap_cmim w=7.3u l=7.3u
XCgp gpk vss cap_cmim w=9u l=9u
XRgp gpk gbias vss rppd w=0.5u l=192u
XCcn dn gnk cap_cmim w=7.3u l=7.3u
XCgn gnk vss cap_cmim w=9u l=9u
XRgn gnk gbias vss rppd w=0.5u l=192u

* pull-up reference, 5 uA from the pre-driver's reference diode
XNu pu ipk vss vss sg13_lv_nmos w=80u l=1u ng=8
XPu pu pu vddl vddl sg13_lv_pmos w=2u l=0.5u

* trough followers, 20 uA pull-up, 0.18 pF hold
* The followers' wells sit on their sources, so no body effect separates them
* from the reference follower.
XFp vss gpk mn mn sg13_lv_pmos w=8u l=0.18u
XFn vss gnk mn mn sg13_lv_pmos w=8u l=0.18u
XUm mn pu vddl vddl sg13_lv_pmos w=8u l=0.5u
XCm mn vss cap_cmim w=11u l=11u

* reference follower, matched
XFr vss rfl mr mr sg13_lv_pmos w=8u l=0.18u
XUr mr pu vddl vddl sg13_lv_pmos w=8u l=0.5u
XCr mr vss cap_cmim w=11u l=11u

* comparator, 20 uA tail
XTc cs ipk vss vss sg13_lv_nmos w=320u l=1u ng=32
XCa da mn cs vss sg13_lv_nmos w=8u l=0.5u
XCb db mr cs vss sg13_lv_nmos w=8u l=0.5u
XPa da da vddl vddl sg13_lv_pmos w=8u l=0.5u
XPb db db vddl vddl sg13_lv_pmos w=8u l=0.5u
XPa2 x da vddl vddl sg13_lv_pmos w=8u l=0.5u
XPb2 y db vddl vddl sg13_lv_pmos w=8u l=0.5u
XNy y y vss vss sg13_lv_nmos w=4u l=1u
XNx x y vss vss sg13_lv_nmos w=4u l=1u

* output held near the shunt's threshold
* x rests 0.15 V above a PMOS diode's gate (7.5 kohm at 20 uA), just short of
* turning the shunt on, and 1 pF sets the loop's bandwidth near 20 MHz.
XNq pq ipk vss vss sg13_lv_nmos w=80u l=1u ng=8
XPq pq pq vddl vddl sg13_lv_pmos w=2u l=0.5u
XCq pq vddl cap_cmim w=20u l=20u
XRx x pq vss rppd w=1u l=28u
XCx x vss cap_cmim w=26u l=26u

* shunt across the pre-driver's outputs, about 200 ohm fully on
XPs outp x outn vddl sg13_lv_pmos w=40u l=0.13u ng=8
.ends tulip_limit
