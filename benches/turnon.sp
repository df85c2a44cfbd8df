tulip-drive drive turn-on and mode change at 915 MHz
.include fixture.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.6 vddl=1.2

* drive level, 6 dB past the largest HP input 1 dB point at vddh 3.6 V
* The 1 dB points are pin1db_dbm of the compress bench at vdd=3.6 with each
* corner's vddl in single-corner runs of the revision with the coupled drain
* coil pair and the resistive pre-driver: -9.36 at ff_cold and -7.04 dBm at
* ff_hot with the limiter as it stands, and -5.67 at ss_cold and -4.55 dBm at
* ss_hot with a reference 0.05 V of drain swing higher (tt was not run). At
* vddh 3.0 V the same change moved ss_hot's point by 0.02 dB. ss_hot's
* -4.55 dBm plus 6 dB is rounded up to 2 dBm, so the drive errs high.
.param pdrv=2

* timing in cycles of freq, the mode change's hold in seconds
* Trapezoidal steps of 40 points a cycle at reltol 1e-3 were compared with gear
* at 64 points and reltol 1e-4 at ff_cold only, with the earlier drive of
* -1.8 dBm: every stress peak within 5 mV
* (4.5 mV at the hv gate peak), the same settling times (mode change 558
* against 555 ns), the output within 0.016 dB, in 5.1 against 14.1 minutes.
* At 32 points the transient can stop (timestep too small) at the flat
* supplies' 1 ns corner, with hp static.
* The output settles within 20 cycles in the 3.0 and 3.3 V holds at every
* corner, so 50 cycles leave the 20-cycle steady window and a margin.
* One spare cycle ends every transient, because linearize can drop the last
* sample and the last measured cycle must lie wholly inside the data.
.param freq=915e6 points=40 lead=12 hold=200 modehold=2u supplyhold=50 spare=1
.csparam freq={freq} points={points} lead={lead} hold={hold} modehold={modehold}
.csparam supplyhold={supplyhold} spare={spare} pdrv={pdrv}

* drive from zero to pdrv over ramp cycles at the end of the lead
* The sign-off switches it on within one cycle. make turnon-ramp sets a longer
* linear ramp of the amplitude, which must end well inside the hold.
.param ramp=1
.func envelope() {min(max((time*freq - lead)/ramp, 0), 1)}
Bsp srcp 0 V = sqrt(0.2)*pow(10, pdrv/20)*envelope()*sin(2*pi*freq*time)
Bsn srcn 0 V = -sqrt(0.2)*pow(10, pdrv/20)*envelope()*sin(2*pi*freq*time)
Rsp srcp rfi_p 50
Rsn srcn rfi_n 50
Rload out 0 50

.option method=trap reltol=1e-3

.control
let dt = 1/(freq*points)
let tedge = (lead + hold)/freq

* setup for the post-processor
echo "freq_hz = $&freq" > turnon_setup.txt
echo "lead_cycles = $&lead" >> turnon_setup.txt
echo "hold_cycles = $&hold" >> turnon_setup.txt
echo "mode_hold_s = $&modehold" >> turnon_setup.txt
echo "supply_hold_cycles = $&supplyhold" >> turnon_setup.txt
echo "pin_dbm = $&pdrv" >> turnon_setup.txt
echo "load_ohm = 50" >> turnon_setup.txt
set wr_singlescale
set wr_vecnames
set numdgt=15

* cascode sources at cut-off, the lowest of which sets the rating
set replicas = ( xdut.xlimit.srep )

* probed bias and limiter nodes
set probes = ( out xdut.dp xdut.dn vddh_c xdut.vcasa xdut.vcasb xdut.vga xdut.vgb xdut.xlimit.x )
set columns = ( out drain_p drain_n supply line_a line_b gate_a gate_b shunt_gate )

* list the nets of every kit transistor in the netlists of this run
* As in the compress bench, sourcing the list makes an empty circuit, which
* remcirc removes again.
set stress_nets = ( )
shell python3 $ROOT/scripts/tulip_netlist.py run.sp stress_nets.cmd
source stress_nets.cmd
remcirc

* HP turn-on, then LP turn-on and the change to HP
let k = 0
repeat 2
  if k = 1
    alterparam mode=0
    alterparam hpnext=1
    alterparam hpedge=$&tedge
    reset
  end
  save $probes $replicas $stress_nets
  let tstop = (lead + hold + spare)/freq
  if k = 1
    let tstop = tedge + modehold + spare/freq
  end
  tran $&dt $&tstop 0 $&dt

  * void a transient that stopped short, which linearize would stretch to tstop
  let reached = time[length(time) - 1]
  if reached < tstop - dt
    echo "Error: the transient stops at $&reached s, short of $&tstop s"
  end

  let drain_p = v(xdut.dp)
  let drain_n = v(xdut.dn)
  let supply = v(vddh_c)
  let line_a = v(xdut.vcasa)
  let line_b = v(xdut.vcasb)
  let gate_a = v(xdut.vga)
  let gate_b = v(xdut.vgb)
  let shunt_gate = v(xdut.xlimit.x)
  linearize $columns $replicas $stress_nets
  if k = 0
    wrdata turnon_hp.txt $columns $stress_nets
    wrdata turnon_hp_replica.txt $replicas
  end
  if k = 1
    wrdata turnon_lp.txt $columns $stress_nets
    wrdata turnon_lp_replica.txt $replicas
  end
  let k = k + 1
end

* short HP holds at the lower supplies
alterparam mode=1
alterparam hpnext=1
alterparam hpedge=1
let k = 0
repeat 2
  if k = 0
    alterparam vdd=3.0
  end
  if k = 1
    alterparam vdd=3.3
  end
  reset
  save $probes $replicas
  let tstop = (lead + supplyhold + spare)/freq
  tran $&dt $&tstop 0 $&dt

  * void a transient that stopped short, which linearize would stretch to tstop
  let reached = time[length(time) - 1]
  if reached < tstop - dt
    echo "Error: the transient stops at $&reached s, short of $&tstop s"
  end

  let drain_p = v(xdut.dp)
  let drain_n = v(xdut.dn)
  let supply = v(vddh_c)
  let line_a = v(xdut.vcasa)
  let line_b = v(xdut.vcasb)
  let gate_a = v(xdut.vga)
  let gate_b = v(xdut.vgb)
  let shunt_gate = v(xdut.xlimit.x)
  linearize $columns $replicas
  if k = 0
    wrdata turnon_3v0.txt $columns
    wrdata turnon_3v0_replica.txt $replicas
  end
  if k = 1
    wrdata turnon_3v3.txt $columns
    wrdata turnon_3v3_replica.txt $replicas
  end
  let k = k + 1
end
.endc
.end
