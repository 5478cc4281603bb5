* ota2 stand-in

* open-loop gain of 562.341 (55 dB) from the inverting input to x2
vvcm vcm 0 0
ex2 x2 0 vcm inn_ota 562.341

* loops of known gain
.include loop_stand_in.inc
xloop inn_ota inn loop_stand_in gain={gain_integrate} pole1={pole1_integrate} pole2={pole2_integrate}
xloop_hold inn_ota_hold inn_hold loop_stand_in gain={gain_hold} pole1={pole1_hold} pole2={pole2_hold}
xloop_reset inn_ota_reset inn_reset loop_stand_in gain={gain_reset} pole1={pole1_reset} pole2={pole2_reset}

* breaks as in the testbench
vt inn_ota inn dc 0 ac {1-run}
it 0 inn dc 0 ac {run}
vt_hold inn_ota_hold inn_hold dc 0 ac {1-run}
it_hold 0 inn_hold dc 0 ac {run}
vt_reset inn_ota_reset inn_reset dc 0 ac {1-run}
it_reset 0 inn_reset dc 0 ac {run}
.param run=0

.control
alterparam run=0
reset
ac dec 200 1 1g
alterparam run=1
reset
ac dec 200 1 1g
.include ../../benches/measure/ota2.inc
.endc
