driver rail measurement, vpre loop never reaches unity gain

* The vpre loop has a gain of 0.5, so it has no crossover and no phase margin.
* expect-fail pm_deg vdrv_v startup_us current_ua

.param gain_ref=200 pole1_ref=500 pole2_ref=50k
.param gain_drv=100 pole1_drv=1k pole2_drv=200k
.param gain_pre=0.5 pole1_pre=2k pole2_pre=80k
.param settle_drv=52u settle_pre=61u
.control
let cycle_end = 8e-6
.endc
.include driver_rail_stand_in.inc

.end
