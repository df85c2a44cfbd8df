tulip-drive DC power at 1 dBm output in each mode
.include fixture.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddl=1.2

* drive at 915 MHz, available power pdrv from the antiphase 50 ohm pair
.param freq=915e6 pdrv=-21 target=1
.csparam freq={freq} target={target}
Bsp srcp 0 V = sqrt(0.2)*pow(10, pdrv/20)*sin(2*pi*freq*time)
Bsn srcn 0 V = -sqrt(0.2)*pow(10, pdrv/20)*sin(2*pi*freq*time)
Rsp srcp rfi_p 50
Rsn srcn rfi_n 50
Rload out 0 50

.save v(out) v(vddh_b) v(vddl_b) i(vvddh) i(vvddl)
.save @n.xdut.xpredrv.xmp.nsg13_lv_nmos[ids] @n.xdut.xpredrv.xmn.nsg13_lv_nmos[ids]
.option method=gear reltol=1e-4

.control
let period = 1/freq
let dt = period/64
let tend = 80*period
let tbeg = 64*period
let results = vector(8)
let k = 0
let lastin = 0
let lastout = 0

* high-power mode first, then low power
repeat 2
  if k = 1
    alterparam mode=0
  end
  let pin = target - 21 + 9*k
  alterparam pdrv=$&pin
  reset

  * find the drive for the target output
  .include drive_search.inc

  * DC power over the last 16 cycles
  let ph = v(vddh_b)*(-i(vvddh))
  let pl = v(vddl_b)*(-i(vvddl))
  meas tran phdc avg ph from=$&tbeg to=$&tend
  meas tran pldc avg pl from=$&tbeg to=$&tend
  let results[4*k] = phdc*1e3
  let results[4*k+1] = pldc*1e3
  let results[4*k+2] = lastin
  let ipre = @n.xdut.xpredrv.xmp.nsg13_lv_nmos[ids]
  let iprn = @n.xdut.xpredrv.xmn.nsg13_lv_nmos[ids]
  meas tran iprep min ipre from=$&tbeg to=$&tend
  meas tran ipren min iprn from=$&tbeg to=$&tend
  let results[4*k+3] = 1e3*min(iprep, ipren)
  let k = k + 1
end

let php = results[0]
let plp = results[1]
let pinh = results[2]
let phl = results[4]
let pll = results[5]
let pinl = results[6]
let prelp = results[7]
let ptotal_hp = php + plp
let ptotal_lp = phl + pll
let ratio = ptotal_lp/ptotal_hp
echo "ratio = $&ratio"
echo "p_hp_mw = $&ptotal_hp"
echo "p_lp_mw = $&ptotal_lp"
echo "vddh_hp_mw = $&php"
echo "vddl_hp_mw = $&plp"
echo "vddh_lp_mw = $&phl"
echo "vddl_lp_mw = $&pll"
echo "pin_hp_dbm = $&pinh"
echo "pin_lp_dbm = $&pinl"
echo "predrv_min_lp_ma = $&prelp"
.endc
.end
