* Driver rail testbench

* supply, rail current meter and bias
vsupply vdd 0 {vdd}
vrail_meter vdd vdd_rail 0
ibias ibias 0 1u
rbias ibias 0 100meg
xbias vdd 0 ibias nbias1 nbias2 vcm vcm1 bias

* static gate levels
rhigh_level high vdd 100
rlow_level low 0 100

* device under test
xrail vdd_rail 0 ibias vdrv vpre driver_rail

* operating-point guess
* The reference also balances, unstably, with its pnps nearly off (loop gain about -150). A real
* circuit leaves that point within microseconds and the start-up copy below shows the ramp reaching
* the right one, but ngspice's operating point can settle on it, so the solver is pointed at vref.
* The three copies of the rail leave nodes with almost no DC path at ff, -40 C, where ngspice's
* operating point then fails with the configuration's 1 Tohm shunts. 100 Gohm is enough, and moves
* vref by under 1 mV.
.option rshunt=1e11
.nodeset v(xrail.xcircuit.vref)=0.62 v(xloop.vref)=0.62 v(vdrv)=0.96 v(vpre)=0.9 v(loop_vdrv)=0.96 v(loop_vpre)=0.9

* idle switch drivers on vdrv
* 30 cells with their inputs parked, for the leakage that the converter's drivers draw.
xidle_inv1 idle_inv1 low vdrv 0 sg13g2_inv_1
xidle_inv2 idle_inv2 low vdrv 0 sg13g2_inv_1
xidle_inv3 idle_inv3 low vdrv 0 sg13g2_inv_1
xidle_inv4 idle_inv4 low vdrv 0 sg13g2_inv_1
xidle_inv5 idle_inv5 low vdrv 0 sg13g2_inv_1
xidle_inv6 idle_inv6 low vdrv 0 sg13g2_inv_1
xidle_inv7 idle_inv7 low vdrv 0 sg13g2_inv_1
xidle_inv8 idle_inv8 low vdrv 0 sg13g2_inv_1
xidle_inv9 idle_inv9 low vdrv 0 sg13g2_inv_1
xidle_inv10 idle_inv10 low vdrv 0 sg13g2_inv_1
xidle_inv11 idle_inv11 low vdrv 0 sg13g2_inv_1
xidle_inv12 idle_inv12 low vdrv 0 sg13g2_inv_1
xidle_inv13 idle_inv13 low vdrv 0 sg13g2_inv_1
xidle_inv14 idle_inv14 low vdrv 0 sg13g2_inv_1
xidle_inv15 idle_inv15 low vdrv 0 sg13g2_inv_1
xidle_buf1 idle_buf1 high vdrv 0 sg13g2_buf_1
xidle_buf2 idle_buf2 high vdrv 0 sg13g2_buf_1
xidle_buf3 idle_buf3 high vdrv 0 sg13g2_buf_1
xidle_buf4 idle_buf4 high vdrv 0 sg13g2_buf_1
xidle_buf5 idle_buf5 high vdrv 0 sg13g2_buf_1
xidle_buf6 idle_buf6 high vdrv 0 sg13g2_buf_1
xidle_buf7 idle_buf7 high vdrv 0 sg13g2_buf_1
xidle_buf8 idle_buf8 high vdrv 0 sg13g2_buf_1
xidle_buf9 idle_buf9 high vdrv 0 sg13g2_buf_1
xidle_buf10 idle_buf10 high vdrv 0 sg13g2_buf_1
xidle_buf11 idle_buf11 high vdrv 0 sg13g2_buf_1
xidle_buf12 idle_buf12 high vdrv 0 sg13g2_buf_1
xidle_buf13 idle_buf13 high vdrv 0 sg13g2_buf_1
xidle_buf14 idle_buf14 high vdrv 0 sg13g2_buf_1
xidle_buf15 idle_buf15 high vdrv 0 sg13g2_buf_1

* driver kick
* Four inverters switch 6 fF each at clock 34.0, about 40 fC from vdrv.
vkick_meter vdrv vdrv_kick 0
vkick kick_source 0 pulse({vdd} 0 3400n 0.1n 0.1n 400n {period})
rkick kick_source kick_in 1k
xkick1 kick_out1 kick_in vdrv_kick 0 sg13g2_inv_1
xkick_load1 kick_out1 0 cap_cmim w=2u l=2u
xkick2 kick_out2 kick_in vdrv_kick 0 sg13g2_inv_1
xkick_load2 kick_out2 0 cap_cmim w=2u l=2u
xkick3 kick_out3 kick_in vdrv_kick 0 sg13g2_inv_1
xkick_load3 kick_out3 0 cap_cmim w=2u l=2u
xkick4 kick_out4 kick_in vdrv_kick 0 sg13g2_inv_1
xkick_load4 kick_out4 0 cap_cmim w=2u l=2u

