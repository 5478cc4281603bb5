* integrator 1 stand-in

btemperature temperature 0 v=temper
vcap_area cap_area 0 1.5

* hold and VG at clock 0.3 of cycles 0 to 4: hold 0.28 V plus 0.5, 0.52, 0.55, 0.56 and 0.58 mV,
* VG 0.1, 0.11, 0.12, 0.11 and 0.12 mV, each level held from clock 20 of the cycle before
.subckt integrator_stand_in
vhold hold 0 pwl(0 0.2805 2000n 0.2805 2001n 0.28052 6000n 0.28052 6001n 0.28055 10000n 0.28055
+ 10001n 0.28056 14000n 0.28056 14001n 0.28058)
.ends integrator_stand_in
xintegrator1 integrator_stand_in
vvg vg 0 pwl(0 0.1m 2000n 0.1m 2001n 0.11m 6000n 0.11m 6001n 0.12m 10000n 0.12m 10001n 0.11m
+ 14000n 0.11m 14001n 0.12m)
