tulip-drive supply current in each mode and disabled
.include ../benches/fixture.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddl=1.2

* supplies, reference and logic ramp in 2 us, read from 18 to 20 us
.param tramp=2u early=16u late=18u tstop=20u cut=0
.csparam early={early} late={late} tstop={tstop}

* no drive, terminated ports
Rsp rfi_p 0 50
Rsn rfi_n 0 50
Rload out 0 50

* reference return
* With cut=1 this source takes the fixture's 100 uA straight back out of the
* iref pin, so the last run shows the disabled current without the reference.
Icut iref 0 dc {cut*100u} pwl(0 {up*cut*100u} {rise} {cut*100u})

.save v(vddh_b) v(vddl_b) i(vvddh) i(vvddl) v(iref)
.option method=gear reltol=1e-4

.control
let results = vector(24)
let k = 0

* HP, LP, disabled, disabled without the reference
repeat 4
  if k = 1
    alterparam mode=0
    reset
  end
  if k = 2
    alterparam mode=1
    alterparam en=0
    reset
  end
  if k = 3
    alterparam cut=1
    reset
  end
  save v(vddh_b) v(vddl_b) i(vvddh) i(vvddl) v(iref)
  tran 10n $&tstop 0 20n

  * supply currents and power over the late window
  let ih = -i(vvddh)
  let il = -i(vvddl)
  let pt = v(vddh_b)*ih + v(vddl_b)*il
  meas tran ihq avg ih from=$&late to=$&tstop
  meas tran ilq avg il from=$&late to=$&tstop
  meas tran ptq avg pt from=$&late to=$&tstop
  meas tran vrq avg v(iref) from=$&late to=$&tstop

  * the same power over the window before
  meas tran pte avg pt from=$&early to=$&late
  let results[6*k] = ihq
  let results[6*k+1] = ilq
  let results[6*k+2] = ptq
  let results[6*k+3] = ptq - pte
  let results[6*k+4] = vrq
  let k = k + 1
end

* HP and LP in mA and mW
let ihh = results[0]*1e3
let ilh = results[1]*1e3
let phh = results[2]*1e3
let dhh = results[3]*1e6
let ihl = results[6]*1e3
let ill = results[7]*1e3
let phl = results[8]*1e3
let dhl = results[9]*1e6
echo "ivddh_hp_ma = $&ihh"
echo "ivddl_hp_ma = $&ilh"
echo "p_hp_mw = $&phh"
echo "drift_hp_uw = $&dhh"
echo "ivddh_lp_ma = $&ihl"
echo "ivddl_lp_ma = $&ill"
echo "p_lp_mw = $&phl"
echo "drift_lp_uw = $&dhl"

* disabled in uA and uW, and the part that the reference draws
let iho = results[12]*1e6
let ilo = results[13]*1e6
let pho = results[14]*1e6
let dho = results[15]*1e9
let vro = results[16]
let ihr = (results[12] - results[18])*1e6
let ilr = (results[13] - results[19])*1e6
let phr = (results[14] - results[20])*1e6
let dhc = results[21]*1e9
echo "ivddh_off_ua = $&iho"
echo "ivddl_off_ua = $&ilo"
echo "p_off_uw = $&pho"
echo "drift_off_nw = $&dho"
echo "iref_off_v = $&vro"
echo "ivddh_off_ref_ua = $&ihr"
echo "ivddl_off_ref_ua = $&ilr"
echo "p_off_ref_uw = $&phr"
echo "drift_noref_nw = $&dhc"
.endc
.end
