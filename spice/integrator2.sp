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

* dummies
* Half-size devices that turn on as their switch turns off, each on the plate where that
* switch's charge would otherwise stay and be transferred into C_int2 at clock 1: the input plate
* when x1's switch opens at 39.0 (the output plate is still on vcm), and the output plate when
* sample2 opens at 39.5 and when transfer2 opens at 10.5. Without them integrator 2 had an offset
* of -4.0 mV at tt and -7.8 mV at ff_hot, referred to x1 (10-cycle scratch run of the converter),
* which gave most of the 64-cycle conversion's μ error.
xsample_dummy input sample_n input vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ half of xsample
xsample2_dummy output sample2_n output vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ half of xsample2
xtransfer_dummy output transfer2_n output vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ half of xtransfer

* wiring estimates
cw_x2 x2 vss 10f $ wiring estimate

.ends integrator2
