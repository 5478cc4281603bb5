* ota1 two-stage Miller OTA

.subckt ota1 vdd vss inp inn out nbias

* pmos bias from nbias
xbias_sink pbias nbias vss vss sg13_lv_nmos w=3u l=2u ng=3 ad=0.68p as=0.68p pd=5.36u ps=5.36u $ 3 fingers against the diode's 2, about 0.24 uA at tt because the higher drain voltage adds current
xbias_diode pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit finger of the tail and source mirrors

* input stage
xtail tail pbias vdd vdd sg13_lv_pmos w=28u l=1u ng=14 ad=4.76p as=5.44p pd=32.76u ps=37.44u $ 14 fingers, 3.4 uA at tt, 0.2 V drop at ss_cold
xinput_n mirror inn tail tail sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u $ weak inversion for gm, own well at the tail for headroom at low vcm
xinput_p first inp tail tail sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u $ matched to xinput_n
xmirror_diode mirror mirror vss vss sg13_lv_nmos w=7u l=2u ng=2 ad=1.19p as=2.38p pd=7.68u ps=15.36u $ long channel for first-stage gain
xmirror_out first mirror vss vss sg13_lv_nmos w=7u l=2u ng=2 ad=1.19p as=2.38p pd=7.68u ps=15.36u $ matched to xmirror_diode

* dummy fingers at both ends of the two pairs
* They are drawn in the layout, so the kit's LVS needs them here. Every terminal of an input
* dummy is on tail, the input pair's own well, because a source on vdd would forward-bias it.
xinput_dummy_left tail tail tail tail sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xinput_dummy_right tail tail tail tail sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmirror_dummy_left vss vss vss vss sg13_lv_nmos w=3.5u l=2u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
xmirror_dummy_right vss vss vss vss sg13_lv_nmos w=3.5u l=2u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u

* output stage
xdriver out first vss vss sg13_lv_nmos w=18u l=2u ng=6 ad=3.06p as=4.08p pd=20.04u ps=26.72u $ same current density as the mirror, so no systematic offset
xsource out pbias vdd vdd sg13_lv_pmos w=36u l=1u ng=18 ad=6.12p as=6.8p pd=42.12u ps=46.8u $ 18 fingers, 4.3 uA at tt, 1.3x the tail to push the second pole out

* compensation
xzero first zero vss rhigh w=1u l=18u b=0 $ about 25 kohm, moves the Miller zero into the left half-plane near the second pole
xmiller zero out cap_cmim w=25.82u l=25.82u $ 1 pF for noise, sets the 5 to 10 MHz crossover

.ends ota1
