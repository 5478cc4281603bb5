* CBD front-end testbench stimulus and measures

* device under test
xfrontend vdrv vpre 0 vg precharge_a_n precharge_b_n discharge_a discharge_b extend_a extend_b join join_n
+ join_vdd join_vdd_n ground_a ground_b vg_unit_a vg_unit_a_n vg_rest_a vg_rest_a_n
+ vg_unit_b vg_unit_b_n vg_rest_b vg_rest_b_n frontend

* VG load as integrator 1 presents it
xm_autozero vg autozero 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xc_integrator vg 0 cap_cmim w=51.6u l=51.6u
* wiring estimate
cw_vg vg 0 20f

* controller timing, in ns from the first clock edge
* Both tops are precharged at clock 1.0, and the short cell discharges for clock 2 and is
* precharged again at 32.0, as the controller does. Precharge and both discharge switches are on
* until 20 ns. With the emitters lifted and the tops floating, the npn13G2 carries no current and
* the operating point fails.
* Every cycle has bs = 0. Cycle 0 (B long) only sets the cells up as in a running conversion.
* Cycle 1 has A long and cycle 2 B long. Cycle 3 (A long) stops at 34.0 and then holds both
* tops with every switch open, for the leakage drift.
vprecharge_a precharge_a_source 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 100n 0 100.2n {vdd} 150n {vdd}
+ 150.2n 0 3200n 0 3200.2n {vdd} 3250n {vdd} 3250.2n 0 4100n 0 4100.2n {vdd} 4150n {vdd} 4150.2n 0
+ 8100n 0 8100.2n {vdd} 8150n {vdd} 8150.2n 0 11200n 0 11200.2n {vdd} 11250n {vdd} 11250.2n 0
+ 12100n 0 12100.2n {vdd} 12150n {vdd} 12150.2n 0)
vprecharge_b precharge_b_source 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 100n 0 100.2n {vdd} 150n {vdd}
+ 150.2n 0 4100n 0 4100.2n {vdd} 4150n {vdd} 4150.2n 0 7200n 0 7200.2n {vdd} 7250n {vdd} 7250.2n 0
+ 8100n 0 8100.2n {vdd} 8150n {vdd} 8150.2n 0 12100n 0 12100.2n {vdd} 12150n {vdd} 12150.2n 0
+ 15200n 0 15200.2n {vdd} 15250n {vdd} 15250.2n 0)
vdischarge_a discharge_a_source 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 200n 0 200.2n {vdd} 300n {vdd}
+ 300.2n 0 3300n 0 3300.2n {vdd} 3400n {vdd} 3400.2n 0 4200n 0 4200.2n {vdd} 7400n {vdd} 7400.2n 0
+ 8200n 0 8200.2n {vdd} 8300n {vdd} 8300.2n 0 11300n 0 11300.2n {vdd} 11400n {vdd} 11400.2n 0
+ 12200n 0 12200.2n {vdd} 15400n {vdd} 15400.2n 0)
vdischarge_b discharge_b_source 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 200n 0 200.2n {vdd} 3400n {vdd}
+ 3400.2n 0 4200n 0 4200.2n {vdd} 4300n {vdd} 4300.2n 0 7300n 0 7300.2n {vdd} 7400n {vdd} 7400.2n 0
+ 8200n 0 8200.2n {vdd} 11400n {vdd} 11400.2n 0 12200n 0 12200.2n {vdd} 12300n {vdd} 12300.2n 0
+ 15300n 0 15300.2n {vdd} 15400n {vdd} 15400.2n 0)
vextend_a extend_a_source 0 pwl(0 0 4100n 0 4100.2n {vdd} 8100n {vdd} 8100.2n 0 12100n 0 12100.2n
+ {vdd} 15400n {vdd} 15400.2n 0)
vextend_b extend_b_source 0 pwl(0 0 100n 0 100.2n {vdd} 4100n {vdd} 4100.2n 0 8100n 0 8100.2n {vdd}
+ 12100n {vdd} 12100.2n 0)
vjoin join_source 0 pwl(0 0 3500n 0 3500.2n {vdd} 4050n {vdd} 4050.2n 0 7500n 0 7500.2n {vdd} 8050n
+ {vdd} 8050.2n 0 11500n 0 11500.2n {vdd} 12050n {vdd} 12050.2n 0)
vvg_a vg_a_source 0 pwl(0 0 7400n 0 7400.2n {vdd} 8050n {vdd} 8050.2n 0)
vvg_b vg_b_source 0 pwl(0 0 3400n 0 3400.2n {vdd} 4050n {vdd} 4050.2n 0 11400n 0 11400.2n {vdd}
+ 12050n {vdd} 12050.2n 0)
vautozero autozero_source 0 pwl(0 0 50n 0 50.2n {vdd} 3450n {vdd} 3450.2n 0 4050n 0 4050.2n {vdd}
+ 7450n {vdd} 7450.2n 0 8050n 0 8050.2n {vdd} 11450n {vdd} 11450.2n 0 12050n 0 12050.2n {vdd})

* source impedance
rprecharge_a precharge_a_source precharge_a_in 100
rprecharge_b precharge_b_source precharge_b_in 100
rdischarge_a discharge_a_source discharge_a_in 100
rdischarge_b discharge_b_source discharge_b_in 100
rextend_a extend_a_source extend_a_in 100
rextend_b extend_b_source extend_b_in 100
rjoin join_source join_in 100
rvg_a vg_a_source vg_a_in 100
rvg_b vg_b_source vg_b_in 100
rautozero autozero_source autozero_in 100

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
xbuf_ground_a ground_a 0 vdrv 0 sg13g2_buf_1
xbuf_ground_b ground_b 0 vdrv 0 sg13g2_buf_1
xdrive_vg_unit_a vg_unit_a vg_unit_a_n vdrv 0 sg13g2_inv_1
xinv_vg_unit_a vg_unit_a_n vg_a_in vdrv 0 sg13g2_inv_1
xdrive_vg_rest_a vg_rest_a vg_rest_a_n vdrv 0 sg13g2_inv_1
xinv_vg_rest_a vg_rest_a_n vg_a_in vdrv 0 sg13g2_inv_1
xdrive_vg_unit_b vg_unit_b vg_unit_b_n vdrv 0 sg13g2_inv_1
xinv_vg_unit_b vg_unit_b_n vg_b_in vdrv 0 sg13g2_inv_1
xdrive_vg_rest_b vg_rest_b vg_rest_b_n vdrv 0 sg13g2_inv_1
xinv_vg_rest_b vg_rest_b_n vg_b_in vdrv 0 sg13g2_inv_1
xbuf_autozero autozero autozero_in vdrv 0 sg13g2_buf_1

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

* simulator temperature and the kit's MIM capacitance per um2, for the figures
btemperature temperature 0 v=temper
vcap_area cap_area 0 {cap_carea * 1e15}

.control
save v(xfrontend.top_a) v(xfrontend.top_b) v(temperature) v(cap_area)
tran 20n 40.4u

.include $ROOT/benches/measure/frontend.inc
.endc
