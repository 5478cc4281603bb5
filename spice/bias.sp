* himtherm bias and vcm

.subckt bias vdd vss ibias nbias1 nbias2 vcm

* reference branch
xreference ibias ibias vdd vdd sg13_lv_pmos w=20u l=2u ng=10 ad=3.4p as=4.08p pd=23.4u ps=28.08u $ 10 fingers carry the 1 uA from the pin, 0.1 uA each
xdecouple_reference vdd ibias cap_cmim w=25.82u l=25.82u $ 1 pF, filters the bench current and supply steps

* ota1 bias
xmirror1 nbias1 ibias vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one finger, 0.1 uA
xdiode1 nbias1 nbias1 vss vss sg13_lv_nmos w=2u l=2u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ unit of the ota1 nmos mirror
xdecouple1 nbias1 vss cap_cmim w=25.82u l=25.82u $ 1 pF

* vcm and ota2 bias
* Route the vcm follower current into the ota2 diode, so the follower costs no extra branch.
xmirror_vcm vcm ibias vdd vdd sg13_lv_pmos w=8u l=2u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u $ four fingers, 0.4 uA into the follower
xfollower nbias2 vss vcm vcm sg13_lv_pmos w=4u l=1u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ vcm is one source-gate drop above ground, own well so it does not move with vdd
xdiode2 nbias2 nbias2 vss vss sg13_lv_nmos w=8u l=2u ng=8 ad=1.36p as=1.7p pd=10.72u ps=13.4u $ 8 fingers, 0.05 uA each like ota2's bias finger
xdecouple2 nbias2 vss cap_cmim w=25.82u l=25.82u $ 1 pF

* vcm reservoir
* The follower alone is about 100 kohm, so the 40 pF sets how far one switched-capacitor kick moves vcm.
xreservoir1 vcm vss cap_cmim w=57.74u l=57.74u $ 5 pF
xreservoir2 vcm vss cap_cmim w=57.74u l=57.74u $ 5 pF
xreservoir3 vcm vss cap_cmim w=57.74u l=57.74u $ 5 pF
xreservoir4 vcm vss cap_cmim w=57.74u l=57.74u $ 5 pF
xreservoir5 vcm vss cap_cmim w=57.74u l=57.74u $ 5 pF
xreservoir6 vcm vss cap_cmim w=57.74u l=57.74u $ 5 pF
xreservoir7 vcm vss cap_cmim w=57.74u l=57.74u $ 5 pF
xreservoir8 vcm vss cap_cmim w=57.74u l=57.74u $ 5 pF

.ends bias
