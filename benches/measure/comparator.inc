* comparator measurement

let half = v(vdd)[0]/2
let missing = -1e30
let rising = missing
let falling = missing
let up = missing
let down = missing
let level = missing

* input at the first flip on the way up and on the way down
* The first strobe only sets the latch, so the search starts after it.
meas tran rising when v(bs)=$&half cross=1 td=500n
meas tran falling when v(bs)=$&half cross=1 td=30u
if (rising = missing) or (falling = missing)
  echo "error: bs did not flip on both ramps"
  quit 1
end
meas tran up find v(sum) at=$&rising
meas tran down find v(sum) at=$&falling
meas tran level find v(reference) at=1u
if (up = missing) or (down = missing) or (level = missing)
  echo "error: a measure failed"
  quit 1
end
let offset_mv = 1000 * ((up + down) / 2 - level)
let hysteresis_mv = 1000 * (up - down)
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
