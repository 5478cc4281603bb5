* driver rail measurement

set failed = 0

* operating point at the corner's supply
setplot $plot_dc
let value = v(vdrv)
set vdrv_dc = "$&value"
let value = v(vpre)
set vpre_dc = "$&value"
let value = 1e6*i(vrail_meter)
set idle_ua = "$&value"

* dc rejection of vdd
setplot $plot_low
let value = v(vdrv)
set vdrv_low = "$&value"
let value = v(vpre)
set vpre_low = "$&value"
setplot $plot_high
let value = v(vdrv)
set vdrv_high = "$&value"
let value = v(vpre)
set vpre_high = "$&value"
let value = 20*log10(0.24/abs($vdrv_high - $vdrv_low))
set vdrv_psrr = "$&value"
let value = 20*log10(0.24/abs($vpre_high - $vpre_low))
set vpre_psrr = "$&value"

* loop gains
setplot $plot_pre_i
let tv = -{$plot_ref_v}.v(loop_ref_out)/({$plot_ref_v}.v(loop_ref_out)+1)
let ti = ({$plot_ref_i}.i(vt_ref)+1)/(-{$plot_ref_i}.i(vt_ref))
let loop_ref = (tv*ti-1)/(tv+ti+2)
let tv = -{$plot_drv_v}.v(loop_feedback)/({$plot_drv_v}.v(loop_feedback)+1)
let ti = ({$plot_drv_i}.i(vt_drv)+1)/(-{$plot_drv_i}.i(vt_drv))
let loop_drv = (tv*ti-1)/(tv+ti+2)
let tv = -{$plot_pre_v}.v(loop_pre_feedback)/({$plot_pre_v}.v(loop_pre_feedback)+1)
let ti = ({$plot_pre_i}.i(vt_pre)+1)/(-{$plot_pre_i}.i(vt_pre))
let loop_pre = (tv*ti-1)/(tv+ti+2)
let ref_mag = mag(loop_ref)
let drv_mag = mag(loop_drv)
let pre_mag = mag(loop_pre)
* Phase is taken continuous from the lowest frequency, where each loop gain is real and positive.
let ref_phase = 180+180/pi*(cph(loop_ref)-cph(loop_ref)[0])
let drv_phase = 180+180/pi*(cph(loop_drv)-cph(loop_drv)[0])
let pre_phase = 180+180/pi*(cph(loop_pre)-cph(loop_pre)[0])
let ref_dc = real(loop_ref)[0]
let drv_dc = real(loop_drv)[0]
let pre_dc = real(loop_pre)[0]
let ref_cross = -1
let drv_cross = -1
let pre_cross = -1
meas ac ref_cross when ref_mag=1 fall=1
meas ac drv_cross when drv_mag=1 fall=1
meas ac pre_cross when pre_mag=1 fall=1
if ref_cross < 0 | drv_cross < 0 | pre_cross < 0
  echo "error: a loop gain never crosses unity"
  set failed = 1
end
if ref_dc < 1 | drv_dc < 1 | pre_dc < 1
  echo "error: a loop is not negative feedback at low frequency"
  set failed = 1
end
let pm_ref = -999
let pm_drv = -999
let pm_pre = -999
meas ac pm_ref find ref_phase at=ref_cross
meas ac pm_drv find drv_phase at=drv_cross
meas ac pm_pre find pre_phase at=pre_cross
if pm_ref < -900 | pm_drv < -900 | pm_pre < -900
  echo "error: a phase margin measure failed"
  set failed = 1
end
let pm = min(pm_ref, min(pm_drv, pm_pre))
let ref_cross_khz = ref_cross/1e3
let drv_cross_khz = drv_cross/1e3
let pre_cross_khz = pre_cross/1e3
set pm_all = "$&pm"
set pm_ref = "$&pm_ref"
set pm_drv = "$&pm_drv"
set pm_pre = "$&pm_pre"
set ref_cross_khz = "$&ref_cross_khz"
set drv_cross_khz = "$&drv_cross_khz"
set pre_cross_khz = "$&pre_cross_khz"

* second precharge cycle
setplot $plot_cycle
let before_a = -1
let after_a = -1
let next = -1
let kick_before = -1
let kick_low = -1
let kick_q = -1
let precharge_q = -1
let rail_q = -1
let vdrv_cycle = -1
meas tran before_a find v(vpre) at=4099n
meas tran after_a find v(vpre) at=4151n
meas tran next find v(vpre) at=7999n
meas tran vdrv_cycle find v(vdrv) at=4099n
meas tran kick_before find v(vdrv) at=7399n
meas tran kick_low min v(vdrv) from=7399n to=7600n
meas tran kick_q integ i(vkick_meter) from=7399n to=7700n
meas tran precharge_q integ i(vprecharge_meter) from=4000n to=8000n
meas tran rail_q integ i(vrail_meter) from=4000n to=8000n
if before_a < 0 | after_a < 0 | next < 0 | vdrv_cycle < 0
  echo "error: a precharge measure failed"
  set failed = 1
end
if kick_before < 0 | kick_low < 0 | kick_q < 0 | precharge_q < 0 | rail_q < 0
  echo "error: a kick or charge measure failed"
  set failed = 1
end
let sag_mv = 1000*(before_a - after_a)
let recovery_mv = 1000*(next - before_a)
let gap_mv = 1000*(vdrv_cycle - before_a)
let kick_mv = 1000*(kick_before - kick_low)
let kick_fc = 1e15*kick_q
let precharge_pc = 1e12*precharge_q
let current_ua = 1e6*rail_q/4e-6
set before_a = "$&before_a"
set sag_mv = "$&sag_mv"
set recovery_mv = "$&recovery_mv"
set gap_mv = "$&gap_mv"
set kick_mv = "$&kick_mv"
set kick_fc = "$&kick_fc"
set precharge_pc = "$&precharge_pc"
set current_ua = "$&current_ua"

* start-up
setplot $plot_startup
let final_drv = v(start_vdrv)[length(time)-1]
let final_pre = v(start_vpre)[length(time)-1]
let outside = (abs(v(start_vdrv)-final_drv) gt 1e-3) | (abs(v(start_vpre)-final_pre) gt 1e-3)
let settle = vecmax(time*outside)
let startup_us = 1e6*settle
if settle > 140e-6
  echo "driver_rail: the start-up copy has not settled within the run"
end

* report
if $failed > 0
  echo "error: driver_rail measures incomplete, no figures"
  quit 1
end
echo "vdrv_v = $vdrv_dc"
echo "vpre_idle_v = $vpre_dc"
echo "vpre_v = $before_a"
echo "vpre_gap_mv = $gap_mv"
echo "vdrv_psrr_db = $vdrv_psrr"
echo "vpre_psrr_db = $vpre_psrr"
echo "pm_deg = $pm_all"
echo "pm_reference_deg = $pm_ref"
echo "pm_vdrv_deg = $pm_drv"
echo "pm_vpre_deg = $pm_pre"
echo "crossover_reference_khz = $ref_cross_khz"
echo "crossover_vdrv_khz = $drv_cross_khz"
echo "crossover_vpre_khz = $pre_cross_khz"
echo "vdrv_kick_mv = $kick_mv"
echo "kick_charge_fc = $kick_fc"
echo "vpre_sag_mv = $sag_mv"
echo "vpre_recovery_mv = $recovery_mv"
echo "precharge_charge_pc = $precharge_pc"
echo "startup_us = $&startup_us"
echo "current_ua = $current_ua"
echo "idle_current_ua = $idle_ua"
