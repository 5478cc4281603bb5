driver rail measurement, vdrv loop the worst, vdrv settling last

* At 1.25 V: vdrv 0.9602 V, vpre 0.899 V, 0.5 uA. From 1.08 to 1.32 V vdrv moves 0.96 mV and vpre
* 4.8 mV, so 20 log10(0.24/0.00096) = 47.9588 dB and 20 log10(0.24/0.0048) = 33.9794 dB.
* Before the precharge (4.099 us) vpre is 0.897 V and vdrv 0.961 V, a gap of 64 mV. vpre is
* 0.8795 V at 4.151 us (sag 17.5 mV) and 0.8978 V at 7.999 us (recovery 0.8 mV).
* Kick: 0.9605 - 0.959 V = 1.5 mV and 40 fC. Precharge 0.9 pC. Rail current (2 + 0.8 pC)/4 us.
* Loops T0/((1 + f/f1)(1 + f/f2)), phase from 1 Hz:
*   reference 100, 1 kHz, 200 kHz: crossing 91.0133 kHz, margin 66.2184 deg
*   vdrv 200, 500 Hz, 50 kHz: 62.4798 kHz, 39.2431 deg
*   vpre 50, 2 kHz, 80 kHz: 73.5766 kHz, 48.9814 deg
* vdrv settles at 67 us, vpre at 44 us.
* expect vdrv_v 0.9602 0.000001
* expect vpre_idle_v 0.899 0.000001
* expect idle_current_ua 0.5 0.00001
* expect vdrv_psrr_db 47.9588 0.001
* expect vpre_psrr_db 33.9794 0.001
* expect vpre_v 0.897 0.000001
* expect vpre_gap_mv 64.0 0.001
* expect vpre_sag_mv 17.5 0.001
* expect vpre_recovery_mv 0.8 0.001
* expect vdrv_kick_mv 1.5 0.001
* expect kick_charge_fc 40.0 0.01
* expect precharge_charge_pc 0.9 0.0001
* expect current_ua 0.7 0.0001
* expect pm_deg 39.2431 0.01
* expect pm_reference_deg 66.2184 0.01
* expect pm_vdrv_deg 39.2431 0.01
* expect pm_vpre_deg 48.9814 0.01
* expect crossover_reference_khz 91.0133 0.01
* expect crossover_vdrv_khz 62.4798 0.01
* expect crossover_vpre_khz 73.5766 0.01
* expect startup_us 67.0 0.002

.param gain_ref=100 pole1_ref=1k pole2_ref=200k
.param gain_drv=200 pole1_drv=500 pole2_drv=50k
.param gain_pre=50 pole1_pre=2k pole2_pre=80k
.param settle_drv=67u settle_pre=44u
.control
let cycle_end = 8e-6
.endc
.include driver_rail_stand_in.inc

.end
