* conversion measurement

let supply = v(vdd)[0]
let alpha = v(alpha_level)[0]
let half = supply/2

* find cycle 0 from its integrate window at clock 35.0
* Both edges are cleared first, because a failed measure keeps its old value.
let first_integrate = -1
let last_integrate = -1
meas tran first_integrate when v(xdut.integrate)=$&half rise=1
meas tran last_integrate when v(xdut.integrate)=$&half rise=$&cycles
if first_integrate lt 0
  echo "error: no integrate window"
  quit 1
end
if last_integrate lt 0
  echo "error: no integrate window in the last cycle"
  quit 1
end
let start = first_integrate - 35*period
let drift = last_integrate - first_integrate - (cycles - 1)*cycle
if abs(drift) gt 1e-9
  echo "error: the cycles are not 40 clocks long"
  quit 1
end

* average supply power over whole cycles after start-up
let power_from = start + 2*cycle
let power_to = start + cycles*cycle
meas tran supply_current avg i(vsupply) from=$&power_from to=$&power_to
let power_uw = -supply_current*supply*1e6
print power_uw

* read the code while done is asserted
let read_at = start + cycles*cycle + 20*period
let done_read = -1
meas tran done_read find v(done_level) at=$&read_at
if done_read lt 0.5
  echo "error: done is not asserted after the conversion"
  quit 1
end
let code = 0
let weight = 1
foreach bit c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21
  let level = -1
  meas tran level find v($bit) at=$&read_at
  if level lt 0
    echo "error: no level on $bit"
    quit 1
  end
  let code = code + weight*(level gt 0.5)
  let weight = 2*weight
end
let mu = code/(cycles*(cycles + 1)/2)

* average the held front-end voltages at clock 34.45 of every cycle
* They are read before auto-zero ends at 34.5, as the frontend testbench reads them, because the
* charge that VG's ground switch releases then moves the long top through its pieces on VG
* (about 0.2 mV at tt).
let n = 0
let dvbe_sum = 0
let long_sum = 0
while n lt cycles
  let held_at = start + n*cycle + 34.45*period
  let top_a = -1
  let top_b = -1
  let long_a = -1
  meas tran top_a find v(xdut.xfrontend.top_a) at=$&held_at
  meas tran top_b find v(xdut.xfrontend.top_b) at=$&held_at
  meas tran long_a find v(xdut.extend_a) at=$&held_at
  if (top_a lt 0) or (top_b lt 0) or (long_a lt 0)
    echo "error: no held tops in cycle $&n"
    quit 1
  end
  if long_a gt half
    let dvbe_sum = dvbe_sum + top_b - top_a
    let long_sum = long_sum + top_a
  else
    let dvbe_sum = dvbe_sum + top_a - top_b
    let long_sum = long_sum + top_b
  end
  let n = n + 1
end
let dvbe_held = dvbe_sum/cycles
let vlong_held = long_sum/cycles
let mu_held = alpha*dvbe_held/(vlong_held + alpha*dvbe_held)
let mu_error = abs(mu - mu_held)
print code
print mu
print dvbe_held
print vlong_held
print mu_held
print mu_error
