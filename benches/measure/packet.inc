* packet measurement

* Measures that every run reads are kept in the constant plot.
setplot const
let missing = -1e30
let failed = 0
let omega = 2 * pi * 1e6
let a_long = 0

* capacitances of the tops from the ac runs of each state and injected top
foreach state 1 2 3 4
  let a_long = ($state eq 1) + ($state eq 3)
  set tops = ( a b )
  if $state eq 3
    set tops = a
  end
  if $state eq 4
    set tops = b
  end
  foreach top $tops
    let x_a = imag(caps_top_a_$state$top) / 1e-6
    let x_b = imag(caps_top_b_$state$top) / 1e-6
    let g = real(caps_vg_$state$top) / 1e-6
    set x_a_$top = "$&x_a"
    set x_b_$top = "$&x_b"
    set g_$top = "$&g"
  end
  if $state le 2
    * capacitance matrix from the imaginary parts, transfer into VG from the real current
    let det = $x_a_a * $x_b_b - $x_a_b * $x_b_a
    let c_a = ($x_a_b - $x_b_b) / (det * omega)
    let c_b = ($x_b_a - $x_a_a) / (det * omega)
    let t_a = -($g_a * $x_b_b - $g_b * $x_b_a) / (det * omega)
    let t_b = -($g_b * $x_a_a - $g_a * $x_a_b) / (det * omega)
    if a_long gt 0
      let c_long = c_a
      let c_short = c_b
      let t_long = abs(t_a)
      let t_short = t_b * t_a / abs(t_a)
    else
      let c_long = c_b
      let c_short = c_a
      let t_long = abs(t_b)
      let t_short = t_a * t_b / abs(t_b)
    end
    set c_long_$state = "$&c_long"
    set c_short_$state = "$&c_short"
    set t_long_$state = "$&t_long"
    set t_short_$state = "$&t_short"
  else
    if a_long gt 0
      let t_unit = abs($g_a / (omega * $x_a_a))
    else
      let t_unit = abs($g_b / (omega * $x_b_b))
    end
    set t_unit_$state = "$&t_unit"
  end
end
let c_packet_ab = 1e15 * $t_long_1 * $c_short_1 / ($c_long_1 + $c_short_1)
let c_packet_ba = 1e15 * $t_long_2 * $c_short_2 / ($c_long_2 + $c_short_2)
let c_unit_a_ff = 1e15 * $t_unit_3
let c_unit_b_ff = 1e15 * $t_unit_4
set c_packet_ab_text = "$&c_packet_ab"
set c_packet_ba_text = "$&c_packet_ba"
set c_unit_a_text = "$&c_unit_a_ff"
set c_unit_b_text = "$&c_unit_b_ff"

