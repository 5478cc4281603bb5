* packet charge cycles: front-end, integrators and the controller timing of six cycles

* supply, bias and driver rail
vsupply vdd 0 {vdd}
ibias ibias 0 1u
rbias ibias 0 100meg
xbias vdd 0 ibias nbias1 nbias2 vcm vcm1 bias
xrail vdd 0 ibias vdrv vpre driver_rail

* front-end
xfrontend vdrv vpre 0 vg precharge_a_n precharge_b_n discharge_a discharge_b extend_a extend_b
+ join join_n join_vdd join_vdd_n ground_a ground_b vg_unit_a vg_unit_a_n vg_rest_a vg_rest_a_n
+ vg_unit_b vg_unit_b_n vg_rest_b vg_rest_b_n frontend

* integrator 1
xota1 vdd 0 vcm1 inn1 x1 nbias1 ota1
xintegrator1 vdd 0 vg x1 inn1 vcm autozero autozero_n integrate integrate_n reset1 reset1_n
+ integrator1
cw_vg vg 0 20f $ VG route estimate, as in the top level
cw_x1 x1 0 10f $ x1 route estimate

* next stage on x1
xota2 vdd 0 vcm inn2 x2 nbias2 ota2
xintegrator2 vdd 0 x1 x2 inn2 vcm sample sample_n release release_n transfer2 transfer2_n
+ sample2 sample2_n reset2 reset2_n integrator2
* adder's Cb1 and its sampling switch
* The 1 Gohm path only sets the operating point of the plate.
xcb1 cb1 0 cap_cmim w=8.1u l=8.1u
xsample_cb1 x1 sample cb1 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
rdc_cb1 cb1 vcm 1g

* controller timing, in ns, cycle k starting at 4000k
* The park (tops, emitters and extension plates on vss, reset1 on) ends at 20 ns. reset1 opens
* with it instead of at 34.0, so that cycle 0 is a whole cycle with every plate switch off, as is
* cycle 5. Cycles 1 and 2 carry ΔVBE packets with A and then B long, cycles 3 and 4 VBE packets
* with A and then B long.
* As in the converter, a VBE packet's grounded top is released at 40.0 and its emitter is held on
* vss from 36.0 to 40.5.
vprecharge_a precharge_a_source 0 pwl(0 0 100n 0 100.2n {vdd} 150n {vdd} 150.2n 0 4100n 0
+ 4100.2n {vdd} 4150n {vdd} 4150.2n 0 8100n 0 8100.2n {vdd} 8150n {vdd} 8150.2n 0 11200n 0
+ 11200.2n {vdd} 11250n {vdd} 11250.2n 0 12100n 0 12100.2n {vdd} 12150n {vdd} 12150.2n 0 16100n 0
+ 16100.2n {vdd} 16150n {vdd} 16150.2n 0 19200n 0 19200.2n {vdd} 19250n {vdd} 19250.2n 0 20100n 0
+ 20100.2n {vdd} 20150n {vdd} 20150.2n 0)
vprecharge_b precharge_b_source 0 pwl(0 0 100n 0 100.2n {vdd} 150n {vdd} 150.2n 0 3200n 0
+ 3200.2n {vdd} 3250n {vdd} 3250.2n 0 4100n 0 4100.2n {vdd} 4150n {vdd} 4150.2n 0 7200n 0
+ 7200.2n {vdd} 7250n {vdd} 7250.2n 0 8100n 0 8100.2n {vdd} 8150n {vdd} 8150.2n 0 12100n 0
+ 12100.2n {vdd} 12150n {vdd} 12150.2n 0 15200n 0 15200.2n {vdd} 15250n {vdd} 15250.2n 0 16100n 0
+ 16100.2n {vdd} 16150n {vdd} 16150.2n 0 20100n 0 20100.2n {vdd} 20150n {vdd} 20150.2n 0 23200n 0
+ 23200.2n {vdd} 23250n {vdd} 23250.2n 0)
vdischarge_a discharge_a_source 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 200n 0 200.2n {vdd} 3400n {vdd}
+ 3400.2n 0 4200n 0 4200.2n {vdd} 7400n {vdd} 7400.2n 0 8200n 0 8200.2n {vdd} 8300n {vdd} 8300.2n 0
+ 11300n 0 11300.2n {vdd} 11400n {vdd} 11400.2n 0 12200n 0 12200.2n {vdd} 15400n {vdd} 15400.2n 0
+ 15600n 0 15600.2n {vdd} 16050n {vdd} 16050.2n 0 16200n 0 16200.2n {vdd} 16300n {vdd} 16300.2n 0
+ 19300n 0 19300.2n {vdd} 19400n {vdd} 19400.2n 0
+ 20200n 0 20200.2n {vdd} 23400n {vdd} 23400.2n 0)
vdischarge_b discharge_b_source 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 200n 0 200.2n {vdd} 300n {vdd}
+ 300.2n 0 3300n 0 3300.2n {vdd} 3400n {vdd} 3400.2n 0 4200n 0 4200.2n {vdd} 4300n {vdd} 4300.2n 0
+ 7300n 0 7300.2n {vdd} 7400n {vdd} 7400.2n 0 8200n 0 8200.2n {vdd} 11400n {vdd} 11400.2n 0
+ 12200n 0 12200.2n {vdd} 12300n {vdd} 12300.2n 0 15300n 0 15300.2n {vdd} 15400n {vdd} 15400.2n 0
+ 16200n 0 16200.2n {vdd} 19400n {vdd} 19400.2n 0 19600n 0 19600.2n {vdd} 20050n {vdd} 20050.2n 0
+ 20200n 0 20200.2n {vdd} 20300n {vdd} 20300.2n 0
+ 23300n 0 23300.2n {vdd} 23400n {vdd} 23400.2n 0)
vextend_a extend_a_source 0 pwl(0 {vdd} 8100n {vdd} 8100.2n 0 12100n 0 12100.2n {vdd}
+ 16100n {vdd} 16100.2n 0 20100n 0 20100.2n {vdd})
vextend_b extend_b_source 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 8100n 0 8100.2n {vdd} 12100n {vdd}
+ 12100.2n 0 16100n 0 16100.2n {vdd} 20100n {vdd} 20100.2n 0)
vjoin join_source 0 pwl(0 0 7500n 0 7500.2n {vdd} 8050n {vdd} 8050.2n 0 11500n 0 11500.2n {vdd}
+ 12050n {vdd} 12050.2n 0)
vground_a ground_a_source 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 15500n 0 15500.2n {vdd} 16000n {vdd}
+ 16000.2n 0)
vground_b ground_b_source 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 19500n 0 19500.2n {vdd} 20000n {vdd}
+ 20000.2n 0)
vvg_unit_a vg_unit_a_source 0 pwl(0 0 7400n 0 7400.2n {vdd} 8050n {vdd} 8050.2n 0 15400n 0
+ 15400.2n {vdd} 16050n {vdd} 16050.2n 0)
vvg_rest_a vg_rest_a_source 0 pwl(0 0 7400n 0 7400.2n {vdd} 8050n {vdd} 8050.2n 0)
vvg_unit_b vg_unit_b_source 0 pwl(0 0 11400n 0 11400.2n {vdd} 12050n {vdd} 12050.2n 0 19400n 0
+ 19400.2n {vdd} 20050n {vdd} 20050.2n 0)
vvg_rest_b vg_rest_b_source 0 pwl(0 0 11400n 0 11400.2n {vdd} 12050n {vdd} 12050.2n 0)
vreset1 reset1_source 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)

