* ota1 loop gain, phase margin and settling

* supply and bias
* The stability loops run on the nominal 1 uA, the settling run on 0.8 uA (20% low).
vdd vdd 0 {vdd}
ireference reference_sink 0 1u
rreference ibias reference_sink 10k
xbias vdd 0 ibias nbias1 nbias2 vcm vcm1 bias
ilow low_sink 0 0.8u
rlow ibias_low low_sink 10k
xbias_low vdd 0 ibias_low nbias1_low nbias2_low vcm_low vcm1_low bias

* static gate levels
* Integrator 1's switches take their gates from the driver rail, here at its lowest level.
rhigh high vdd 100
rlow_level low 0 100
vrail rail_source 0 {gate}
rrail rail_source rail 100

* integration loop
* The loop is broken at ota1's inverting input, where vt and it inject for the
* double-injection (Tian) loop gain. The 20 Mohm paths only set the operating point.
xnetwork vdd 0 vg x1 inn vcm low rail rail low low rail integrator1
cw_vg vg 0 20f $ VG route estimate, as in the top level
cw_x1 x1 0 10f $ x1 route estimate
vt inn_ota inn dc 0 ac {1-run}
it 0 inn dc 0 ac {run}
xota vdd 0 vcm1 inn_ota x1 nbias1 ota1
xpacket vg packet cap_cmim w=18.26u l=18.26u
rpacket packet tops 1k
vtops tops 0 0.6
xsecond vdd 0 x1 x2 inn2 vcm high low low high low high high low low high integrator2
xota2 vdd 0 vcm inn2 x2 nbias2 ota2
xcb1 cb1 0 cap_cmim w=8.1u l=8.1u
xsample_cb1 x1 high cb1 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
rdc_inn x1 inn 20meg
rdc_vg vg 0 20meg
rdc_inn2 x2 inn2 20meg

* integration loop with x1 above vcm
* A bench current through the 20 Mohm path holds x1 at vcm + shift, where the switches that pass
* x1 are at their weakest.
xnetwork_swing vdd 0 vg_swing x1_swing inn_swing vcm low rail rail low low rail integrator1
cw_vg_swing vg_swing 0 20f $ VG route estimate, as in the top level
cw_x1_swing x1_swing 0 10f $ x1 route estimate
vt_swing inn_ota_swing inn_swing dc 0 ac {1-run}
it_swing 0 inn_swing dc 0 ac {run}
xota_swing vdd 0 vcm1 inn_ota_swing x1_swing nbias1 ota1
xpacket_swing vg_swing packet_swing cap_cmim w=18.26u l=18.26u
rpacket_swing packet_swing tops 1k
xsecond_swing vdd 0 x1_swing x2_swing inn2_swing vcm high low low high low high high low low high integrator2
xota2_swing vdd 0 vcm inn2_swing x2_swing nbias2 ota2
xcb1_swing cb1_swing 0 cap_cmim w=8.1u l=8.1u
xsample_cb1_swing x1_swing high cb1_swing 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
rdc_inn_swing x1_swing inn_swing 20meg
ishift inn_swing 0 {shift/20meg}
rdc_vg_swing vg_swing 0 20meg
rdc_inn2_swing x2_swing inn2_swing 20meg

* auto-zero loop
xnetwork_az vdd 0 vg_az x1_az inn_az vcm rail low low rail rail low integrator1
cw_vg_az vg_az 0 20f $ VG route estimate, as in the top level
cw_x1_az x1_az 0 10f $ x1 route estimate
vt_az inn_ota_az inn_az dc 0 ac {1-run}
it_az 0 inn_az dc 0 ac {run}
xota_az vdd 0 vcm1 inn_ota_az x1_az nbias1 ota1
xpacket_az vg_az packet_az cap_cmim w=18.26u l=18.26u
rpacket_az packet_az tops 1k

* method check
* A passive loop with one transconductor, whose loop gain is known in closed form.
gcheck check_a 0 check_c 0 1m
rcheck_a check_a 0 100k
ccheck_a check_a 0 1p
rcheck_f check_a check_x 10k
vt_check check_y check_x dc 0 ac {1-run}
it_check 0 check_x dc 0 ac {run}
ccheck_y check_y 0 2p
rcheck_c check_y check_c 5k
ccheck_c check_c 0 3p

