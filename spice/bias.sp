* himtherm bias and vcm

.subckt bias vdd vss ibias nbias1 nbias2 vcm vcm1

* reference branch
xreference ibias ibias vdd vdd sg13_lv_pmos w=20u l=2u ng=10 ad=3.4p as=4.08p pd=23.4u ps=28.08u $ 10 fingers carry the 1 uA from the pin, 0.1 uA each
xdecouple_reference vdd ibias cap_cmim w=25.82u l=25.82u $ 1 pF, filters the bench current and supply steps

* ota bias
* ota2's bias finger has the same size and current as a finger of this diode, so both OTAs
* share it and nbias2 is joined to nbias1.
xmirror1 nbias1 ibias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one finger, 0.1 uA
xdiode1 nbias1 nbias1 vss vss sg13_lv_nmos w=2u l=2u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ 0.05 uA a finger, the unit of both OTA mirrors
xdecouple1 nbias1 vss cap_cmim w=25.82u l=25.82u $ 1 pF
xjoin_bias nbias1 nbias2 vss rppd w=0.5u l=0.5u b=0 $ a short strap, carries no current

* vcm level
* vcm is a resistor drop copied by an NMOS follower, so it stays near 0.28 V over temperature
* instead of following a PMOS threshold from 0.44 V cold to 0.25 V hot. The diode and the
* follower carry the same current at the same size, so their gate-source drops cancel.
xmirror_level level ibias vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ two fingers, 0.2 uA
xlevel_diode level level drop vss sg13_lv_nmos w=4u l=2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ same size as the follower
xdrop1 drop drop2 vss rppd w=0.5u l=650u b=0 $ four segments make 1.35 Mohm, 0.27 V at 0.2 uA, rppd for its 10% spread and flat temperature coefficient
xdrop2 drop2 drop3 vss rppd w=0.5u l=650u b=0
xdrop3 drop3 drop4 vss rppd w=0.5u l=650u b=0
xdrop4 drop4 vss vss rppd w=0.5u l=650u b=0
xlevel_filter level vss cap_cmim w=57.74u l=57.74u $ 5 pF against the level node's 1.4 Mohm, a pole near 23 kHz that keeps the drop's and the mirror's noise off vcm1 in the transfer

* vcm follower
xfollower vdd level vcm vss sg13_lv_nmos w=4u l=2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ 0.2 uA, about 170 kohm out
xsink vcm nbias1 vss vss sg13_lv_nmos w=4u l=2u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u $ four diode fingers, 0.2 uA

* quiet vcm for ota1
* ota1's own copy of the level, so the kicks of the next stage's switches on vcm do not reach VG
* through ota1's input during the transfer.
xfollower1 vdd level vcm1 vss sg13_lv_nmos w=4u l=2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ as xfollower
xsink1 vcm1 nbias1 vss vss sg13_lv_nmos w=4u l=2u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u $ as xsink, 0.2 uA
xquiet vcm1 vss cap_cmim w=36.5u l=36.5u $ 2 pF, holds vcm1 against ota1's input kick

* vcm reservoir
* The follower alone is about 170 kohm, so the 40 pF sets how far one switched-capacitor kick
* moves vcm during the transfer.
xreservoir1 vcm vss cap_cmim w=57.74u l=57.74u $ 5 pF
xreservoir2 vcm vss cap_cmim w=57.74u l=57.74u $ 5 pF
xreservoir3 vcm vss cap_cmim w=57.74u l=57.74u $ 5 pF
xreservoir4 vcm vss cap_cmim w=57.74u l=57.74u $ 5 pF
xreservoir5 vcm vss cap_cmim w=57.74u l=57.74u $ 5 pF
xreservoir6 vcm vss cap_cmim w=57.74u l=57.74u $ 5 pF
xreservoir7 vcm vss cap_cmim w=57.74u l=57.74u $ 5 pF
xreservoir8 vcm vss cap_cmim w=57.74u l=57.74u $ 5 pF

.ends bias
