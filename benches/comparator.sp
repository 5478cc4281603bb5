* comparator testbench

* supply and reference
vsupply vdd 0 {vdd}
vreference reference_source 0 0.28
rreference reference_source reference 10k
creference reference 0 40p

* sum input, a slow ramp up and back through 10 kohm onto Cb1
vramp ramp 0 pwl(0 0.265 30u 0.295 60u 0.265)
rsum ramp sum 10k
xcb1 sum 0 cap_cmim w=8.1u l=8.1u

* strobe, 50 ns every 400 ns through the converter's driver
vstrobe strobe_source 0 pulse(0 {vdd} 350n 0.2n 0.2n 49.8n 400n)
rstrobe strobe_source strobe_in 100
xstrobe strobe strobe_in vdd 0 sg13g2_buf_1

* device under test
xcomparator vdd 0 reference sum strobe bs comparator

.control
tran 10n 60u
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
.endc

.end
