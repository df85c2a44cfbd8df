* tulip-drive bench fixture
* The deck drives rfi_p and rfi_n and loads the balun port out. Supplies,
* reference and logic ramp from zero over tramp when it is not zero.
* hp steps to hpnext over 1 ns at hpedge. The default edge lies far past the
* end of every transient and keeps the level, so hp stays static there.
.include ../circuits/tulip_top.sp

.param mode=1 en=1 tramp=0
.param hp={mode} rise={max(tramp, 1n)} up={tramp == 0 ? 1 : 0}
.param hpedge=1 hpnext={hp} hpat={max(hpedge, 2*rise)}

Xdut rfi_p rfi_n rfo_p rfo_n vddh_c vddl_c vss_c iref en_c hp_c tulip_top

* board supplies and bond wires
Vvddh vddh_b 0 dc {vdd} pwl(0 {up*vdd} {rise} {vdd})
Vvddl vddl_b 0 dc {vddl} pwl(0 {up*vddl} {rise} {vddl})
Lwh1 vddh_b wh1 1n
Rwh1 wh1 vddh_c 0.1
Lwh2 vddh_b wh2 1n
Rwh2 wh2 vddh_c 0.1
Lwl vddl_b wl 1n
Rwl wl vddl_c 0.1
Lws1 vss_c ws1 1n
Rws1 ws1 0 0.1
Lws2 vss_c ws2 1n
Rws2 ws2 0 0.1
Lws3 vss_c ws3 1n
Rws3 ws3 0 0.1
Lws4 vss_c ws4 1n
Rws4 ws4 0 0.1

* reference current, 100 uA with 1 Mohm
Iref 0 iref dc 100u pwl(0 {up*100u} {rise} 100u)
Rref iref 0 1Meg

* static logic through 1 kohm
Ven en_s 0 dc {en*vddl} pwl(0 {up*en*vddl} {rise} {en*vddl})
Ren en_s en_c 1k
Vhp hp_s 0 dc {hp*vddl} pwl(0 {up*hp*vddl} {rise} {hp*vddl} {hpat} {hp*vddl} {hpat + 1n} {hpnext*vddl})
Rhp hp_s hp_c 1k

* output bond wires
Lwop rfo_p wop 1n
Rwop wop bp 0.1
Lwon rfo_n won 1n
Rwon won bn 0.1

* lattice balun, 100 ohm differential to 50 ohm at 892 MHz, coils of Q 11.2
Lb1 bp lb1 12.6n
Rb1 lb1 out 6.31
Cb1 bn out 2.52p
Cb2 bp 0 2.52p
Lb2 bn lb2 12.6n
Rb2 lb2 0 6.31
