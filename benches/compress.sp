tulip-drive compression sweep at 915 MHz
.include fixture.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddl=1.2

* sweep: 1 dB steps of 25 cycles up to 6 dBm available power
.param freq=915e6 cycles=25 window=8 steps=45 pstep=1
.param ptop=6
.param pstart={ptop - pstep*(steps - 1)}
.param period={1/freq} tstep={cycles/freq} tstop={steps*cycles/freq}
.csparam freq={freq} cycles={cycles} window={window} steps={steps} pstep={pstep} pstart={pstart}
.csparam period={period} tstop={tstop} mode={mode}

* two 50 ohm sources in antiphase; EMFs of sqrt(0.2*P) volts peak give P
* of available power for the pair
.func level() {min(floor(time/tstep), steps - 1)}
Bsp srcp 0 V = sqrt(0.2)*pow(10, (pstart + pstep*level())/20)*sin(2*pi*freq*time)
Bsn srcn 0 V = -sqrt(0.2)*pow(10, (pstart + pstep*level())/20)*sin(2*pi*freq*time)
Rsp srcp rfi_p 50
Rsn srcn rfi_n 50
Rload out 0 50

.save v(out) v(vss_c) v(xdut.vcasa) v(xdut.vcasb) v(xdut.dp) v(xdut.dn)
.save v(xdut.xcore.ga_p) v(xdut.xcore.gb_p) v(xdut.xcore.ma_p) v(xdut.xcore.mb_p)
.save v(xdut.xcore.ga_n) v(xdut.xcore.gb_n) v(xdut.xcore.ma_n) v(xdut.xcore.mb_n)
.save v(xdut.gp) v(xdut.gn) v(xdut.pdp) v(xdut.pdn) v(xdut.xpredrv.cs)
.option method=gear reltol=1e-4

.control
let dt = period/64

* setup for the post-processor
echo "freq_hz = $&freq" > compress_setup.txt
echo "step_cycles = $&cycles" >> compress_setup.txt
echo "measure_cycles = $&window" >> compress_setup.txt
echo "pin_start_dbm = $&pstart" >> compress_setup.txt
echo "pin_step_db = $&pstep" >> compress_setup.txt
echo "steps = $&steps" >> compress_setup.txt
echo "load_ohm = 50" >> compress_setup.txt
echo "mode = $&mode" >> compress_setup.txt
set wr_singlescale
set wr_vecnames
set numdgt=15

* run the sweep, then the same drive in low-power mode and disabled
let k = 0
let sweepmode = mode
repeat 3
  if k = 2
    alterparam en=0
    reset
  end
  if k = 1
    alterparam mode=0
    reset
  end
  if (k <> 1) | (sweepmode = 1)
    tran $&dt $&tstop 0 $&dt
    let ga_p = v(xdut.xcore.ga_p)
    let gb_p = v(xdut.xcore.gb_p)
    let ma_p = v(xdut.xcore.ma_p)
    let mb_p = v(xdut.xcore.mb_p)
    let d_p = v(xdut.dp)
    let pg_p = v(xdut.gp)
    let pd_p = v(xdut.pdp)
    let ps_p = v(xdut.xpredrv.cs)
    let ga_n = v(xdut.xcore.ga_n)
    let gb_n = v(xdut.xcore.gb_n)
    let ma_n = v(xdut.xcore.ma_n)
    let mb_n = v(xdut.xcore.mb_n)
    let d_n = v(xdut.dn)
    let pg_n = v(xdut.gn)
    let pd_n = v(xdut.pdn)
    let ps_n = v(xdut.xpredrv.cs)
    let vcas = v(xdut.vcasa)
    let vsc = v(vss_c)
    set columns = ( out ga_p gb_p ma_p mb_p d_p pg_p pd_p ps_p ga_n gb_n ma_n mb_n d_n pg_n pd_n ps_n vcas vsc )
    linearize $columns
    if k = 0
      wrdata compress_main.txt $columns
    end
    if k = 1
      wrdata compress_lp.txt $columns
    end
    if k = 2
      wrdata compress_off.txt $columns
    end
  end
  let k = k + 1
end
.endc
.end
