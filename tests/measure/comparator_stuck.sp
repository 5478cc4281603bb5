comparator measurement, bs never flips back on the falling ramp

* expect-fail offset_mv hysteresis_mv

vsupply vdd 0 1.2
vreference reference 0 0.28
vramp sum 0 pwl(0 0.265 30u 0.295 60u 0.265)
vbs bs 0 pwl(0 0 18.4u 0 18.4002u 1.2)

.control
tran 10n 60u
.include ../../benches/measure/comparator.inc
.endc

.end
