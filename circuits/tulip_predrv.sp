* tulip_predrv: resistively loaded differential pair with a flat tail
* The pair drives the output stage's gates, about 1.16 pF and 1.45 kohm a
* side with the limiter's shunt. No coil: rppd loads set the RF load, PMOS
* sources beside them carry about half the pair's DC current, and the tail
* follows the bias block's iref mirror, so it holds over temperature.
.subckt tulip_predrv gp gn dp dn vb ipk on_n vddl vss

* input pair, 37 um2 a side
XMp dp gp csp vss sg13_lv_nmos w=205.7u l=0.18u ng=121
XMn dn gn csn vss sg13_lv_nmos w=205.7u l=0.18u ng=121

* loads, about 200 ohm and 10 um wide for matching
* With the gates' 1.16 pF (150 ohm at 915 MHz) a side sees about 120 ohm.
* The HP gain at ss_hot is then 16.8 dB (sparam and compress runs of this
* revision).
XRlp vdp dp vss rppd w=10u l=7.5u
XRln vdp dn vss rppd w=10u l=7.5u

* load current sources, 1.3 to 1.9 mA a side
* They take about half the tail current off the loads, so the drains sit
* at 0.64 V (ss_hot, vddl 1.08 V) to 0.80 V (ff_cold, vddl 1.32 V), leaving
* room for about 0.25 V of swing each way above the pair's sources and
* below the sources' saturation.
XPlp dp pg vddl vddl sg13_lv_pmos w=160u l=0.5u ng=32
XPln dn pg vddl vddl sg13_lv_pmos w=160u l=0.5u ng=32

* load supply, filtered
* The loads return to their own node, about 20 ohm from vddl and decoupled
* to vss, so that the ground bounce of the common-mode trap current, which
* vddl does not follow through its bond wire, stays off the drains as
* common mode.
XRf vddl vdp vss rppd w=40u l=3u

* split tail, 53 fingers a side, 2.8 mA (ss_cold) to 4.3 mA (ff_cold) a side
* at each corner's supplies
* The pair is degenerated between its sources, so it stays close to linear
* until one side takes the whole of both tails, and then limits.
XMtp csp gt vss vss sg13_lv_nmos w=265u l=0.5u ng=53
XMtn csn gt vss vss sg13_lv_nmos w=265u l=0.5u ng=53
XRdeg csp csn vss rppd w=20u l=5.75u

* gate bias, a pair finger over a tail's drop
XMr vb vb sr vss sg13_lv_nmos w=1.7u l=0.18u
XRs sr vss vss rppd w=1u l=31u

* references from the bias block's 6.25 uA, which iref sets
* M2 mirrors 50 uA into P2, P3 copies it five times into the tail's diode
* N3, and the tail copies N3 13.25 times. M4 mirrors 37.5 uA into P4, whose
* gate line sets the load sources at about 45 times that. A PTAT tail fell
* at -40 C, where ss_cold with vddl 1.08 V needs it most.
XM1 ipk ipk vss vss sg13_lv_nmos w=100u l=1u ng=10
XM2 p2 ipk vss vss sg13_lv_nmos w=800u l=1u ng=80
XP2 p2 p2 vddl vddl sg13_lv_pmos w=4u l=0.5u
XP3 gt p2 vddl vddl sg13_lv_pmos w=20u l=0.5u ng=5
XN3 gt gt vss vss sg13_lv_nmos w=20u l=0.5u ng=4
XM4 pg ipk vss vss sg13_lv_nmos w=600u l=1u ng=60
XP4 pg pg vddl vddl sg13_lv_pmos w=5u l=0.5u

* off: tail gate grounded
XMoff gt on_n vss vss sg13_lv_nmos w=4u l=0.13u

* load and vddl decoupling, the vddl half damped
* Undamped, 19 pF on vddl resonates with the vddl and vss bond wires near
* 1 GHz, and at ff_cold large drive pumped it until the stage collapsed.
XCd vdp vss cap_cmim w=80u l=80u
XCd2 vddl vdmp cap_cmim w=80u l=80u
XRd vdmp vss vss rppd w=40u l=1.2u
.ends tulip_predrv
