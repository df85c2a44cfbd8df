tulip-drive imbalance and second harmonic at 7 dBm output
.include fixture.sp
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.param vdd=3.3 vddl=1.2

* drive at f, available power pdrv from the antiphase 50 ohm pair
.param freq=868e6 pdrv=-14 target=7 window=16
.csparam freq={freq} target={target} window={window}
Bsp srcp 0 V = sqrt(0.2)*pow(10, pdrv/20)*sin(2*pi*freq*time)
Bsn srcn 0 V = -sqrt(0.2)*pow(10, pdrv/20)*sin(2*pi*freq*time)
Rsp srcp rfi_p 50
Rsn srcn rfi_n 50
Rload out 0 50

* the halves' output currents are the channel currents of their cascodes
.save v(out) v(rfo_p) v(rfo_n)
.save @n.xdut.xcore.xhap.nsg13_hv_nmos[ids] @n.xdut.xcore.xhbp.nsg13_hv_nmos[ids]
.save @n.xdut.xcore.xhan.nsg13_hv_nmos[ids] @n.xdut.xcore.xhbn.nsg13_hv_nmos[ids]
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
echo "freq1_hz = 868e6" > mismatch_setup.txt
echo "freq2_hz = 915e6" >> mismatch_setup.txt
echo "measure_cycles = $&window" >> mismatch_setup.txt
echo "load_ohm = 50" >> mismatch_setup.txt
let pin = target - 21
let k = 0
let lastin = 0
let lastout = 0

* 868 MHz, then 915 MHz
repeat 2
  if k = 1
    alterparam freq=915e6
  end
  alterparam pdrv=$&pin
  reset
  let period = 1/freq
  let dt = period/64
  let tend = 80*period
  let tbeg = tend - window*period

  * find the drive for the target output
  .include drive_search.inc

  let ip = @n.xdut.xcore.xhap.nsg13_hv_nmos[ids] + @n.xdut.xcore.xhbp.nsg13_hv_nmos[ids]
  let in = @n.xdut.xcore.xhan.nsg13_hv_nmos[ids] + @n.xdut.xcore.xhbn.nsg13_hv_nmos[ids]
  let vp = v(rfo_p)
  let vn = v(rfo_n)
  linearize out ip in vp vn
  if k = 0
    wrdata mismatch_f1.txt out ip in vp vn
  end
  if k = 1
    wrdata mismatch_f2.txt out ip in vp vn
  end
  setplot tran1
  let k = k + 1
end
.endc
.end
