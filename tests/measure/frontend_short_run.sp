front-end measurement, run ends before the leakage window

* The run stops at 30 us, before the drift is read at 40.4 us.
* expect-fail dvbe_error_pct leakage_a_pa leakage_b_pa

.temp 60

.subckt held_tops
vtop_a top_a 0 pwl(0 0.85 7400n 0.85 7401n 0.52 7500n 0.52 7501n 0.75 11400n 0.75 11401n 0.61964
+ 11500n 0.61964 11501n 0.7 20000n 0.7 20001n 0.5 20800n 0.5 20801n 0.45 40000n 0.45 40001n 0.5004)
vtop_b top_b 0 pwl(0 0.4 7200n 0.4 7201n 0.9 7270n 0.9 7280n 0.8992 7300n 0.8992 7301n 0.7 7400n 0.7
+ 7401n 0.62 7500n 0.62 7501n 0.3 11400n 0.3 11401n 0.52264 11500n 0.52264 11501n 0.65 20000n 0.65
+ 20001n 0.6 20800n 0.6 20801n 0.55 40000n 0.55 40001n 0.5998)
.ends held_tops
xfrontend held_tops

btemperature temperature 0 v=temper
vcap_area cap_area 0 1.37

.control
save v(xfrontend.top_a) v(xfrontend.top_b) v(temperature) v(cap_area)
tran 20n 30u
.include ../../benches/measure/frontend.inc
.endc

.end
