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

* wide: S-parameters for the stability factors
sp dec 40 10Meg 10G
set wr_singlescale
set wr_vecnames
set numdgt=15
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