* charges of each run, the corner's own supply first
* Only the first run reaches cycle 5, which holds the method check.
set last_cycle = 6
foreach run $runs
  setplot $run
  let last = $last_cycle
  set last_cycle = 5

  * mark every measure so that a failed one is caught
  foreach name supply_v temperature_c cap_area_ff step_low step_high long_ab short_ab long_ba
  + short_ba long_a long_b top_a_ab top_b_ab top_a_ba top_b_ba
    let $name = missing
  end
  foreach k 0 1 2 3 4 5 6
    let hold_$k = missing
    let vg_$k = missing
  end

  * C_int1 at clock 0.3 of cycles 0 to 6, after integrate has opened
  meas tran supply_v find v(vdd) at=1n
  meas tran temperature_c find v(temperature) at=1n
  meas tran cap_area_ff find v(cap_area) at=1n
  foreach k 0 1 2 3 4 5 6
    if $k <= last
      let at = ($k * 4000 + 30) * 1e-9
      meas tran hold_$k find v(xintegrator1.hold) at=$&at
      meas tran vg_$k find v(vg) at=$&at
    else
      let hold_$k = 0
      let vg_$k = 0
    end
  end

  * held tops at 34.45 and the joined tops at 40.45
  meas tran long_ab find v(xfrontend.top_a) at=7445n
  meas tran short_ab find v(xfrontend.top_b) at=7445n
  meas tran long_ba find v(xfrontend.top_b) at=11445n
  meas tran short_ba find v(xfrontend.top_a) at=11445n
  meas tran long_a find v(xfrontend.top_a) at=15445n
  meas tran long_b find v(xfrontend.top_b) at=19445n
  meas tran top_a_ab find v(xfrontend.top_a) at=8045n
  meas tran top_b_ab find v(xfrontend.top_b) at=8045n
  meas tran top_a_ba find v(xfrontend.top_a) at=12045n
  meas tran top_b_ba find v(xfrontend.top_b) at=12045n

  * check step
  if last > 5
    meas tran step_low find v(check_source) at=23500n
    meas tran step_high find v(check_source) at=24000n
  else
    let step_low = 0
    let step_high = 0
  end

  * check the measures
  foreach name supply_v temperature_c cap_area_ff step_low step_high hold_0 hold_1 hold_2
  + hold_3 hold_4 hold_5 hold_6 vg_0 vg_1 vg_2 vg_3 vg_4 vg_5 vg_6 long_ab short_ab long_ba
  + short_ba long_a long_b top_a_ab top_b_ab top_a_ba top_b_ba
    if $name = missing
      echo "error: measure $name failed in run $run"
      let failed = 1
    end
  end

  * capacitances from the kit's MIM card, area and perimeter with its temperature coefficients
  let dt = temperature_c - 27
  let tc = 1 + 3.6e-6 * dt + 2e-9 * dt * dt
  let c_int1 = tc * (1e-15 * cap_area_ff * 51.64 * 51.64 + 40e-18 * 4 * 51.64)
  let c_check = tc * (1e-15 * cap_area_ff * 7 * 7 + 40e-18 * 4 * 7)

  * charge of each cycle in fC, with the sign of a ΔVBE packet
  foreach k 0 1 2 3 4 5 6
    let charge_$k = 1e15 * c_int1 * (hold_$k - vg_$k)
  end
  let q_offset = charge_0 - charge_1
  let q_dvbe_ab = charge_1 - charge_2
  let q_dvbe_ba = charge_2 - charge_3
  let q_vbe_a = charge_4 - charge_3
  let q_vbe_b = charge_5 - charge_4
  let q_dvbe = (q_dvbe_ab + q_dvbe_ba) / 2
  let q_vbe = (q_vbe_a + q_vbe_b) / 2

  * packets against the held tops and the measured capacitances, each net of the offset charge
  * The joined level is the charge-weighted mean of the held tops, so a charge that the join
  * takes from the tops counts as loss.
  let joined_ab = ($c_long_1 * long_ab + $c_short_1 * short_ab) / ($c_long_1 + $c_short_1)
  let joined_ba = ($c_long_2 * long_ba + $c_short_2 * short_ba) / ($c_long_2 + $c_short_2)
  let ideal_dvbe_ab = 1e15 * ($t_long_1 * (joined_ab - long_ab) + $t_short_1 * (joined_ab - short_ab))
  let ideal_dvbe_ba = 1e15 * ($t_long_2 * (joined_ba - long_ba) + $t_short_2 * (joined_ba - short_ba))
  let ideal_dvbe = (ideal_dvbe_ab + ideal_dvbe_ba) / 2
  let ideal_vbe = 1e15 * ($t_unit_3 * long_a + $t_unit_4 * long_b) / 2
  let dvbe_loss_pct = 100 * (1 - (q_dvbe - q_offset) / ideal_dvbe)
  let vbe_loss_pct = 100 * (1 - (q_vbe + q_offset) / ideal_vbe)
  let join_gap_mv = 1000 * max(abs(top_a_ab - top_b_ab), abs(top_a_ba - top_b_ba))

  if last > 5
    let q_check = charge_5 - charge_6
    let check_expected = 1e15 * c_check * (step_high - step_low)
    let check_error_pct = 100 * ((q_check - q_offset) / check_expected - 1)
    set own_check = "$&check_error_pct"
    set own_q_offset = "$&q_offset"
    set own_q_dvbe = "$&q_dvbe"
    set own_q_vbe = "$&q_vbe"
    set own_dvbe_loss = "$&dvbe_loss_pct"
    set own_vbe_loss = "$&vbe_loss_pct"
    set own_gap = "$&join_gap_mv"
    set own_q_dvbe_ab = "$&q_dvbe_ab"
    set own_q_dvbe_ba = "$&q_dvbe_ba"
    set own_q_vbe_a = "$&q_vbe_a"
    set own_q_vbe_b = "$&q_vbe_b"
    set own_ideal_dvbe = "$&ideal_dvbe"
    set own_ideal_vbe = "$&ideal_vbe"
  end
  if abs(supply_v - 1.08) < 1e-3
    set low_q_offset = "$&q_offset"
    set low_q_dvbe = "$&q_dvbe"
    set low_q_vbe = "$&q_vbe"
    set low_done
  end
  if abs(supply_v - 1.32) < 1e-3
    set high_q_offset = "$&q_offset"
    set high_q_dvbe = "$&q_dvbe"
    set high_q_vbe = "$&q_vbe"
    set high_done
  end
end

* report
if failed > 0
  echo "error: a measure failed, no figures"
  quit 1
end
if $?low_done = 0
  echo "error: no run at 1.08 V"
  quit 1
end
if $?high_done = 0
  echo "error: no run at 1.32 V"
  quit 1
end
let dq_offset = $high_q_offset - $low_q_offset
let dq_dvbe = $high_q_dvbe - $low_q_dvbe
let dq_vbe = $high_q_vbe - $low_q_vbe
echo "q_dvbe_fc = $own_q_dvbe"
echo "q_vbe_fc = $own_q_vbe"
echo "q_offset_fc = $own_q_offset"
echo "q_dvbe_ab_fc = $own_q_dvbe_ab"
echo "q_dvbe_ba_fc = $own_q_dvbe_ba"
echo "q_vbe_a_fc = $own_q_vbe_a"
echo "q_vbe_b_fc = $own_q_vbe_b"
echo "ideal_dvbe_fc = $own_ideal_dvbe"
echo "ideal_vbe_fc = $own_ideal_vbe"
echo "dvbe_loss_pct = $own_dvbe_loss"
echo "vbe_loss_pct = $own_vbe_loss"
echo "join_gap_mv = $own_gap"
echo "dq_offset_fc = $&dq_offset"
echo "dq_dvbe_fc = $&dq_dvbe"
echo "dq_vbe_fc = $&dq_vbe"
echo "check_error_pct = $own_check"
echo "c_packet_ab_ff = $c_packet_ab_text"
echo "c_packet_ba_ff = $c_packet_ba_text"
echo "c_unit_a_ff = $c_unit_a_text"
echo "c_unit_b_ff = $c_unit_b_text"
