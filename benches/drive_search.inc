* tulip-drive drive search, a control fragment
* The including deck sets target, pin, dt, tbeg and tend, and has made
* lastin and lastout before its first analysis, so that they outlive each
* transient's plot.
* secant steps on the drive until the output is within 0.05 dB
* The slope starts at 1 dB/dB and is kept within 0.1 to 1.5, so a
* compressed stage still converges.
let err = 1
let tries = 0
let slope = 1
while (abs(err) > 0.05) & (tries < 10)
  tran $&dt $&tend 0 $&dt
  meas tran vrms rms v(out) from=$&tbeg to=$&tend
  let pout = 10*log10(vrms^2/50/1e-3)
  if tries > 0
    let slope = (pout - lastout)/(pin - lastin)
    if slope < 0.1
      let slope = 0.1
    end
    if slope > 1.5
      let slope = 1.5
    end
  end
  let lastin = pin
  let lastout = pout
  let err = target - pout
  let pin = pin + err/slope
  let tries = tries + 1
  if abs(err) > 0.05
    alterparam pdrv=$&pin
    reset
  end
end
if abs(err) > 0.05
  echo "drive search did not converge"
  quit 1
end
