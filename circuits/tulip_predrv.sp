* tulip_predrv: differential pair with a PTAT tail
.subckt tulip_predrv gp gn dp dn vb ipk on_n vddl vss

* input pair, 37 um2 a side
XMp dp gp csp vss sg13_lv_nmos w=205.7u l=0.18u ng=121
XMn dn gn csn vss sg13_lv_nmos w=205.7u l=0.18u ng=121

* loads, 300 ohm and 10 um wide for matching
* Each rppd load has a 20 nH coil across it, which carries the DC current
* and tunes out the output stage's input capacitance. A resistor alone drops
* the pair's drains by its share of the tail current and leaves too little
* swing at 1.08 V.
XRlp vdp dp vss rppd w=10u l=11.5u
XRln vdp dn vss rppd w=10u l=11.5u
XLlp vdp dp vss tulip_coil l=20n
XLln vdp dn vss tulip_coil l=20n

* load supply, filtered
* The loads return to their own node, 40 ohm from vddl and decoupled to vss,
* so that the ground bounce of the common-mode trap current, which vddl does
* not follow through its bond wire, stays off the drains as common mode.
* Returned to vddl itself, it unbalanced the halves by 1 dB at 868 MHz.
XRf vddl vdp vss rppd w=40u l=6u

* split tail, 53 fingers a side
* The pair is degenerated between its sources, so it stays close to linear
* until one side takes the whole of both tails, and then limits.
XMtp csp gt vss vss sg13_lv_nmos w=265u l=0.5u ng=53
XMtn csn gt vss vss sg13_lv_nmos w=265u l=0.5u ng=53
XRdeg csp csn vss rppd w=20u l=5.75u

* gate bias, a pair finger over a tail's drop
XMr vb vb sr vss sg13_lv_nmos w=1.7u l=0.18u
XRs sr vss vss rppd w=1u l=31u

* PTAT tail reference
* The tail is a PTAT current, the gate-voltage step of two weak-inversion
* devices at 1 to 8 density over an rppd like the loads, so the pair's gain
* holds up at the hot corners. It is sized for the weakest corner, and
* tulip_limit shunts the outputs wherever the drains would swing too far.
XM1 ipk ipk vss vss sg13_lv_nmos w=100u l=1u ng=10
XM2 p2 ipk s2 vss sg13_lv_nmos w=800u l=1u ng=80
XR2 s2 vss vss rppd w=1u l=19u
XP2 p2 p2 vddl vddl sg13_lv_pmos w=2u l=1u
XP3 gt p2 vddl vddl sg13_lv_pmos w=26u l=1u ng=13
XN3 gt gt vss vss sg13_lv_nmos w=20u l=0.5u ng=4

* off: tail gate grounded
XMoff gt on_n vss vss sg13_lv_nmos w=4u l=0.13u

* load and vddl decoupling, the vddl half damped
* Undamped, 19 pF on vddl resonates with the vddl and vss bond wires near
* 1 GHz, and at ff_cold large drive pumped it until the stage collapsed.
XCd vdp vss cap_cmim w=80u l=80u
XCd2 vddl vdmp cap_cmim w=80u l=80u
XRd vdmp vss vss rppd w=40u l=1.2u
.ends tulip_predrv
