tulip-drive imbalance and second harmonic at 7 dBm output
.include fixture.sp
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.param vdd=3.3 vddl=1.2

* drive at f, available power pdrv from the antiphase 50 ohm pair
* The search runs short transients, and the drive it finds then runs for
* hold periods, so that the slow bias lines settle before the window.
.param freq=868e6 pdrv=-14 target=7 window=16 search=48 hold=192
.csparam freq={freq} target={target} window={window} search={search} hold={hold}
Bsp srcp 0 V = sqrt(0.2)*pow(10, pdrv/20)*sin(2*pi*freq*time)
Bsn srcn 0 V = -sqrt(0.2)*pow(10, pdrv/20)*sin(2*pi*freq*time)
Rsp srcp rfi_p 50
Rsn srcn rfi_n 50
Rload out 0 50

* each half's output current: every element of the output network at its drain
* These sum to the core's port current and keep their names when the core is
* extracted. The post-processor checks the list against the netlist.
.save v(out) v(rfo_p) v(rfo_n)
.save @r.xdut.xomatch.xld.r1[i] @c.xdut.xomatch.xld.c1[i] @r.xdut.xomatch.xcop.r1[i]
.save @r.xdut.xomatch.xc2p.r1[i] @r.xdut.xomatch.xcsp.r1[i]
.save @r.xdut.xomatch.xld.r2[i] @c.xdut.xomatch.xld.c2[i] @r.xdut.xomatch.xcon.r1[i]
.save @r.xdut.xomatch.xc2n.r1[i] @r.xdut.xomatch.xcsn.r1[i]
.save @r.xdut.xlimit.xccp.r1[i] @r.xdut.xlimit.xccn.r1[i]
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
echo "freq1_hz = 868e6" > mismatch_setup.txt
echo "freq2_hz = 915e6" >> mismatch_setup.txt
echo "measure_cycles = $&window" >> mismatch_setup.txt
echo "load_ohm = 50" >> mismatch_setup.txt
set currents = ( @r.xdut.xomatch.xld.r1[i] @c.xdut.xomatch.xld.c1[i] @r.xdut.xomatch.xcop.r1[i] )
set currents = ( $currents @r.xdut.xomatch.xc2p.r1[i] @r.xdut.xomatch.xcsp.r1[i] )
set currents = ( $currents @r.xdut.xomatch.xld.r2[i] @c.xdut.xomatch.xld.c2[i] @r.xdut.xomatch.xcon.r1[i] )
set currents = ( $currents @r.xdut.xomatch.xc2n.r1[i] @r.xdut.xomatch.xcsn.r1[i] )
set currents = ( $currents @r.xdut.xlimit.xccp.r1[i] @r.xdut.xlimit.xccn.r1[i] )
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
  let tend = search*period
  let tbeg = tend - window*period

  * find the drive for the target output
  .include drive_search.inc

  * hold the drive found
  let tend = hold*period
  tran $&dt $&tend 0 $&dt
  let vp = v(rfo_p)
  let vn = v(rfo_n)
  linearize out vp vn $currents
  if k = 0
    wrdata mismatch_f1.txt out vp vn $currents
  end
  if k = 1
    wrdata mismatch_f2.txt out vp vn $currents
  end
  setplot tran1
  let k = k + 1
end
.endc
.end
