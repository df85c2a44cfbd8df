tulip-drive compression sweep at 915 MHz
.include fixture.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddl=1.2

* sweep: a lead-in at step 0, coarse steps, then 1 dB steps up to ptop
* Far below compression the gain is flat, so coarse steps lose nothing there.
* The fine steps start low enough to hold the 1 dB point at any corner.
* Each step ends in two windows of window cycles. The figures are read over
* both, and the change between them shows whether the step has settled.
.param freq=915e6 points=40 lead=10 cycles=24 window=4
.param pstart=-42 coarse=4 ncoarse=7 pstep=1 ptop=6
.param steps={ncoarse + 1 + floor((ptop - pstart - coarse*ncoarse)/pstep + 0.5)}

* stress: LP and disabled sweeps, only at the top supply
* LP has its own table up to 6 dB past its own 1 dB point, which lies about
* 5 dB above the HP one, with steps long enough to settle. The disabled sweep
* has short steps over the main table.
* Jobs of the operating-range rows set stressjob=0 and run the main sweep alone.
.param vstress=3.6 stresscycles=4 stressjob=1
.param lpcycles=24 lpwindow=4 lpstart=-32 lpcoarse=6 lpncoarse=4 lptop=7
.param lpsteps={lpncoarse + 1 + floor((lptop - lpstart - lpcoarse*lpncoarse)/pstep + 0.5)}

* drive table of the running sweep, the LP one when lpsweep is 1
.param lpsweep=0 stepcycles={cycles}
.func hpdrive(k) {pstart + coarse*min(k, ncoarse) + pstep*max(k - ncoarse, 0)}
.func lpdrive(k) {lpstart + lpcoarse*min(k, lpncoarse) + pstep*max(k - lpncoarse, 0)}
.func drive(k) {lpsweep*lpdrive(k) + (1 - lpsweep)*hpdrive(k)}
.func level() {min(floor(max(time*freq - lead, 0)/stepcycles), lpsweep*lpsteps + (1 - lpsweep)*steps - 1)}
.csparam freq={freq} points={points} lead={lead} cycles={cycles} window={window} span={2*window}
.csparam pstart={pstart} coarse={coarse} ncoarse={ncoarse} pstep={pstep} steps={steps}
.csparam stresscycles={stresscycles} mode={mode} stressjob={stressjob}
.csparam lpcycles={lpcycles} lpwindow={lpwindow} lpstart={lpstart} lpcoarse={lpcoarse}
.csparam lpncoarse={lpncoarse} lpsteps={lpsteps}
.csparam stress={vdd > vstress - 1m ? mode*stressjob : 0}

* two 50 ohm sources in antiphase; EMFs of sqrt(0.2*P) volts peak give P
* of available power for the pair
Bsp srcp 0 V = sqrt(0.2)*pow(10, drive(level())/20)*sin(2*pi*freq*time)
Bsn srcn 0 V = -sqrt(0.2)*pow(10, drive(level())/20)*sin(2*pi*freq*time)
Rsp srcp rfi_p 50
Rsn srcn rfi_n 50
Rload out 0 50

.save v(out) v(xdut.dp) v(xdut.dn) v(vddh_c)
* Trapezoidal steps of 40 points a cycle at reltol 1e-3, in place of gear at
* 64 points and reltol 1e-4. Single-corner runs of both on the commit 5d842a1
* (the gear figures from its clean-clone CI run): ff_cold at 3.6 V, every
* stress peak within 1 mV, the 1 dB point within 0.005 dB and the LP one
* within 0.01 dB, 183 against 301 s; ss_hot at 3.0 V and vddl 1.08 V, at 915,
* 865 and 923 MHz, the 1 dB point within 0.032 dB and the gain drop within
* 0.02 dB; ff_hot at 865 MHz, 3.0 V, within 0.002 dB. Gear's own damping reads
* the small-signal gain low: at ss_hot, 923 MHz, gear at 64 points gives
* 18.343 dB, gear at 48 points 18.228 dB, and trap at 40 points 18.389 dB at
* reltol 1e-3 and at 1e-4 alike.
.option method=trap reltol=1e-3

.control
let dt = 1/(freq*points)

* setup for the post-processor
echo "freq_hz = $&freq" > compress_setup.txt
echo "lead_cycles = $&lead" >> compress_setup.txt
echo "step_cycles = $&cycles" >> compress_setup.txt
echo "measure_cycles = $&span" >> compress_setup.txt
echo "window_cycles = $&window" >> compress_setup.txt
echo "pin_start_dbm = $&pstart" >> compress_setup.txt
echo "coarse_steps = $&ncoarse" >> compress_setup.txt
echo "coarse_step_db = $&coarse" >> compress_setup.txt
echo "pin_step_db = $&pstep" >> compress_setup.txt
echo "steps = $&steps" >> compress_setup.txt
echo "stress_step_cycles = $&stresscycles" >> compress_setup.txt
echo "lp_step_cycles = $&lpcycles" >> compress_setup.txt
echo "lp_window_cycles = $&lpwindow" >> compress_setup.txt
echo "lp_pin_start_dbm = $&lpstart" >> compress_setup.txt
echo "lp_coarse_steps = $&lpncoarse" >> compress_setup.txt
echo "lp_coarse_step_db = $&lpcoarse" >> compress_setup.txt
echo "lp_steps = $&lpsteps" >> compress_setup.txt
echo "load_ohm = 50" >> compress_setup.txt
echo "mode = $&mode" >> compress_setup.txt
echo "stress = $&stress" >> compress_setup.txt
set wr_singlescale
set wr_vecnames
set numdgt=15

* copy the stress flag, which a reset evaluates again with the next mode
let stressed = stress

* list the nets of every kit transistor in the netlists of this run
* run.sp is the deck as signoff writes it into the run folder. ngspice reads
* a list only from a deck, and sourcing one makes an empty circuit, which
* remcirc removes again.
set stress_nets = ( )
if stressed = 1
  shell python3 $ROOT/scripts/tulip_netlist.py run.sp stress_nets.cmd
  source stress_nets.cmd
  remcirc
end

* run the sweep, then LP and disabled at the top supply
let k = 0
repeat 3
  if k = 1
    alterparam mode=0
    alterparam lpsweep=1
    alterparam stepcycles=$&lpcycles
    reset
  end
  if k = 2
    alterparam mode=1
    alterparam en=0
    alterparam lpsweep=0
    alterparam stepcycles=$&stresscycles
    reset
  end

  * repeat the saves, which a reset drops
  if (k = 0) | (stressed = 1)
    if stressed = 1
      save $stress_nets
    end
    let tstop = (lead + steps*cycles)/freq
    if k = 1
      let tstop = (lead + lpsteps*lpcycles)/freq
    end
    if k = 2
      let tstop = (lead + steps*stresscycles)/freq
    end
    tran $&dt $&tstop 0 $&dt
    let drain_p = v(xdut.dp)
    let drain_n = v(xdut.dn)
    let supply = v(vddh_c)
    linearize out drain_p drain_n supply $stress_nets
    if k = 0
      wrdata compress_main.txt out drain_p drain_n supply $stress_nets
    end
    if k = 1
      wrdata compress_lp.txt out $stress_nets
    end
    if k = 2
      wrdata compress_off.txt out $stress_nets
    end
  end
  let k = k + 1
end
.endc
.end
