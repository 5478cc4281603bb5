* ota2 two-stage Miller OTA

.subckt ota2 vdd vss inp inn out nbias

* pmos bias from nbias
xbias_sink pbias nbias vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ one finger of the 8-finger nbias2 diode
xbias_diode pbias pbias vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit finger of the tail and source mirrors

* input stage
xtail tail pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u $ 4 fingers of the bias diode
xinput_n mirror inn tail tail sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ weak inversion, own well at the tail for headroom at low vcm
xinput_p first inp tail tail sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matched to xinput_n
xmirror_diode mirror mirror vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long channel for first-stage gain
xmirror_out first mirror vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matched to xmirror_diode

* output stage
xdriver out first vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twice the mirror width, keeps the first-stage node light
xsource out pbias vdd vdd sg13_lv_pmos w=7u l=1u ng=7 ad=1.36p as=1.36p pd=10.72u ps=10.72u $ 7 fingers, second stage carries 1.75x the tail for phase margin with C_int2 shorted

* compensation
xzero first zero vss rhigh w=0.5u l=30u b=0 $ about 90 kohm, left half-plane zero
xmiller zero out cap_cmim w=18.26u l=18.26u $ 0.5 pF, crossover about 0.9 MHz, 5 loop time constants in the 1 us of transfer2

.ends ota2
