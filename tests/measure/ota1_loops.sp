ota1 measurement, auto-zero and swing loops

* Loops T0/((1 + f/f1)(1 + f/f2)), phase not referred to its low-frequency value:
*   integration 100, 1 kHz, 200 kHz: crossing 91.0133 kHz, margin 66.1608 deg
*   auto-zero 200, 500 Hz, 50 kHz: crossing 62.4798 kHz, margin 39.1273 deg
*   integration above vcm 50, 2 kHz, 80 kHz: crossing 73.5766 kHz, margin 48.9521 deg
* expect pm_autozero_deg 39.1273 0.01
* expect pm_swing_deg 48.9521 0.01
* expect crossover_autozero_mhz 0.0624798 0.00001

.param gain_integrate=100 pole1_integrate=1k pole2_integrate=200k
.param gain_autozero=200 pole1_autozero=500 pole2_autozero=50k
.param gain_swing=50 pole1_swing=2k pole2_swing=80k
.include ota1_stand_in.inc

.end