* integrator 1 and next stage timing
vautozero autozero_source 0 pulse({vdd} 0 3450n 0.2n 0.2n 599.8n 4000n)
vintegrate integrate_source 0 pulse(0 {vdd} 3500n 0.2n 0.2n 499.8n 4000n)
vsample sample_source 0 pulse(0 {vdd} 3500n 0.2n 0.2n 399.8n 4000n)
vrelease release_source 0 pulse({vdd} 0 3450n 0.2n 0.2n 549.8n 4000n)
vsample2 sample2_source 0 pulse({vdd} 0 3950n 0.2n 0.2n 1199.8n 4000n)
vtransfer2 transfer2_source 0 pulse(0 {vdd} 100n 0.2n 0.2n 899.8n 4000n)
vreset2 reset2_source 0 pwl(0 {vdd} 950n {vdd} 950.2n 0)

* source impedance
rprecharge_a precharge_a_source precharge_a_in 100
rprecharge_b precharge_b_source precharge_b_in 100
rdischarge_a discharge_a_source discharge_a_in 100
rdischarge_b discharge_b_source discharge_b_in 100
rextend_a extend_a_source extend_a_in 100
rextend_b extend_b_source extend_b_in 100
rjoin join_source join_in 100
rground_a ground_a_source ground_a_in 100
rground_b ground_b_source ground_b_in 100
rvg_unit_a vg_unit_a_source vg_unit_a_in 100
rvg_rest_a vg_rest_a_source vg_rest_a_in 100
rvg_unit_b vg_unit_b_source vg_unit_b_in 100
rvg_rest_b vg_rest_b_source vg_rest_b_in 100
rautozero autozero_source autozero_in 100
rintegrate integrate_source integrate_in 100
rreset1 reset1_source reset1_in 100
rsample sample_source sample_in 100
rrelease release_source release_in 100
rsample2 sample2_source sample2_in 100
rtransfer2 transfer2_source transfer2_in 100
rreset2 reset2_source reset2_in 100

