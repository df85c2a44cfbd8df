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
.param freq=915e6 points=64 lead=10 cycles=16 window=8
.param pstart=-42 coarse=4 ncoarse=5 pstep=1 ptop=9
.param steps={ncoarse + 1 + floor((ptop - pstart - coarse*ncoarse)/pstep + 0.5)}
.param stepcycles={cycles}
.func drive(k) {pstart + coarse*min(k, ncoarse) + pstep*max(k - ncoarse, 0)}
.func level() {min(floor(max(time*freq - lead, 0)/stepcycles), steps - 1)}

* stress: LP and disabled sweeps with short steps, only at the top supply
* Jobs of the operating-range rows set stressjob=0 and run the main sweep alone.
.param vstress=3.6 stresscycles=4 stressjob=1
.csparam freq={freq} points={points} lead={lead} cycles={cycles} window={window}
.csparam pstart={pstart} coarse={coarse} ncoarse={ncoarse} pstep={pstep} steps={steps}
.csparam stresscycles={stresscycles} mode={mode} stressjob={stressjob}
.csparam stress={vdd > vstress - 1m ? mode*stressjob : 0}

* two 50 ohm sources in antiphase; EMFs of sqrt(0.2*P) volts peak give P
* of available power for the pair
Bsp srcp 0 V = sqrt(0.2)*pow(10, drive(level())/20)*sin(2*pi*freq*time)
Bsn srcn 0 V = -sqrt(0.2)*pow(10, drive(level())/20)*sin(2*pi*freq*time)
Rsp srcp rfi_p 50
Rsn srcn rfi_n 50
Rload out 0 50

.save v(out) v(xdut.dp) v(xdut.dn) v(vddh_c)
.option method=gear reltol=1e-4

.control
let dt = 1/(freq*points)

* setup for the post-processor
echo "freq_hz = $&freq" > compress_setup.txt
echo "lead_cycles = $&lead" >> compress_setup.txt
echo "step_cycles = $&cycles" >> compress_setup.txt
echo "measure_cycles = $&window" >> compress_setup.txt
echo "pin_start_dbm = $&pstart" >> compress_setup.txt
echo "coarse_steps = $&ncoarse" >> compress_setup.txt
echo "coarse_step_db = $&coarse" >> compress_setup.txt
echo "pin_step_db = $&pstep" >> compress_setup.txt
echo "steps = $&steps" >> compress_setup.txt
echo "stress_step_cycles = $&stresscycles" >> compress_setup.txt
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
    alterparam stepcycles=$&stresscycles
    reset
  end
  if k = 2
    alterparam mode=1
    alterparam en=0
    reset
  end

  * repeat the saves, which a reset drops
  if (k = 0) | (stressed = 1)
    if stressed = 1
      save $stress_nets
    end
    let span = stresscycles
    if k = 0
      let span = cycles
    end
    let tstop = (lead + steps*span)/freq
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