* settling of one packet
* Gates switch as at 34.5 (autozero off), 35.0 (integrate, sample, join) and 39.5 (sample off).
vautozero autozero_src 0 pwl(0 {gate} 1000n {gate} 1000.2n 0)
vautozero_n autozero_n_src 0 pwl(0 0 1000n 0 1000.2n {gate})
vintegrate integrate_src 0 pwl(0 0 1050n 0 1050.2n {gate})
vintegrate_n integrate_n_src 0 pwl(0 {gate} 1050n {gate} 1050.2n 0)
vsample sample_src 0 pwl(0 0 1050n 0 1050.2n {vdd} 1500n {vdd} 1500.2n 0)
vsample_n sample_n_src 0 pwl(0 {vdd} 1050n {vdd} 1050.2n 0 1500n 0 1500.2n {vdd})
vrelease release_src 0 pwl(0 {vdd} 1000n {vdd} 1000.2n 0)
vrelease_n release_n_src 0 pwl(0 0 1000n 0 1000.2n {vdd})
vreset reset_src 0 pwl(0 {gate} 900n {gate} 900.2n 0)
vreset_n reset_n_src 0 pwl(0 0 900n 0 900.2n {gate})
vreset2 reset2_src 0 pwl(0 {vdd} 900n {vdd} 900.2n 0)
vreset2_n reset2_n_src 0 pwl(0 0 900n 0 900.2n {vdd})
rautozero autozero_src autozero 100
rautozero_n autozero_n_src autozero_n 100
rintegrate integrate_src integrate 100
rintegrate_n integrate_n_src integrate_n 100
rsample sample_src sample 100
rsample_n sample_n_src sample_n 100
rrelease release_src release 100
rrelease_n release_n_src release_n 100
rreset reset_src reset 100
rreset_n reset_n_src reset_n 100
rreset2 reset2_src reset2 100
rreset2_n reset2_n_src reset2_n 100
xnetwork_st vdd 0 vg_st x1_st inn_st vcm_low autozero autozero_n integrate integrate_n reset reset_n integrator1
cw_vg_st vg_st 0 20f $ VG route estimate, as in the top level
cw_x1_st x1_st 0 10f $ x1 route estimate
xota_st vdd 0 vcm1_low inn_st x1_st nbias1_low ota1
xsecond_st vdd 0 x1_st x2_st inn2_st vcm_low sample sample_n release release_n low high high low reset2 reset2_n integrator2
xota2_st vdd 0 vcm_low inn2_st x2_st nbias2_low ota2
xcb1_st cb1_st 0 cap_cmim w=8.1u l=8.1u
xsample_cb1_st x1_st sample cb1_st 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
rdc_cb1 cb1_st vcm_low 1g

* packet of about 43 fC
* The joined tops move by step through 1 kohm and 0.5 pF, which also loads vg as the packet does.
xpacket_st vg_st packet_st cap_cmim w=18.26u l=18.26u
rpacket_st packet_st tops_st 1k
vtops_st tops_st 0 pwl(0 0.6 1050n 0.6 1051n {0.6+step})

.param run=0 step=0.086 gate=0.93 shift=0.04

.control
set noaskquit

* run both injections
alterparam run=0
reset
ac dec 20 1 1g
alterparam run=1
reset
ac dec 20 1 1g
echo "ota1: ac done"

* packet run and reference run
save v(x1_st) v(vg_st) v(xnetwork_st.hold)
tran 1n 3100n
set plot_packet = "$curplot"
echo "ota1: packet run done"

alterparam step=0
reset
tran 1n 3100n
set plot_reference = "$curplot"
echo "ota1: reference run done"

* figures
.include $ROOT/benches/measure/ota1.inc

* keep the integration loop's gain and phase margin for the datasheet's plot
setplot ac2
wrdata ota1_loop.txt db(loop) margin
.endc

.end
