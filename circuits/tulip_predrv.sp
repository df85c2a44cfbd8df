* tulip_predrv: differential pair with a tracking drive bound
.subckt tulip_predrv gp gn dp dn vb ipk on_n vddl vss

* input pair, 37 um2 a side
XMp dp gp csp vss sg13_lv_nmos w=205.7u l=0.18u ng=121
XMn dn gn csn vss sg13_lv_nmos w=205.7u l=0.18u ng=121

* loads, 150 ohm and 10 um wide for matching
XRlp vddl dp vss rppd w=10u l=5.5u
XRln vddl dn vss rppd w=10u l=5.5u

* split tail, 53 fingers a side at 50 uA
* The pair is degenerated between its sources, so it stays close to linear
* until one side takes the whole of both tails, and then limits sharply.
XMtp csp gt vss vss sg13_lv_nmos w=265u l=0.5u ng=53
XMtn csn gt vss vss sg13_lv_nmos w=265u l=0.5u ng=53
XRdeg csp csn vss rppd w=20u l=3u

* gate bias, a pair finger over a tail's drop
XMr vb vb sr vss sg13_lv_nmos w=1.7u l=0.18u
XRs sr vss vss rppd w=1u l=31u

* drive bound
* The pair saturates at its tail current times its load. The tail copies
* the gate-voltage step of an output finger from bias to peak density
* (1 to 6 times, XM2 against XM1) over an rppd like the loads, so the
* output stage's gate swing, and with it the peak drain current, follows
* the output devices over process and temperature.
XM1 ipk ipk vss vss sg13_lv_nmos w=1.7u l=0.18u
XM2 p2 ipk s2 vss sg13_lv_nmos w=13.6u l=0.18u ng=8
XR2 s2 vss vss rppd w=2u l=22u
XP2 p2 p2 vddl vddl sg13_lv_pmos w=8u l=1u ng=4
XP3 gt p2 vddl vddl sg13_lv_pmos w=32u l=1u ng=16
XN3 gt gt vss vss sg13_lv_nmos w=20u l=0.5u ng=4

* off: tail gate grounded
XMoff gt on_n vss vss sg13_lv_nmos w=4u l=0.13u

* vddl decoupling
XCd vddl vss cap_cmim w=80u l=80u
XCd2 vddl vss cap_cmim w=80u l=80u
.ends tulip_predrv
