* himtherm comparator
.subckt comparator vdd vss inp inn strobe bs

* Invert and delay the strobe
xstrobe_n strobe_n strobe vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, drives a few gates
xstrobe_p strobe_n strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small, drives a few gates
xlate_n late strobe_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, drives a few gates
xlate_p late strobe_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small, drives a few gates
xlate_nn late_n late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, drives a few gates
xlate_np late_n late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small, drives a few gates

* Hold the reference during the decision
* inp is held on a copy of Cb1, so the kickback of the input pairs moves both inputs alike
* instead of moving sum alone against the decoupled vcm. The pairs start on the delayed strobe,
* after the hold switch has opened.
xhold_n inp strobe_n reference vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.5 Mohm at ss_cold, settles in the 3.9 us between strobes
xhold_p inp strobe reference vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ equal to the NMOS, so their injection partly cancels
xcref reference vss cap_cmim w=8.1u l=8.1u $ equal to Cb1, which is what inn carries within a decision
cw_reference reference vss 5f $ wiring estimate, as on sum

* Sense with the NMOS pair
xtail common late vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twice each pair, so common stays near vss
xinput_p side_a reference common vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ minimum length for speed, the loop suppresses its offset
xinput_n side_b inn common vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ equal to its partner

* Preamplify with the PMOS pair for a low common mode
* Without this pair a 24 mV input took 44 ns to decide at 0.4 V and ss_cold.
xpre_tail top late_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twice each pair
xpre_p pre_a reference top vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as the NMOS pair
xpre_n pre_b inn top vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ equal to its partner
xclear_a pre_a late_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, has the 3.9 us between strobes
xclear_b pre_b late_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ equal to its partner
xboost_a side_a pre_b common vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as the input pair
xboost_b side_b pre_a common vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ equal to its partner

* Regenerate
xlatch_na out_a out_b side_a vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half the input pair, keeps the outputs light
xlatch_nb out_b out_a side_b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ equal to its partner
xlatch_pa out_a out_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as the latch NMOS
xlatch_pb out_b out_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ equal to its partner

* Reset while the strobe is low
xreset_oa out_a strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, has the 3.9 us between strobes
xreset_ob out_b strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ equal to its partner
xreset_sa side_a strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ clears the last decision from side_a
xreset_sb side_b strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ equal to its partner

* Buffer the latch outputs
* The NAND gates' input capacitance depends on the state they hold, which gave the decision a
* hysteresis of 8.2 mV at 1.08 V and 14.9 mV at 1.32 V (comparator testbench, tt). Equal inverter pairs load out_a and
* out_b alike whatever bs is.
xbuffer_a1_n out_a_n out_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, light equal load on the latch
xbuffer_a1_p out_a_n out_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small
xbuffer_a2_n set_n out_a_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small
xbuffer_a2_p set_n out_a_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small
xbuffer_b1_n out_b_n out_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ equal to its partner
xbuffer_b1_p out_b_n out_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ equal to its partner
xbuffer_b2_n clear_n out_b_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ equal to its partner
xbuffer_b2_p clear_n out_b_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ equal to its partner

* Hold the decision in two NAND gates, bs set when out_a falls
xset_pa bs set_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, light load on the latch
xset_pb bs bs_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small
xset_na bs set_n set_middle vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, light load on the latch
xset_nb set_middle bs_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small
xclear_pa bs_n clear_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ mirror of the set gate
xclear_pb bs_n bs vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ mirror of the set gate
xclear_na bs_n clear_n clear_middle vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ mirror of the set gate
xclear_nb clear_middle bs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ mirror of the set gate
.ends comparator