* precharge of the two 1 pF tops
* Stacked PMOS switches as in the front-end, gated from cells on vdrv. Both tops are precharged at
* clock 1.0 for 50 ns and pulled to 0.4 V (the lowest held level) in between, so each precharge
* draws about 1 pC from vpre.
vprecharge_meter vpre vpre_switch 0
vprecharge_a precharge_a_source 0 pulse(0 {vdd} 100n 0.1n 0.1n 50n {period})
rprecharge_a precharge_a_source precharge_a 1k
xprecharge_driver_a precharge_a_n precharge_a vdrv 0 sg13g2_inv_1
xupper_a middle_a precharge_a_n vpre_switch vdrv sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlower_a top_a precharge_a_n middle_a vdrv sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsink_a middle_a precharge_a_n 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtop_a top_a 0 cap_cmim w=25.82u l=25.82u
vprecharge_b precharge_b_source 0 pulse(0 {vdd} 100n 0.1n 0.1n 50n {period})
rprecharge_b precharge_b_source precharge_b 1k
xprecharge_driver_b precharge_b_n precharge_b vdrv 0 sg13g2_inv_1
xupper_b middle_b precharge_b_n vpre_switch vdrv sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlower_b top_b precharge_b_n middle_b vdrv sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsink_b middle_b precharge_b_n 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtop_b top_b 0 cap_cmim w=25.82u l=25.82u
* wiring estimate
cw_top_a top_a 0 5f
* wiring estimate
cw_top_b top_b 0 5f

* held level between precharges
vlevel level_source 0 0.4
rlevel level_source level 1k
vdischarge_a discharge_a_source 0 pulse(0 {vdd} 300n 0.1n 0.1n 2600n {period})
rdischarge_a discharge_a_source discharge_a 1k
xdischarge_a top_a discharge_a level 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vdischarge_b discharge_b_source 0 pulse(0 {vdd} 300n 0.1n 0.1n 2600n {period})
rdischarge_b discharge_b_source discharge_b 1k
xdischarge_b top_b discharge_b level 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* loop-gain copy
* The same circuit with its three loops open at their ports, for double injection (Tian).
* Each break is active in two ac runs: voltage injection (run = 0), then current (run = 1).
xloop vdd 0 ibias loop_vdrv loop_vpre loop_ref_out loop_ref_gate loop_feedback loop_feedback_in
+ loop_pre_feedback loop_pre_in rail_circuit
vt_ref loop_ref_gate loop_ref_out dc 0 ac {(1-run)*open_ref}
it_ref 0 loop_ref_out dc 0 ac {run*open_ref}
vt_drv loop_feedback_in loop_feedback dc 0 ac {(1-run)*open_drv}
it_drv 0 loop_feedback dc 0 ac {run*open_drv}
vt_pre loop_pre_in loop_pre_feedback dc 0 ac {(1-run)*open_pre}
it_pre 0 loop_pre_feedback dc 0 ac {run*open_pre}

* start-up copy
* vdd rises from 0 in 10 us. Its bias current comes from an NMOS mirror, which cannot pull
* ibias below ground while the supply is still low.
vramp ramp 0 pwl(0 0 10u {vdd})
isink_reference 0 sink_gate 1u
xsink_diode sink_gate sink_gate 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsink start_ibias sink_gate 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xstart_bias ramp 0 start_ibias start_nbias1 start_nbias2 start_vcm start_vcm1 bias
xstart ramp 0 start_ibias start_vdrv start_vpre driver_rail

.param run=0 open_ref=0 open_drv=0 open_pre=0
.param period=4u

.control
set noaskquit
set num_threads=1

* operating point at the corner's supply
op
set plot_dc = "$curplot"
echo "driver_rail: operating point done"

* dc rejection of vdd
alter vsupply dc=1.08
op
set plot_low = "$curplot"
alter vsupply dc=1.32
op
set plot_high = "$curplot"
alter vsupply dc={vdd}
echo "driver_rail: supply pair done"

* loop gains, one break at a time
alterparam open_ref=1
alterparam run=0
reset
ac dec 20 1 100meg
set plot_ref_v = "$curplot"
alterparam run=1
reset
ac dec 20 1 100meg
set plot_ref_i = "$curplot"
alterparam open_ref=0
alterparam open_drv=1
alterparam run=0
reset
ac dec 20 1 100meg
set plot_drv_v = "$curplot"
alterparam run=1
reset
ac dec 20 1 100meg
set plot_drv_i = "$curplot"
alterparam open_drv=0
alterparam open_pre=1
alterparam run=0
reset
ac dec 20 1 100meg
set plot_pre_v = "$curplot"
alterparam run=1
reset
ac dec 20 1 100meg
set plot_pre_i = "$curplot"
echo "driver_rail: loop gains done"

* two precharge cycles, the second one measured
save v(vdrv) v(vpre) i(vrail_meter) i(vkick_meter) i(vprecharge_meter)
tran 1n 8u 0 5n
set plot_cycle = "$curplot"
echo "driver_rail: precharge cycles done"

* start-up from a vdd ramp
* Stop the clocked loads first, so that their edges do not set the step of the long run.
alterparam period=1
reset
save v(start_vdrv) v(start_vpre)
tran 0.1u 150u 0 0.25u
set plot_startup = "$curplot"
echo "driver_rail: start-up done"

* figures
.include $ROOT/benches/measure/driver_rail.inc
.endc

.end
