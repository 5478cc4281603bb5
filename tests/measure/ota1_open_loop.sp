ota1 measurement, auto-zero loop never reaches unity gain

* The auto-zero loop has a gain of 0.5, so it has no crossover and no phase margin.
* expect-fail pm_deg pm_autozero_deg gain_db

.param gain_integrate=100 pole1_integrate=1k pole2_integrate=200k
.param gain_autozero=0.5 pole1_autozero=500 pole2_autozero=50k
.param gain_swing=50 pole1_swing=2k pole2_swing=80k
.include ota1_stand_in.inc

.end
