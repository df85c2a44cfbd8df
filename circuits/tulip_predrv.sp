* tulip_predrv: degenerated common-source pair
.subckt tulip_predrv gp gn dp dn vb on vddl vss

* input pair, 37 um2 a side for matching, 2.6 mA a side
XMp dp gp sp vss sg13_lv_nmos w=205.7u l=0.18u ng=121
XMn dn gn sn vss sg13_lv_nmos w=205.7u l=0.18u ng=121

* degeneration, 6 ohm with the enable switch
XRsp sp swp vss rppd w=40u l=0.5u
XRsn sn swn vss rppd w=40u l=0.5u
XMep swp on vss vss sg13_lv_nmos w=400u l=0.13u ng=40
XMen swn on vss vss sg13_lv_nmos w=400u l=0.13u ng=40

* loads, 150 ohm and 10 um wide for matching
XRlp vddl dp vss rppd w=10u l=5.5u
XRln vddl dn vss rppd w=10u l=5.5u

* differential swing clamp
* The two diodes start to conduct near 0.6 V between the drains, which holds
* the output stage's gate drive, and so its drain swing, to about 1.3 V peak
* past compression. A bias-current cutoff alone does not, because under
* large drive the pair's average current rises and its drains sink.
XMcp dp dp dn vss sg13_lv_nmos w=10u l=0.13u
XMcn dn dn dp vss sg13_lv_nmos w=10u l=0.13u

* replica diode, one finger at 25 uA from ipre
XMr vb vb vss vss sg13_lv_nmos w=1.7u l=0.18u

* vddl decoupling
XCd vddl vss cap_cmim w=80u l=80u
XCd2 vddl vss cap_cmim w=80u l=80u
.ends tulip_predrv
