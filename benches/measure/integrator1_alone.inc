* integrator 1 offset measurement

* mark every measure so that a failed one is caught
let missing = -1e30
let failed = 0
foreach name temperature_c cap_area_ff hold_0 hold_1 hold_2 hold_3 hold_4 vg_0 vg_1 vg_2 vg_3 vg_4
  let $name = missing
end

* held plate and VG at clock 0.3 of cycles 0 to 4
meas tran temperature_c find v(temperature) at=1n
meas tran cap_area_ff find v(cap_area) at=1n
foreach k 0 1 2 3 4
  let at = ($k * 4000 + 30) * 1e-9
  meas tran hold_$k find v(xintegrator1.hold) at=$&at
  meas tran vg_$k find v(vg) at=$&at
end

foreach name temperature_c cap_area_ff hold_0 hold_1 hold_2 hold_3 hold_4 vg_0 vg_1 vg_2 vg_3 vg_4
  if $name = missing
    echo "error: measure $name failed"
    let failed = 1
  end
end
if failed > 0
  echo "error: a measure failed, no figures"
  quit 1
end

* C_int1 from the kit's MIM card, area and perimeter with its temperature coefficients
let dt = temperature_c - 27
let tc = 1 + 3.6e-6 * dt + 2e-9 * dt * dt
let c_int1 = tc * (1e-15 * cap_area_ff * 51.64 * 51.64 + 40e-18 * 4 * 51.64)

* charge of each cycle in fC, with the sign of a ΔVBE packet
foreach k 0 1 2 3 4
  let charge_$k = 1e15 * c_int1 * (hold_$k - vg_$k)
end
let q_cycle_0 = charge_0 - charge_1
let q_cycle_1 = charge_1 - charge_2
let q_cycle_2 = charge_2 - charge_3
let q_cycle_3 = charge_3 - charge_4
let q_offset_fc = (q_cycle_1 + q_cycle_2 + q_cycle_3) / 3
let q_spread_fc = max(max(q_cycle_1, q_cycle_2), q_cycle_3) - min(min(q_cycle_1, q_cycle_2), q_cycle_3)

* report
print q_cycle_0 q_cycle_1 q_cycle_2 q_cycle_3
print q_offset_fc q_spread_fc
