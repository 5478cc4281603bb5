* ota2 loop gain and phase margin

* supply and bias
vdd vdd 0 {vdd}
ireference reference_sink 0 1u
rreference ibias reference_sink 10k
xbias vdd 0 ibias nbias1 nbias2 vcm vcm1 bias

* static gate levels
rhigh high vdd 100
rlow low 0 100
rx1 x1 vcm 1k

* integration loop
* Each loop is broken at ota2's inverting input for the double-injection (Tian) loop
* gain. The 20 Mohm paths only set the operating point. Cb2 (0.1 pF) loads every case.
xnetwork vdd 0 x1 x2 inn vcm low high high low high low low high low high integrator2
vt inn_ota inn dc 0 ac {1-run}
it 0 inn dc 0 ac {run}
xota vdd 0 vcm inn_ota x2 nbias2 ota2
rdc_inn x2 inn 20meg
xcb2 x2 0 cap_cmim w=8.1u l=8.1u

* hold loop, C_int2 alone in feedback during sample2
xnetwork_hold vdd 0 x1 x2_hold inn_hold vcm high low low high low high high low low high integrator2
vt_hold inn_ota_hold inn_hold dc 0 ac {1-run}
it_hold 0 inn_hold dc 0 ac {run}
xota_hold vdd 0 vcm inn_ota_hold x2_hold nbias2 ota2
rdc_hold x2_hold inn_hold 20meg
xcb2_hold x2_hold 0 cap_cmim w=8.1u l=8.1u

* reset loop, C_int2 shorted while transfer2 is on
xnetwork_reset vdd 0 x1 x2_reset inn_reset vcm low high high low high low low high high low integrator2
vt_reset inn_ota_reset inn_reset dc 0 ac {1-run}
it_reset 0 inn_reset dc 0 ac {run}
xota_reset vdd 0 vcm inn_ota_reset x2_reset nbias2 ota2
xcb2_reset x2_reset 0 cap_cmim w=8.1u l=8.1u

.param run=0

.control
set noaskquit

* run both injections
alterparam run=0
reset
ac dec 20 1 1g
alterparam run=1
reset
ac dec 20 1 1g

.include $ROOT/benches/measure/ota2.inc
.endc

.end
