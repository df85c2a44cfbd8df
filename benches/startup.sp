tulip-drive bias start-up from a supply ramp
.include fixture.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddl=1.2

* both supplies, the reference and the logic ramp from zero in 10 us
.param tramp=10u
.csparam tramp={tramp}

* no drive, terminated ports
Rsp rfi_p 0 50
Rsn rfi_n 0 50
Rload out 0 50

* each half's drain current: every element of the output network at its drain
.save v(vddh_b) v(vddl_b) i(vvddh) i(vvddl) v(iref)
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
echo "quiet_start_s = 58e-6" > startup_setup.txt
echo "quiet_stop_s = 62e-6" >> startup_setup.txt
set currents = ( @r.xdut.xomatch.xld.r1[i] @c.xdut.xomatch.xld.c1[i] @r.xdut.xomatch.xcop.r1[i] )
set currents = ( $currents @r.xdut.xomatch.xc2p.r1[i] @r.xdut.xomatch.xcsp.r1[i] )
set currents = ( $currents @r.xdut.xomatch.xld.r2[i] @c.xdut.xomatch.xld.c2[i] @r.xdut.xomatch.xcon.r1[i] )
set currents = ( $currents @r.xdut.xomatch.xc2n.r1[i] @r.xdut.xomatch.xcsn.r1[i] )
set currents = ( $currents @r.xdut.xlimit.xccp.r1[i] @r.xdut.xlimit.xccn.r1[i] )
tran 10n 62u 0 20n

* output-stage current from vddh, which also carries the 50 uA divider
let ih = -i(vvddh)
let il = -i(vvddl)
meas tran ih60 find ih at=60u
meas tran ion when ih=1m cross=1
let t90 = 0.9*tramp
let dev = abs(ih/ih60 - 1)
meas tran tlast when dev=0.02 cross=last
let settle = (tlast - t90 + 0*ion)*1e6
if settle < 0
  let settle = 0
end

* idle power from the end of the same transient
let ph = v(vddh_b)*ih
let pl = v(vddl_b)*il
meas tran phq avg ph from=58u to=62u
meas tran plq avg pl from=58u to=62u
let pq = (phq + plq)*1e3
let ihq = ih60*1e3
let phm = phq*1e3
let plm = plq*1e3
echo "settle_us = $&settle"
echo "pq_mw = $&pq"
echo "vddh_ma = $&ihq"
echo "vddh_mw = $&phm"
echo "vddl_mw = $&plm"

* drain currents and the reference pin at the end of the ramp, high power
linearize iref $currents
wrdata startup_hp.txt iref $currents

* the same ramp in low power, where segment A alone draws drain current
alterparam mode=0
reset
tran 10n 62u 0 20n
linearize iref $currents
wrdata startup_lp.txt iref $currents
.endc
.end
