* integrator 2 network

.subckt integrator2 vdd vss x1 x2 inn vcm sample sample_n release release_n transfer2 transfer2_n sample2 sample2_n reset2 reset2_n

* capacitors
xsample_cap input output cap_cmim w=11.547u l=11.547u $ Cs2 0.2 pF
xintegrate inn x2 cap_cmim w=16.33u l=16.33u $ C_int2 0.4 pF, Cs2/C_int2 = 0.5

* switches
* Use nmos switches only, because every switch sits near vcm (below 0.45 V), so the
* complementary gate signals are not needed here.
xsample x1 sample input vss sg13_lv_nmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 20 kohm at ss_cold, Cs2 settles in 4.5 clocks
xrelease input release vcm vss sg13_lv_nmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsample
xtransfer output transfer2 inn vss sg13_lv_nmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ pole with Cs2 far above the 1 MHz crossover
xsample2 output sample2 vcm vss sg13_lv_nmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as xsample
xreset x2 reset2 inn vss sg13_lv_nmos w=0.6u l=0.3u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ shorts 0.4 pF within the 1 us reset

* wiring estimates
cw_x2 x2 vss 10f $ wiring estimate

.ends integrator2
