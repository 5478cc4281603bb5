integrator 1 offset measurement, known charges

* C_int1 at 27 C is 1.5 fF x 51.64^2 + 40 aF x 206.56 = 4008.30 fF, so 0.01 mV is 0.040083 fC.
* hold - vg is 0.4, 0.41, 0.43, 0.45 and 0.46 mV in cycles 0 to 4, so the cycles carry -0.040083,
* -0.080166, -0.080166 and -0.040083 fC, and the mean of cycles 1 to 3 is -0.066805 fC.
* expect q_cycle_0 -0.040083 0.000002
* expect q_cycle_1 -0.080166 0.000002
* expect q_cycle_2 -0.080166 0.000002
* expect q_cycle_3 -0.040083 0.000002
* expect q_offset_fc -0.066805 0.000002
* expect q_spread_fc 0.040083 0.000002

.temp 27
.include integrator1_alone_stand_in.inc

.control
save v(xintegrator1.hold) v(vg) v(temperature) v(cap_area)
tran 20n 16.05u
.include ../../benches/measure/integrator1_alone.inc
.endc

.end
