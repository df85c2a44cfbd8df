tulip-drive small-signal S-parameters
.include fixture.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddl=1.2

* differential input port, 100 ohm, through an ideal centre-tapped balun
Vport pd 0 dc 0 ac 1 portnum 1 z0 100
Vsp xp rfi_p 0
Vsn xn rfi_n 0
Ep xp ct pd 0 0.5
En ct xn pd 0 0.5
Rct ct 0 25
Fp pd 0 Vsp 0.5
Fn pd 0 Vsn -0.5

* balun port, 50 ohm
Vout out 0 dc 0 ac 0 portnum 2 z0 50

* output network alone, driven in antiphase at its drains, into a copy of the
* fixture's output bond wires and balun: the share of the drains' power that
* reaches the balun port. A test in tests/test_sparam.py holds the copy to
* the fixture. The supply pin returns through the two vddh bond wires in
* parallel and the ground pin through the four vss ones.
.subckt fixture_load rfo_p rfo_n out
Lwop rfo_p wop 1n
Rwop wop bp 0.1
Lwon rfo_n won 1n
Rwon won bn 0.1
Lb1 bp lb1 12.6n
Rb1 lb1 out 6.31
Cb1 bn out 2.52p
Cb2 bp 0 2.52p
Lb2 bn lb2 12.6n
Rb2 lb2 0 6.31
.ends fixture_load
Xnet ndp ndn nop non nvh nvs tulip_omatch
Xnload nop non nout fixture_load
Rnout nout 0 50
Lnvh nvh nvh1 0.5n
Rnvh nvh1 0 0.05
Lnvs nvs nvs1 0.25n
Rnvs nvs1 0 0.025
Vndp ndp 0 dc 0 ac 0.5
Vndn ndn 0 dc 0 ac 0.5 180

.option num_threads=1
.control
* band: gain and input match
sp lin 59 865Meg 923Meg
let s11db = db(S_1_1)
let s21db = db(S_2_1)
meas sp s11max max s11db
meas sp g868 find s21db at=868Meg
meas sp g915 find s21db at=915Meg
let gain = g868
if g915 < g868
  let gain = g915
end
echo "gain_db = $&gain"
echo "gain_868_db = $&g868"
echo "gain_915_db = $&g915"
echo "s11_max_db = $&s11max"

* output network from 868 to 915 MHz in 1 MHz steps: the standalone copy's drain voltages and source
* currents and its port voltage, and the whole circuit's drain voltages
ac lin 48 868Meg 915Meg
set wr_singlescale
set wr_vecnames
set numdgt=15
let vdp_re = real(v(ndp))
let vdp_im = imag(v(ndp))
let vdn_re = real(v(ndn))
let vdn_im = imag(v(ndn))
let idp_re = real(i(vndp))
let idp_im = imag(i(vndp))
let idn_re = real(i(vndn))
let idn_im = imag(i(vndn))
let vout_re = real(v(nout))
let vout_im = imag(v(nout))
let dp_re = real(v(xdut.dp))
let dp_im = imag(v(xdut.dp))
let dn_re = real(v(xdut.dn))
let dn_im = imag(v(xdut.dn))
wrdata network.txt vdp_re vdp_im vdn_re vdn_im idp_re idp_im idn_re idn_im vout_re vout_im dp_re dp_im dn_re dn_im

* wide: S-parameters for the stability factors
sp dec 40 10Meg 10G
let s11_re = real(S_1_1)
let s11_im = imag(S_1_1)
let s12_re = real(S_1_2)
let s12_im = imag(S_1_2)
let s21_re = real(S_2_1)
let s21_im = imag(S_2_1)
let s22_re = real(S_2_2)
let s22_im = imag(S_2_2)
wrdata sparam_wide.txt s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im
.endc
.end
