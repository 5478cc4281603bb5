* ota1 measurement

set failed = 0

* loops from the two injections, in ac1 and ac2
setplot ac2

* open-loop gain into the integration load
let gain = mag(ac1.v(x1)/(ac1.v(vcm)-ac1.v(inn_ota)))
let gain_low = -1
meas ac gain_low find gain at=10
if gain_low < 0
  echo "ota1: gain measure failed"
  set failed = 1
end

* loop gains
let tv = -ac1.v(inn)/(ac1.v(inn)+1)
let ti = (ac2.i(vt)+1)/(-ac2.i(vt))
let loop = (tv*ti-1)/(tv+ti+2)
let tv = -ac1.v(inn_az)/(ac1.v(inn_az)+1)
let ti = (ac2.i(vt_az)+1)/(-ac2.i(vt_az))
let loop_az = (tv*ti-1)/(tv+ti+2)
let tv = -ac1.v(inn_swing)/(ac1.v(inn_swing)+1)
let ti = (ac2.i(vt_swing)+1)/(-ac2.i(vt_swing))
let loop_swing = (tv*ti-1)/(tv+ti+2)
let tv = -ac1.v(check_x)/(ac1.v(check_x)+1)
let ti = (ac2.i(vt_check)+1)/(-ac2.i(vt_check))
let loop_check = (tv*ti-1)/(tv+ti+2)
let loop_mag = mag(loop)
let loop_az_mag = mag(loop_az)
let margin = 180+180/pi*ph(loop)
let margin_az = 180+180/pi*ph(loop_az)
let loop_swing_mag = mag(loop_swing)
let margin_swing = 180+180/pi*ph(loop_swing)

* check the method against the closed form
let s = j(2*pi*frequency)
let zy = 1/(s*2e-12 + 1/(5e3 + 1/(s*3e-12)))
let za = 1/(1e-5 + s*1e-12 + 1/(1e4 + zy))
let exact = 1e-3*za*zy/(1e4 + zy)/(1 + s*3e-12*5e3)
let check_error = vecmax(mag(loop_check/exact - 1))

* crossover and phase margin
let crossover = -1
let crossover_az = -1
let crossover_swing = -1
meas ac crossover when loop_mag=1 fall=1
meas ac crossover_az when loop_az_mag=1 fall=1
meas ac crossover_swing when loop_swing_mag=1 fall=1
if crossover < 0
  echo "ota1: integration loop never crosses unity"
  set failed = 1
end
if crossover_az < 0
  echo "ota1: auto-zero loop never crosses unity"
  set failed = 1
end
if crossover_swing < 0
  echo "ota1: integration loop above vcm never crosses unity"
  set failed = 1
end
let pm = -999
let pm_az = -999
let pm_swing = -999
meas ac pm find margin at=crossover
meas ac pm_az find margin_az at=crossover_az
meas ac pm_swing find margin_swing at=crossover_swing
if pm_swing < -900
  set failed = 1
end
if pm < -900
  set failed = 1
end
if pm_az < -900
  set failed = 1
end

* keep the ac figures for the end
let gain_db = 20*log10(gain_low)
set gain_db = "$&gain_db"
set pm_deg = "$&pm"
set pm_az_deg = "$&pm_az"
set pm_swing_deg = "$&pm_swing"
let crossover_mhz = crossover/1e6
let crossover_az_mhz = crossover_az/1e6
set crossover_mhz = "$&crossover_mhz"
set crossover_az_mhz = "$&crossover_az_mhz"
set check_error = "$&check_error"

* packet run
setplot $plot_packet
let hold_end = -9
let hold_final = -9
let vg_end = -9
let vg_final = -9
let out_end = -9
let out_final = -9
meas tran hold_end find v(xnetwork_st.hold) at=1499.5n
meas tran hold_final find v(xnetwork_st.hold) at=3050n
meas tran vg_end find v(vg_st) at=1499.5n
meas tran vg_final find v(vg_st) at=3050n
meas tran out_end find v(x1_st) at=1499.5n
meas tran out_final find v(x1_st) at=3050n
let lowest = vecmin(hold_end)+vecmin(hold_final)+vecmin(vg_end)+vecmin(vg_final)+vecmin(out_end)+vecmin(out_final)
set packet_ok = 1
if lowest < -1
  set packet_ok = 0
end
let q1 = hold_end - vg_end
let q2 = hold_final - vg_final
set charge_end = "$&q1"
set charge_final = "$&q2"
set out_end = "$&out_end"
set out_final = "$&out_final"

* reference run
setplot $plot_reference
let hold_end = -9
let hold_final = -9
let vg_end = -9
let vg_final = -9
let out_end = -9
let out_final = -9
meas tran hold_end find v(xnetwork_st.hold) at=1499.5n
meas tran hold_final find v(xnetwork_st.hold) at=3050n
meas tran vg_end find v(vg_st) at=1499.5n
meas tran vg_final find v(vg_st) at=3050n
meas tran out_end find v(x1_st) at=1499.5n
meas tran out_final find v(x1_st) at=3050n
let lowest = vecmin(hold_end)+vecmin(hold_final)+vecmin(vg_end)+vecmin(vg_final)+vecmin(out_end)+vecmin(out_final)
set reference_ok = 1
if lowest < -1
  set reference_ok = 0
end

* settling of the charge on C_int1 and of x1
let step_end = $charge_end - (hold_end - vg_end)
let step_final = $charge_final - (hold_final - vg_final)
let settling = abs(step_end/step_final - 1)
let x1_step_end = $out_end - out_end
let x1_step_final = $out_final - out_final
let x1_settling = abs(x1_step_end/x1_step_final - 1)
let step_mv = 1000*x1_step_final

* report
if $failed > 0
  echo "ota1: a loop measure failed, no ac figures"
else
  echo "gain_db = $gain_db"
  echo "pm_deg = $pm_deg"
  echo "pm_autozero_deg = $pm_az_deg"
  echo "pm_swing_deg = $pm_swing_deg"
  echo "crossover_mhz = $crossover_mhz"
  echo "crossover_autozero_mhz = $crossover_az_mhz"
  echo "loop_method_error = $check_error"
end
if $packet_ok > 0 & $reference_ok > 0
  echo "settling_error = $&settling"
  echo "output_settling_error = $&x1_settling"
  echo "packet_step_mv = $&step_mv"
else
  echo "ota1: a settling measure failed, no settling figures"
end