* gate drivers on the rail
xinv_precharge_a precharge_a_n precharge_a_in vdrv 0 sg13g2_inv_1
xinv_precharge_b precharge_b_n precharge_b_in vdrv 0 sg13g2_inv_1
xbuf_discharge_a discharge_a discharge_a_in vdrv 0 sg13g2_buf_1
xbuf_discharge_b discharge_b discharge_b_in vdrv 0 sg13g2_buf_1
xbuf_extend_a extend_a extend_a_in vdrv 0 sg13g2_buf_1
xbuf_extend_b extend_b extend_b_in vdrv 0 sg13g2_buf_1
xdrive_join join join_n vdrv 0 sg13g2_inv_1
xinv_join join_n join_in vdrv 0 sg13g2_inv_1
xdrive_join_vdd join_vdd join_vdd_n vdd 0 sg13g2_inv_1
xinv_join_vdd join_vdd_n join_in vdd 0 sg13g2_inv_1
xbuf_ground_a ground_a ground_a_in vdrv 0 sg13g2_buf_1
xbuf_ground_b ground_b ground_b_in vdrv 0 sg13g2_buf_1
xdrive_vg_unit_a vg_unit_a vg_unit_a_n vdrv 0 sg13g2_inv_1
xinv_vg_unit_a vg_unit_a_n vg_unit_a_in vdrv 0 sg13g2_inv_1
xdrive_vg_rest_a vg_rest_a vg_rest_a_n vdrv 0 sg13g2_inv_1
xinv_vg_rest_a vg_rest_a_n vg_rest_a_in vdrv 0 sg13g2_inv_1
xdrive_vg_unit_b vg_unit_b vg_unit_b_n vdrv 0 sg13g2_inv_1
xinv_vg_unit_b vg_unit_b_n vg_unit_b_in vdrv 0 sg13g2_inv_1
xdrive_vg_rest_b vg_rest_b vg_rest_b_n vdrv 0 sg13g2_inv_1
xinv_vg_rest_b vg_rest_b_n vg_rest_b_in vdrv 0 sg13g2_inv_1
xdrive_autozero autozero autozero_n vdrv 0 sg13g2_inv_1
xinv_autozero autozero_n autozero_in vdrv 0 sg13g2_inv_1
xdrive_integrate integrate integrate_n vdrv 0 sg13g2_inv_1
xinv_integrate integrate_n integrate_in vdrv 0 sg13g2_inv_1
xdrive_reset1 reset1 reset1_n vdrv 0 sg13g2_inv_1
xinv_reset1 reset1_n reset1_in vdrv 0 sg13g2_inv_1
xdrive_sample sample sample_n vdrv 0 sg13g2_inv_1
xinv_sample sample_n sample_in vdrv 0 sg13g2_inv_1
xdrive_release release release_n vdrv 0 sg13g2_inv_1
xinv_release release_n release_in vdrv 0 sg13g2_inv_1
xdrive_sample2 sample2 sample2_n vdrv 0 sg13g2_inv_1
xinv_sample2 sample2_n sample2_in vdrv 0 sg13g2_inv_1
xdrive_transfer2 transfer2 transfer2_n vdrv 0 sg13g2_inv_1
xinv_transfer2 transfer2_n transfer2_in vdrv 0 sg13g2_inv_1
xdrive_reset2 reset2 reset2_n vdrv 0 sg13g2_inv_1
xinv_reset2 reset2_n reset2_in vdrv 0 sg13g2_inv_1

* time-step guide
* ngspice lets the step grow to tmax during a logarithmic discharge, which moves V_S by up to 2 mV.
* These breakpoints, 20% apart in the time since a window began, hold V_S to about 10 uV.
.subckt step_guide node start=0
vguide node 0 pwl(0 0 0.01n 1 0.012n 0 0.0144n 1 0.0173n 0 0.0207n 1 0.0249n 0 0.0299n 1 0.0358n 0
+ 0.043n 1 0.0516n 0 0.0619n 1 0.0743n 0 0.0892n 1 0.107n 0 0.128n 1 0.154n 0 0.185n 1 0.222n 0
+ 0.266n 1 0.319n 0 0.383n 1 0.46n 0 0.552n 1 0.662n 0 0.795n 1 0.954n 0 1.14n 1 1.37n 0 1.65n 1
+ 1.98n 0 2.37n 1 2.85n 0 3.42n 1 4.1n 0 4.92n 1 5.91n 0 7.09n 1 8.51n 0 10.2n 1 12.2n 0 14.7n 1
+ 17.6n 0 21.2n 1 25.4n 0 30.5n 1 36.6n 0 43.9n 1 52.7n 0 63.2n 1 75.8n 0 91n 1 109n 0 131n 1 157n 0
+ 189n 1 226n 0 272n 1 326n 0 391n 1 470n 0 563n 1 676n 0 811n 1 974n 0 1.17e+03n 1 1.4e+03n 0
+ 1.68e+03n 1 2.02e+03n 0 2.42e+03n 1 2.91e+03n 0) td={start}
rguide node 0 1meg
.ends step_guide
xguide_long_1 guide_long_1 step_guide start=4200n
xguide_short_1 guide_short_1 step_guide start=7300n
xguide_end_1 guide_end_1 step_guide start=7400n
xguide_long_2 guide_long_2 step_guide start=8200n
xguide_short_2 guide_short_2 step_guide start=11300n
xguide_end_2 guide_end_2 step_guide start=11400n
xguide_long_3 guide_long_3 step_guide start=12200n
xguide_short_3 guide_short_3 step_guide start=15300n
xguide_end_3 guide_end_3 step_guide start=15400n
xguide_long_4 guide_long_4 step_guide start=16200n
xguide_short_4 guide_short_4 step_guide start=19300n
xguide_end_4 guide_end_4 step_guide start=19400n
