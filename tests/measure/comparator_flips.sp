comparator measurement, flips at known inputs

* The ramp climbs 1 mV/us from 265 mV, so bs rises at 283.4 mV (18.4 us) and falls at 279.7 mV
* (45.3 us) against a 280 mV reference. The glitch at 0.4 us, before the search starts, and the
* reference's later drift must be ignored.
* offset (283.4 + 279.7)/2 - 280 = 1.55 mV, hysteresis 283.4 - 279.7 = 3.7 mV
* expect offset_mv 1.55 0.001
* expect hysteresis_mv 3.7 0.001

vsupply vdd 0 1.08
vreference reference 0 pwl(0 0.28 2u 0.28 60u 0.29)
vramp sum 0 pwl(0 0.265 30u 0.295 60u 0.265)
vbs bs 0 pwl(0 0 350n 0 350.2n 1.08 450n 1.08 450.2n 0 18.4u 0 18.4002u 1.08 45.3u 1.08 45.3002u 0)

.control
tran 10n 60u
.include ../../benches/measure/comparator.inc
.endc

.end
