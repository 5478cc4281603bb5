front-end measurement, held tops at known levels

* Each top sits on a plateau around every time that the measurement reads, and elsewhere on
* levels that would give other figures.
* cycle 1 (A long) at 7.445 us: top_a 0.52 V, top_b 0.62 V, so dvbe_ab is 100 mV
* cycle 2 (B long) at 11.445 us: top_b 0.52264 V, top_a 0.61964 V, so dvbe_ba is 97 mV
* At 60 C, (kT/q) ln 32 = 99.4966 mV, and the mean of 98.5 mV is 1.00162% low.
* The short top falls from 0.9 V (7.255 us) to 0.8992 V (7.295 us), a sag of 0.8 mV.
* Drift from 20.4 to 40.4 us: top_a +0.4 mV, top_b -0.2 mV. With 1.37 fF/um2, a top of 15 pieces
* is 15 (1.37 fF x 6.615^2 + 40 aF x 26.46) = 915.108 fF, so 18.3022 pA and -9.15108 pA.
* expect dvbe_ab_mv 100.0 0.001
* expect dvbe_ba_mv 97.0 0.001
* expect dvbe_error_pct -1.00162 0.0001
* expect short_sag_mv 0.8 0.0001
* expect precharge_v 0.9 0.00001
* expect v_short 0.61982 0.000001
* expect v_long 0.52132 0.000001
* expect leakage_a_pa 18.3022 0.001
* expect leakage_b_pa -9.15108 0.001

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
tran 20n 40.4u
.include ../../benches/measure/frontend.inc
.endc

.end
