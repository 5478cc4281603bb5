* himtherm converter stimulus

.param clock_period=100n

* controller library, 64-cycle build
.model himtherm_controller d_cosim simulation="$ROOT/build/cosim/short/himtherm_cosim.so"

.include $ROOT/spice/himtherm.sp

* supply
vsupply vdd 0 {vdd}

* clock: 1 ns edges through 1 kohm
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {clock_period/2-1n} {clock_period})
rclock clock_source clk 1k

* reset: released between clock edges, through 1 kohm
* The 64-cycle build then parks the analog for one cycle (40 clocks), so cycle 0 opens at 4.3 us.
vreset reset_source 0 pwl(0 0 230n 0 231n {vdd})
rreset reset_source rst_n 1k

* bias current: 1 uA sink with a 100 Mohm source resistance
ibias ibias 0 1u
rbias ibias 0 100meg

* converter
xdut vdd 0 clk rst_n ibias done
+ code21 code20 code19 code18 code17 code16 code15 code14 code13 code12 code11
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 himtherm

* code readout
acode [code21 code20 code19 code18 code17 code16 code15 code14 code13 code12 code11
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done]
+ [c21 c20 c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done_level] readout
.model readout dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.2n t_fall=0.2n)

* time-step guide
* Breakpoints 44% apart in the time since each discharge window opened, from 0.13 ns, repeated
* every cycle:
* the long window at clock 2.0 (4,502 ns in cycle 0, after the input buffer, bridges and drivers),
* the short one at 33.0 and the hold at 34.0. ngspice otherwise lets the step grow during the
* logarithmic discharge and moves V_S by mV.
* The pattern ends at 4000 ns with its first value, so it repeats every 40 clocks: with r=0 ngspice
* repeats over the span up to the last point.
vguide guide 0 pwl(0n 0 0.1283918n 1 0.1848843n 0 0.2662333n 1 0.383376n 0 0.5520614n 1
+ 0.7949685n 0 1.144755n 1 1.648447n 0 2.373763n 1 3.418219n 0 4.922235n 1 7.088019n 0 10.20675n 1
+ 14.69772n 0 21.16471n 1 30.47718n 0 43.88714n 1 63.19749n 0 91.00438n 1 131.0463n 0 188.7067n 1
+ 271.7376n 0 391.3022n 1 563.4751n 0 811.4042n 1 1168.422n 0 1682.528n 1 2422.84n 0 3100n 1
+ 3100.128n 0 3100.185n 1 3100.266n 0 3100.383n 1 3100.552n 0 3100.795n 1 3101.145n 0 3101.648n 1
+ 3102.374n 0 3103.418n 1 3104.922n 0 3107.088n 1 3110.207n 0 3114.698n 1 3121.165n 0 3130.477n 1
+ 3143.887n 0 3163.197n 1 3191.004n 0 3200n 1 3200.128n 0 3200.185n 1 3200.266n 0 3200.383n 1
+ 3200.552n 0 3200.795n 1 3201.145n 0 3201.648n 1 3202.374n 0 3203.418n 1 3204.922n 0 3207.088n 1
+ 3210.207n 0 3214.698n 1 3221.165n 0 3230.477n 1 3243.887n 0 3263.197n 1 3291.004n 0 3999n 1
+ 4000n 0) td=4502n r=0
rguide guide 0 1meg
