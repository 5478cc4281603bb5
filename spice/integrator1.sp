* integrator 1 network

.subckt integrator1 vdd vss vg x1 inn vcm autozero autozero_n integrate integrate_n reset1 reset1_n

* capacitors
xstore vg inn cap_cmim w=25.82u l=25.82u $ C_AZ 1 pF
xintegrate vg hold cap_cmim w=51.64u l=51.64u $ C_int1 4 pF

* vg to ground
* Each dummy is driven by the complement and takes back the channel charge its switch
* releases onto the held side.
xground vg autozero vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3 kohm at ss_cold, time constant about 5 ns on vg, so vg settles in the 0.5 clock after the bottom plates swap
xground_dummy vg autozero_n vg vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ half of xground

* auto-zero feedback
* Use nmos switches only, because vcm stays below 0.31 V, where a pmos barely conducts
* and its off-state leakage at ff_hot (about 20 pA/um) would charge hold.
xzero x1 autozero inn vss sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 7 kohm at ss_cold with its gate at 0.93 V and vcm near 0.3 V, pole with C_AZ near 24 MHz
xzero_dummy inn autozero_n inn vss sg13_lv_nmos w=0.6u l=0.2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6x of xzero, more than half because x1 takes less than half of the charge

* output plate
* The dummy's gate is high for the 3.5 us that hold floats, and its gate current (about 20 pA
* for 1 um at ff, 105 C with a 0.95 V gate) charges hold. Half-size switches halve that leak, so
* xjoin is no wider than the loop's settling needs.
xjoin x1 integrate hold vss sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 7 kohm at ss_cold, the integration loop keeps 60 deg with x1 at vcm + 40 mV
xjoin_dummy hold integrate_n hold vss sg13_lv_nmos w=0.55u l=0.2u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u $ a little over half of xjoin, which centres the offset charge over the corners with the gates on the driver rail
xreset hold reset1 vcm vss sg13_lv_nmos w=0.3u l=0.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, has 3.3 us to reset 4 pF

.ends integrator1
