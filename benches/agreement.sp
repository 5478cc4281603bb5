himtherm agreement testbench, integrator 1 over the first 6 cycles on transistors

.include $ROOT/benches/converter_stimulus.inc

.save v(vdd) v(xdut.integrate) v(xdut.xintegrator1.hold) v(xdut.vcm) v(xdut.join_in) v(xdut.ground_a_in)
+ v(xdut.ground_b_in)

.control
* relax the tolerances for the long run
* trtol returns to ngspice's default, which it lowers to 1 for XSPICE devices, and reltol to
* 1e-3. With the time-step guide, held tops and x1 stayed within 0.1 mV of a run at
* reltol = 1e-4 and trtol = 1 over two cycles at tt, in a third of the time.
set xtrtol=7
option reltol=1e-3
let period = 100e-9
let cycle = 40*period
let cycles = 6

* run reset, the park and six cycles
let run_time = 4.4e-6 + (cycles + 0.5)*cycle
tran 10n $&run_time
.include $ROOT/benches/measure/agreement.inc
.endc
