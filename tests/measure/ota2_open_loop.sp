ota2 measurement, reset loop never reaches unity gain

* The reset loop has a gain of 0.5, so it has no crossover and no phase margin.
* expect-fail pm_deg pm_reset_deg gain_db

.param gain_integrate=100 pole1_integrate=1k pole2_integrate=200k
.param gain_hold=200 pole1_hold=500 pole2_hold=50k
.param gain_reset=0.5 pole1_reset=2k pole2_reset=80k
.include ota2_stand_in.inc

.end
