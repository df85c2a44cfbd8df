tulip-drive core mirror ratios and half balance at the operating point
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddl=1.2

* replica feeds for 2.8 mA and 7.2 mA a half, plus the level-shift sink
.param isink=12.5u
.param ia={2.8m/56 + isink} ib={7.2m/96 + isink}
.csparam ib={ib} vddl={vddl}

Xdut inp inn dp dn vcasa vcasb xa xb vga vgb on_n b_on_n 0 tulip_core

* drains fed from vddh through 50 ohm and an ammeter each
Vdd vddh 0 dc {vdd}
Vsp vddh sp 0
Rlp sp dp 50
Vsn vddh sn 0
Rln sn dn 50

* cascode gates at 0.65 of vddh
* The core's own configuration holds the core alone, so ideal resistors stand
* in for tulip_cbias. The gates draw no DC, and 0.65 of vddh is the product's
* line at tt (2.16 V at 3.3 V), inside the 0.63 to 0.70 of vddh that the lines
* take over the corners.
Rca1 vddh vcasa 70k
Rca2 vcasa 0 130k
Rcb1 vddh vcasb 70k
Rcb2 vcasb 0 130k

* replica feeds, 140 kohm level shift and sink
Ia vddh xa dc {ia}
Rla xa vga 140k
Isa vga 0 dc {isink}
Ib vddh xb dc {ib}
Rlb xb vgb 140k
Isb vgb 0 dc {isink}

* both segments on
Von on_n 0 dc 0
Vbon b_on_n 0 dc 0

* differential drive through the coupling MIMs
Vip inp 0 dc 0 ac 0.5
Vin inn 0 dc 0 ac 0.5 180

.control
* both segments: DC and 915 MHz balance of the halves
op
let idp = i(vsp)
let idn = i(vsn)
let dc_bal = 20*log10(idp/idn)
echo "dc_balance_db = $&dc_bal"
ac lin 1 915meg 915meg
let ac_bal = db(mag(i(vsp))/mag(i(vsn)))
let bal = real(ac_bal)
echo "balance_db = $&bal"

* segment A alone, its feed and gate line as in LP mode
alter @ib[dc] = 0
alter @vbon[dc] = vddl
op
let ira = @ia[dc] - (v(xa) - v(vga))/140k
let ratio_a = (i(vsp) + i(vsn))/2/ira
echo "ratio_a = $&ratio_a"

* segment B alone
alter @ib[dc] = ib
alter @vbon[dc] = 0
alter @ia[dc] = 0
alter @von[dc] = vddl
op
let irb = @ib[dc] - (v(xb) - v(vgb))/140k
let ratio_b = (i(vsp) + i(vsn))/2/irb
echo "ratio_b = $&ratio_b"
.endc
.end
