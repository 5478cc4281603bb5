* driver rail stand-in

* supply, rail current meter and a 0.5 uA load at 1.25 V
vsupply vdd 0 1.25
vrail_meter vdd vdd_rail 0
rrail vdd_rail 0 2.5meg
* 5 uA at 1 us, outside the window, and 0.4 uA for 2 us inside it
irail vdd_rail 0 pwl(0 0 1000n 0 1000.001n 5u 1100n 5u 1100.001n 0 5000n 0 5000.001n 0.4u 7000n 0.4u
+ 7000.001n 0)

* rail levels with known supply slopes, 4 mV/V on vdrv and -20 mV/V on vpre
bvdrv vdrv 0 v=0.96 + 0.004*(v(vdd) - 1.2) + v(drv_wave)
bvpre vpre 0 v=0.9 - 0.02*(v(vdd) - 1.2) + v(pre_wave)

* vdrv 0.8 mV up around 4.1 us, 0.3 mV up at 7.4 us, a kick to -1.2 mV at 7.45 us, and a deeper
* dip at 7.65 us outside the kick window
vdrv_wave drv_wave 0 pwl(0 0 3990n 0 4000n 0.0008 4120n 0.0008 4130n 0 7380n 0 7390n 0.0003
+ 7410n 0.0003 7450n -0.0012 7550n 0 7620n 0 7650n -0.005 7700n 0)
* vpre 2 mV down before the precharge, 19.5 mV down after it, then back to 1.2 mV down by 7 us
vpre_wave pre_wave 0 pwl(0 0 100n 0 101n -0.03 150n -0.03 151n 0 3990n 0 4000n -0.002 4100n -0.002
+ 4150n -0.0195 4160n -0.0195 7000n -0.0012 8000n -0.0012)

* kick: 50 fC at 3.42 us, outside the window, and 40 fC at 7.42 us
vkick_supply kick_supply 0 0.96
vkick_meter kick_supply kick_load 0
ikick kick_load 0 pwl(0 0 3420n 0 3420.001n 5u 3430n 5u 3430.001n 0 7420n 0 7420.001n 4u 7430n 4u 7430.001n 0)

* precharge: 1.2 pC at 0.1 us, outside the window, and 0.9 pC at 4.1 us
vprecharge_supply precharge_supply 0 0.9
vprecharge_meter precharge_supply precharge_load 0
iprecharge precharge_load 0 pwl(0 0 100n 0 100.001n 24u 150n 24u 150.001n 0 4100n 0 4100.001n 18u
+ 4150n 18u 4150.001n 0)

* start-up: each level steps from 2 mV off to its final one at a given time
vstart_drv start_vdrv 0 pwl(0 0 30u 0.95 {settle_drv} 0.9605 {settle_drv + 1n} 0.9585 150u 0.9585)
vstart_pre start_vpre 0 pwl(0 0 20u 0.85 {settle_pre} 0.8975 {settle_pre + 1n} 0.8995 150u 0.8995)

* loops of known gain
.include loop_stand_in.inc
xloop_ref loop_ref_gate loop_ref_out loop_stand_in gain={gain_ref} pole1={pole1_ref} pole2={pole2_ref}
xloop_drv loop_feedback_in loop_feedback loop_stand_in gain={gain_drv} pole1={pole1_drv} pole2={pole2_drv}
xloop_pre loop_pre_in loop_pre_feedback loop_stand_in gain={gain_pre} pole1={pole1_pre} pole2={pole2_pre}

* breaks as in the testbench
vt_ref loop_ref_gate loop_ref_out dc 0 ac {(1-run)*open_ref}
it_ref 0 loop_ref_out dc 0 ac {run*open_ref}
vt_drv loop_feedback_in loop_feedback dc 0 ac {(1-run)*open_drv}
it_drv 0 loop_feedback dc 0 ac {run*open_drv}
vt_pre loop_pre_in loop_pre_feedback dc 0 ac {(1-run)*open_pre}
it_pre 0 loop_pre_feedback dc 0 ac {run*open_pre}
.param run=0 open_ref=0 open_drv=0 open_pre=0

.control
op
set plot_dc = "$curplot"
alter vsupply dc=1.08
op
set plot_low = "$curplot"
alter vsupply dc=1.32
op
set plot_high = "$curplot"
alter vsupply dc=1.25

* the six loop runs, 200 points a decade
alterparam open_ref=1
alterparam run=0
reset
ac dec 200 1 100meg
set plot_ref_v = "$curplot"
alterparam run=1
reset
ac dec 200 1 100meg
set plot_ref_i = "$curplot"
alterparam open_ref=0
alterparam open_drv=1
alterparam run=0
reset
ac dec 200 1 100meg
set plot_drv_v = "$curplot"
alterparam run=1
reset
ac dec 200 1 100meg
set plot_drv_i = "$curplot"
alterparam open_drv=0
alterparam open_pre=1
alterparam run=0
reset
ac dec 200 1 100meg
set plot_pre_v = "$curplot"
alterparam run=1
reset
ac dec 200 1 100meg
set plot_pre_i = "$curplot"

save v(vdrv) v(vpre) i(vrail_meter) i(vkick_meter) i(vprecharge_meter)
tran 1n $&cycle_end 0 5n
set plot_cycle = "$curplot"
save v(start_vdrv) v(start_vpre)
tran 0.1u 150u 0 0.25u
set plot_startup = "$curplot"

.include ../../benches/measure/driver_rail.inc
.endc
