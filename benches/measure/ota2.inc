* ota2 measurement

set failed = 0

* open-loop gain into the integration load
let gain = mag(ac1.v(x2)/(ac1.v(vcm)-ac1.v(inn_ota)))
let gain_low = -1
meas ac gain_low find gain at=10
if gain_low < 0
  set failed = 1
end

* loop gains
let tv = -ac1.v(inn)/(ac1.v(inn)+1)
let ti = (ac2.i(vt)+1)/(-ac2.i(vt))
let loop = (tv*ti-1)/(tv+ti+2)
let tv = -ac1.v(inn_hold)/(ac1.v(inn_hold)+1)
let ti = (ac2.i(vt_hold)+1)/(-ac2.i(vt_hold))
let loop_hold = (tv*ti-1)/(tv+ti+2)
let tv = -ac1.v(inn_reset)/(ac1.v(inn_reset)+1)
let ti = (ac2.i(vt_reset)+1)/(-ac2.i(vt_reset))
let loop_reset = (tv*ti-1)/(tv+ti+2)
let loop_mag = mag(loop)
let hold_mag = mag(loop_hold)
let reset_mag = mag(loop_reset)
let margin = 180+180/pi*ph(loop)
let margin_hold = 180+180/pi*ph(loop_hold)
let margin_reset = 180+180/pi*ph(loop_reset)

* crossover and phase margin
let crossover = -1
let crossover_hold = -1
let crossover_reset = -1
meas ac crossover when loop_mag=1 fall=1
meas ac crossover_hold when hold_mag=1 fall=1
meas ac crossover_reset when reset_mag=1 fall=1
if crossover < 0 | crossover_hold < 0 | crossover_reset < 0
  echo "ota2: a loop never crosses unity"
  set failed = 1
end
let pm = -999
let pm_hold = -999
let pm_reset = -999
meas ac pm find margin at=crossover
meas ac pm_hold find margin_hold at=crossover_hold
meas ac pm_reset find margin_reset at=crossover_reset
if pm < -900 | pm_hold < -900 | pm_reset < -900
  set failed = 1
end

* report the worst loop as pm_deg
if $failed > 0
  echo "ota2: a loop measure failed, no figures"
else
  let gain_db = 20*log10(gain_low)
  let worst = pm
  if pm_hold < worst
    let worst = pm_hold
  end
  if pm_reset < worst
    let worst = pm_reset
  end
  let crossover_mhz = crossover/1e6
  echo "gain_db = $&gain_db"
  echo "pm_deg = $&worst"
  echo "pm_integrate_deg = $&pm"
  echo "pm_hold_deg = $&pm_hold"
  echo "pm_reset_deg = $&pm_reset"
  echo "crossover_mhz = $&crossover_mhz"
end
