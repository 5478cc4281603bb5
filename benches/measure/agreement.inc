* integrator 1 readings

let supply = v(vdd)[0]
let half = supply/2

* find cycle 0 from its integrate window at clock 35.0
let first_integrate = -1
meas tran first_integrate when v(xdut.integrate)=$&half rise=1
if first_integrate lt 0
  echo "error: no integrate window"
  quit 1
end
let start = first_integrate - 35*period

* print integrator 1's output against vcm at the end of each transfer, and the cycle's bit
* Every measure is cleared before it is read, because a failed one keeps its old value.
let missing = -1e30
let n = 0
while n lt cycles
  let held_at = start + n*cycle + 39.4*period
  let packet_at = start + n*cycle + 37*period
  let held = missing
  let reference = missing
  let joined = missing
  let grounded = missing
  let grounded_b = missing
  meas tran held find v(xdut.xintegrator1.hold) at=$&held_at
  meas tran reference find v(xdut.vcm) at=$&held_at
  meas tran joined find v(xdut.join_in) at=$&packet_at
  meas tran grounded find v(xdut.ground_a_in) at=$&packet_at
  meas tran grounded_b find v(xdut.ground_b_in) at=$&packet_at
  foreach name held reference joined grounded grounded_b
    if $name = missing
      echo "error: measure $name failed in cycle $&n"
      quit 1
    end
  end
  let int1_mv = 1000*(held - reference)
  let bit = (grounded gt half) + (grounded_b gt half)
  if (joined gt half) + bit ne 1
    echo "error: cycle $&n has no single packet"
    quit 1
  end
  echo "int1_mv_$&n = $&int1_mv"
  echo "bit_$&n = $&bit"
  let n = n + 1
end
