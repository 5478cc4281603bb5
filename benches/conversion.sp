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

* run reset, the park, the conversion and the next cycle up to the code's read at clock 20
let run_time = 4.4e-6 + cycles*cycle + 25*period
tran 10n $&run_time
.include $ROOT/benches/measure/conversion.inc
.endc
