* ota2 loop gain and phase margin

* supply and bias
vdd vdd 0 {vdd}
ireference reference_sink 0 1u
rreference ibias reference_sink 10k
xbias vdd 0 ibias nbias1 nbias2 vcm vcm1 bias

* static gate levels
rhigh high vdd 100
rlow low 0 100
rx1 x1 vcm 1k

* integration loop
* Each loop is broken at ota2's inverting input for the double-injection (Tian) loop
* gain. The 20 Mohm paths only set the operating point. Cb2 (0.1 pF) loads every case.
xnetwork vdd 0 x1 x2 inn vcm low high high low high low low high low high integrator2
vt inn_ota inn dc 0 ac {1-run}
it 0 inn dc 0 ac {run}
xota vdd 0 vcm inn_ota x2 nbias2 ota2
rdc_inn x2 inn 20meg
xcb2 x2 0 cap_cmim w=8.1u l=8.1u

* hold loop, C_int2 alone in feedback during sample2
xnetwork_hold vdd 0 x1 x2_hold inn_hold vcm high low low high low high high low low high integrator2
vt_hold inn_ota_hold inn_hold dc 0 ac {1-run}
it_hold 0 inn_hold dc 0 ac {run}
xota_hold vdd 0 vcm inn_ota_hold x2_hold nbias2 ota2
rdc_hold x2_hold inn_hold 20meg
xcb2_hold x2_hold 0 cap_cmim w=8.1u l=8.1u

* reset loop, C_int2 shorted while transfer2 is on
xnetwork_reset vdd 0 x1 x2_reset inn_reset vcm low high high low high low low high high low integrator2
vt_reset inn_ota_reset inn_reset dc 0 ac {1-run}
it_reset 0 inn_reset dc 0 ac {run}
xota_reset vdd 0 vcm inn_ota_reset x2_reset nbias2 ota2
xcb2_reset x2_reset 0 cap_cmim w=8.1u l=8.1u

.param run=0

.control
set noaskquit
set failed = 0

* run both injections
alterparam run=0
reset
ac dec 20 1 1g
alterparam run=1
reset
ac dec 20 1 1g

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
meas ac pm_hold find margin at=crossover_hold
meas ac pm_reset find margin at=crossover_reset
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
.endc

.end
