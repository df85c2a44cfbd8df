tulip-drive gain and input match from 0.3 to 3 GHz, both modes
.include ../benches/fixture.sp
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
set wr_singlescale
set wr_vecnames
set numdgt=15
let k = 0

* high-power mode first, then low power
repeat 2
  if k = 1
    alterparam mode=0
    reset
  end
  sp lin 271 300Meg 3G
  let s11_re = real(S_1_1)
  let s11_im = imag(S_1_1)
  let s21_re = real(S_2_1)
  let s21_im = imag(S_2_1)
  let s21db = db(S_2_1)
  meas sp g868 find s21db at=868Meg
  meas sp g915 find s21db at=915Meg
  if k = 0
    wrdata sheet_sparam_hp.txt s11_re s11_im s21_re s21_im
    echo "gain_868_hp_db = $&g868"
    echo "gain_915_hp_db = $&g915"
  end
  if k = 1
    wrdata sheet_sparam_lp.txt s11_re s11_im s21_re s21_im
    echo "gain_868_lp_db = $&g868"
    echo "gain_915_lp_db = $&g915"
  end
  let k = k + 1
end
.endc
.end
