tulip-drive output and DC power against drive at 915 MHz, both modes
.include ../benches/fixture.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddl=1.2

* sweep: the compress bench's steps, run once in each mode
.param freq=915e6 points=64 lead=10 cycles=16 window=8
.param pstart=-42 coarse=4 ncoarse=5 pstep=1 ptop=9
.param steps={ncoarse + 1 + floor((ptop - pstart - coarse*ncoarse)/pstep + 0.5)}
.func drive(k) {pstart + coarse*min(k, ncoarse) + pstep*max(k - ncoarse, 0)}
.func level() {min(floor(max(time*freq - lead, 0)/cycles), steps - 1)}
.csparam freq={freq} points={points} lead={lead} cycles={cycles} window={window}
.csparam pstart={pstart} coarse={coarse} ncoarse={ncoarse} pstep={pstep} steps={steps}

* two 50 ohm sources in antiphase, whose EMFs of sqrt(0.2*P) volts peak
* give P of available power for the pair
Bsp srcp 0 V = sqrt(0.2)*pow(10, drive(level())/20)*sin(2*pi*freq*time)
Bsn srcn 0 V = -sqrt(0.2)*pow(10, drive(level())/20)*sin(2*pi*freq*time)
Rsp srcp rfi_p 50
Rsn srcn rfi_n 50
Rload out 0 50

.save v(out) v(vddh_b) v(vddl_b) i(vvddh) i(vvddl)
.option method=gear reltol=1e-4

.control
let dt = 1/(freq*points)
let tstop = (lead + steps*cycles)/freq

* setup for the post-processor
echo "freq_hz = $&freq" > sheet_power_setup.txt
echo "lead_cycles = $&lead" >> sheet_power_setup.txt
echo "step_cycles = $&cycles" >> sheet_power_setup.txt
echo "measure_cycles = $&window" >> sheet_power_setup.txt
echo "pin_start_dbm = $&pstart" >> sheet_power_setup.txt
echo "coarse_steps = $&ncoarse" >> sheet_power_setup.txt
echo "coarse_step_db = $&coarse" >> sheet_power_setup.txt
echo "pin_step_db = $&pstep" >> sheet_power_setup.txt
echo "steps = $&steps" >> sheet_power_setup.txt
echo "load_ohm = 50" >> sheet_power_setup.txt
set wr_singlescale
set wr_vecnames
set numdgt=15
let k = 0

* high-power mode first, then low power
repeat 2
  if k = 1
    alterparam mode=0
    reset
    save v(out) v(vddh_b) v(vddl_b) i(vvddh) i(vvddl)
  end
  tran $&dt $&tstop 0 $&dt
  let pvddh = v(vddh_b)*(-i(vvddh))
  let pvddl = v(vddl_b)*(-i(vvddl))
  linearize out pvddh pvddl
  let written = length(out)
  if k = 0
    wrdata sheet_power_hp.txt out pvddh pvddl
    echo "samples_hp = $&written"
  end
  if k = 1
    wrdata sheet_power_lp.txt out pvddh pvddl
    echo "samples_lp = $&written"
  end
  setplot tran1
  let k = k + 1
end
.endc
.end
