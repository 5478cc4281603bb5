ota2 measurement, integration loop and gain

* Loops T0/((1 + f/f1)(1 + f/f2)), phase not referred to its low-frequency value:
*   integrate 100, 1kHz, 200kHz: crossing 91.0133 kHz, margin 66.1608 deg
*   hold 200, 500Hz, 50kHz: crossing 62.4798 kHz, margin 39.1273 deg
*   reset 50, 2kHz, 80kHz: crossing 73.5766 kHz, margin 48.9521 deg
* The gain from the inverting input to x2 is 562.341, 55 dB.
* expect gain_db 55.0 0.0001
* expect pm_integrate_deg 66.1608 0.01
* expect crossover_mhz 0.0910133 0.00001

.param gain_integrate=100 pole1_integrate=1k pole2_integrate=200k
.param gain_hold=200 pole1_hold=500 pole2_hold=50k
.param gain_reset=50 pole1_reset=2k pole2_reset=80k
.include ota2_stand_in.inc

.end
