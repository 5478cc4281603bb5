himtherm conversion testbench, 64-cycle incremental conversion on transistors

* capacitor ratio
* alpha is C_p/(k C_u) with C_p = 225 C_u/(30 + e), k = 1 and e = C_ext/C_u of the front-end:
* a 6.615 x 17.8 um extension against 6.615 x 6.615 um pieces, 178.6 fF against 66.7 fF.
.param extension_ratio=2.677
.param alpha={225/(30+extension_ratio)}

.include $ROOT/benches/converter_stimulus.inc

* alpha as a level, for the control script
valpha alpha_level 0 {alpha}

.save v(vdd) v(alpha_level) v(xdut.xfrontend.top_a) v(xdut.xfrontend.top_b) v(xdut.extend_a)
+ v(xdut.integrate) v(done_level) i(vsupply)
+ v(c21) v(c20) v(c19) v(c18) v(c17) v(c16) v(c15) v(c14) v(c13) v(c12) v(c11)
+ v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)

.control
* relax the tolerances for the long run
* trtol returns to ngspice's default, which it lowers to 1 for XSPICE devices, and reltol to
* 1e-3. With the time-step guide, held tops and x1 stayed within 0.1 mV of a run at
* reltol = 1e-4 and trtol = 1 over two cycles at tt, in a third of the time.
set xtrtol=7
option reltol=1e-3
let period = 100e-9
let cycle = 40*period
let cycles = 64

* run reset, the park, the conversion and part of the next one
let run_time = 4.4e-6 + (cycles + 1)*cycle
tran 10n $&run_time
let supply = v(vdd)[0]
let alpha = v(alpha_level)[0]
let half = supply/2

* find cycle 0 from its integrate window at clock 35.0
meas tran first_integrate when v(xdut.integrate)=$&half rise=1
meas tran last_integrate when v(xdut.integrate)=$&half rise=$&cycles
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
.endc
