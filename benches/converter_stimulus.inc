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
* Breakpoints 20% apart in the time since each discharge window opened, repeated every cycle:
* the long window at clock 2.0 (4,502 ns in cycle 0, after the input buffer, bridges and drivers),
* the short one at 33.0 and the hold at 34.0. ngspice otherwise lets the step grow during the
* logarithmic discharge and moves V_S by mV.
* The pattern ends at 4000 ns with its first value, so it repeats every 40 clocks: with r=0 ngspice
* repeats over the span up to the last point.
vguide guide 0 pwl(0n 0 0.01n 1 0.012n 0 0.0144n 1 0.01728n 0 0.020736n 1 0.0248832n 0
+ 0.02985984n 1 0.03583181n 0 0.04299817n 1 0.0515978n 0 0.06191736n 1 0.07430084n 0 0.089161n 1
+ 0.1069932n 0 0.1283918n 1 0.1540702n 0 0.1848843n 1 0.2218611n 0 0.2662333n 1 0.31948n 0
+ 0.383376n 1 0.4600512n 0 0.5520614n 1 0.6624737n 0 0.7949685n 1 0.9539622n 0 1.144755n 1
+ 1.373706n 0 1.648447n 1 1.978136n 0 2.373763n 1 2.848516n 0 3.418219n 1 4.101863n 0 4.922235n 1
+ 5.906682n 0 7.088019n 1 8.505622n 0 10.20675n 1 12.2481n 0 14.69772n 1 17.63726n 0 21.16471n 1
+ 25.39765n 0 30.47718n 1 36.57262n 0 43.88714n 1 52.66457n 0 63.19749n 1 75.83698n 0 91.00438n 1
+ 109.2053n 0 131.0463n 1 157.2556n 0 188.7067n 1 226.448n 0 271.7376n 1 326.0852n 0 391.3022n 1
+ 469.5626n 0 563.4751n 1 676.1702n 0 811.4042n 1 973.685n 0 1168.422n 1 1402.106n 0 1682.528n 1
+ 2019.033n 0 2422.84n 1 2907.408n 0 3100n 1 3100.01n 0 3100.012n 1 3100.014n 0 3100.017n 1
+ 3100.021n 0 3100.025n 1 3100.03n 0 3100.036n 1 3100.043n 0 3100.052n 1 3100.062n 0 3100.074n 1
+ 3100.089n 0 3100.107n 1 3100.128n 0 3100.154n 1 3100.185n 0 3100.222n 1 3100.266n 0 3100.319n 1
+ 3100.383n 0 3100.46n 1 3100.552n 0 3100.662n 1 3100.795n 0 3100.954n 1 3101.145n 0 3101.374n 1
+ 3101.648n 0 3101.978n 1 3102.374n 0 3102.849n 1 3103.418n 0 3104.102n 1 3104.922n 0 3105.907n 1
+ 3107.088n 0 3108.506n 1 3110.207n 0 3112.248n 1 3114.698n 0 3117.637n 1 3121.165n 0 3125.398n 1
+ 3130.477n 0 3136.573n 1 3143.887n 0 3152.665n 1 3163.197n 0 3175.837n 1 3191.004n 0 3200n 1
+ 3200.01n 0 3200.012n 1 3200.014n 0 3200.017n 1 3200.021n 0 3200.025n 1 3200.03n 0 3200.036n 1
+ 3200.043n 0 3200.052n 1 3200.062n 0 3200.074n 1 3200.089n 0 3200.107n 1 3200.128n 0 3200.154n 1
+ 3200.185n 0 3200.222n 1 3200.266n 0 3200.319n 1 3200.383n 0 3200.46n 1 3200.552n 0 3200.662n 1
+ 3200.795n 0 3200.954n 1 3201.145n 0 3201.374n 1 3201.648n 0 3201.978n 1 3202.374n 0 3202.849n 1
+ 3203.418n 0 3204.102n 1 3204.922n 0 3205.907n 1 3207.088n 0 3208.506n 1 3210.207n 0 3212.248n 1
+ 3214.698n 0 3217.637n 1 3221.165n 0 3225.398n 1 3230.477n 0 3236.573n 1 3243.887n 0 3252.665n 1
+ 3263.197n 0 3275.837n 1 3291.004n 0 3999n 1 4000n 0) td=4502n r=0
rguide guide 0 1meg
