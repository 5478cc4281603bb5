integrator 1 offset measurement, run ends after cycle 2

* The run stops at 12 us, before clock 0.3 of cycles 3 and 4.
* expect-fail q_offset_fc q_spread_fc q_cycle_3

.temp 27
.include integrator1_alone_stand_in.inc

.control
save v(xintegrator1.hold) v(vg) v(temperature) v(cap_area)
tran 20n 12u
.include ../../benches/measure/integrator1_alone.inc
.endc

.end
