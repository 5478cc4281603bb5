ota1 measurement, integration loop, gain, method check and settling

* Loops T0/((1 + f/f1)(1 + f/f2)), phase not referred to its low-frequency value:
*   integration 100, 1 kHz, 200 kHz: crossing 91.0133 kHz, margin 66.1608 deg
*   auto-zero 200, 500 Hz, 50 kHz: crossing 62.4798 kHz, margin 39.1273 deg
*   integration above vcm 50, 2 kHz, 80 kHz: crossing 73.5766 kHz, margin 48.9521 deg
* The gain from the inverting input to x1 is 316.228, 50 dB, and the method check is the
* testbench's own network, so its error is nil.
* Packet run against the reference run: hold - vg is 0.1199 V more at 1499.5 ns and 0.1205 V more at
* 3050 ns, so the charge has settled to 1 - 0.1199/0.1205 = 0.49793%. x1 is 100 mV and then 101 mV
* higher, 0.990099% short.
* expect gain_db 50.0 0.0001
* expect pm_deg 66.1608 0.01
* expect crossover_mhz 0.0910133 0.00001
* expect crossover_autozero_mhz 0.0624798 0.00001
* expect loop_method_error 0 0.0001
* expect settling_error 0.0049793 0.000001
* expect output_settling_error 0.00990099 0.000001
* expect packet_step_mv 101.0 0.0001

.param gain_integrate=100 pole1_integrate=1k pole2_integrate=200k
.param gain_autozero=200 pole1_autozero=500 pole2_autozero=50k
.param gain_swing=50 pole1_swing=2k pole2_swing=80k
.include ota1_stand_in.inc

.end
