* himtherm adder
.subckt adder vdd vss x1 x2 sum sample sample_n sample2 sample2_n add add_n

* Sample x1 onto Cb1, whose top plate is the comparator input
* Using Cb1's plate as sum leaves no floating node that would carry the last sum into the next.
xsample1_n x1 sample sum vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ at most 0.18 Mohm at ss_cold, 20 ns against the 450 ns window
xsample1_p x1 sample_n sum vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ equal to the NMOS, so their injection partly cancels

* Sample x2 onto Cb2
xsample2_n x2 sample2 top2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as for x1
xsample2_p x2 sample2_n top2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as for x1

* Join Cb2 to Cb1
xadd_n top2 add sum vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ at most 70 kohm at ss_cold, 14 time constants before the strobe
xadd_p top2 add_n sum vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ equal to the NMOS, so their feedthrough partly cancels

* Sampling capacitors
xcb1 sum vss cap_cmim w=8.1u l=8.1u $ 0.1 pF, a small load on ota1
xcb2 top2 vss cap_cmim w=8.35u l=8.35u $ 6 fF above Cb1, which also carries the comparator input and its wiring

* Wiring estimates
cw_sum sum vss 5f $ wiring estimate, adder to comparator
cw_top2 top2 vss 2f $ wiring estimate
.ends adder
