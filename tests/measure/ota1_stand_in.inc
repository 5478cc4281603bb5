* ota1 stand-in

* open-loop gain of 316.228 (50 dB) from the inverting input to x1
vvcm vcm 0 0
ex1 x1 0 vcm inn_ota 316.228

* loops of known gain
.include loop_stand_in.inc
xloop inn_ota inn loop_stand_in gain={gain_integrate} pole1={pole1_integrate} pole2={pole2_integrate}
xloop_az inn_ota_az inn_az loop_stand_in gain={gain_autozero} pole1={pole1_autozero} pole2={pole2_autozero}
xloop_swing inn_ota_swing inn_swing loop_stand_in gain={gain_swing} pole1={pole1_swing} pole2={pole2_swing}

* breaks as in the testbench
vt inn_ota inn dc 0 ac {1-run}
it 0 inn dc 0 ac {run}
vt_az inn_ota_az inn_az dc 0 ac {1-run}
it_az 0 inn_az dc 0 ac {run}
vt_swing inn_ota_swing inn_swing dc 0 ac {1-run}
it_swing 0 inn_swing dc 0 ac {run}

* the testbench's method check, whose closed form the measurement holds
gcheck check_a 0 check_c 0 1m
rcheck_a check_a 0 100k
ccheck_a check_a 0 1p
rcheck_f check_a check_x 10k
vt_check check_y check_x dc 0 ac {1-run}
it_check 0 check_x dc 0 ac {run}
ccheck_y check_y 0 2p
rcheck_c check_y check_c 5k
ccheck_c check_c 0 3p

* settling runs: C_int1's plate, VG and x1 at 1499.5 and 3050 ns, as fractions of the 86 mV step
.subckt network_stand_in
vhold hold 0 pwl(0 0.3 1490n 0.3 1491n {0.5 + 0.12*step/0.086} 1510n {0.5 + 0.12*step/0.086}
+ 1511n 0.3 3040n 0.3 3041n {0.5 + 0.1205*step/0.086} 3060n {0.5 + 0.1205*step/0.086} 3061n 0.3)
.ends network_stand_in
xnetwork_st network_stand_in
vvg_st vg_st 0 pwl(0 0.2 1490n 0.2 1491n {0.45 + 0.0001*step/0.086} 1510n {0.45 + 0.0001*step/0.086}
+ 1511n 0.2 3040n 0.2 3041n 0.45 3060n 0.45 3061n 0.2)
vx1_st x1_st 0 pwl(0 0.9 1490n 0.9 1491n {0.6 + 0.1*step/0.086} 1510n {0.6 + 0.1*step/0.086}
+ 1511n 0.9 3040n 0.9 3041n {0.6 + 0.101*step/0.086} 3060n {0.6 + 0.101*step/0.086} 3061n 0.9)
.param run=0 step=0.086

.control
alterparam run=0
reset
ac dec 200 1 1g
alterparam run=1
reset
ac dec 200 1 1g

save v(x1_st) v(vg_st) v(xnetwork_st.hold)
tran 0.2n 3100n
set plot_packet = "$curplot"
alterparam step=0
reset
tran 0.2n 3100n
set plot_reference = "$curplot"

.include ../../benches/measure/ota1.inc
.endc
