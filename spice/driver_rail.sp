* himtherm driver rail

.subckt rail_circuit vdd vss ibias vdrv vpre ref_out ref_gate feedback feedback_in pre_feedback pre_in
.param r1_len=1082u r2_len=11340u r3_len=5813u runit_len=237u ref_cc_w=57.7u balance_w=25.82u drv_cc_w=44.7u pre_cc_w=57.7u

* bias for the amplifier tails
xbias_source bias_n ibias vdd vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ quarter of a 2/2 finger, about 25 nA
xbias_diode bias_n bias_n vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reference amplifier
* It holds node_a and node_b equal. Its non-inverting side is node_b, the high-impedance one.
xref_tail ref_tail bias_n vss vss sg13_lv_nmos w=1u l=32u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 3 nA
xref_in_b ref_load node_b ref_tail vss sg13_lv_nmos w=8u l=8u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u $ large pair for offset
xref_in_a ref_out node_a ref_tail vss sg13_lv_nmos w=8u l=8u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
xref_load ref_load ref_load vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same current density as the core mirror, so ref_out rests near ref_load
xref_mirror ref_out ref_load vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xref_comp vdd ref_gate cap_cmim w={ref_cc_w} l={ref_cc_w} $ dominant pole, gate follows vdd at high frequency

* ref adaptive tail
* The diode side's current, four times over, is held against one tail current. Once the diode side
* carries under a quarter of the tail, the shortfall is mirrored eight times into the tail, so the
* amplifier can slew. It is off near balance and leaves the loop gain alone.
xref_sense ref_shortfall ref_load vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xref_floor ref_shortfall bias_n vss vss sg13_lv_nmos w=1u l=32u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xref_shortfall_diode ref_shortfall ref_shortfall vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xref_boost_source ref_boost ref_shortfall vdd vdd sg13_lv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xref_boost_diode ref_boost ref_boost vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xref_boost_tail ref_tail ref_boost vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* core currents
xcore_a node_a ref_gate vdd vdd sg13_lv_pmos w=16u l=4u ng=2 ad=2.72p as=5.44p pd=18.72u ps=37.44u $ long for matching and output resistance
xcore_b node_b ref_gate vdd vdd sg13_lv_pmos w=16u l=4u ng=2 ad=2.72p as=5.44p pd=18.72u ps=37.44u
xcore_out vref ref_gate vdd vdd sg13_lv_pmos w=16u l=4u ng=2 ad=2.72p as=5.44p pd=18.72u ps=37.44u

* bipolar pair, 1 to 8
xpnp_a vss vss node_a pnpMPA a=2p p=6u
xpnp_q1 vss vss node_q pnpMPA a=2p p=6u
xpnp_q2 vss vss node_q pnpMPA a=2p p=6u
xpnp_q3 vss vss node_q pnpMPA a=2p p=6u
xpnp_q4 vss vss node_q pnpMPA a=2p p=6u
xpnp_q5 vss vss node_q pnpMPA a=2p p=6u
xpnp_q6 vss vss node_q pnpMPA a=2p p=6u
xpnp_q7 vss vss node_q pnpMPA a=2p p=6u
xpnp_q8 vss vss node_q pnpMPA a=2p p=6u

* ptat and ctat resistors
xptat node_b node_q vss rhigh w=0.5u l={r1_len} b=0
xctat_a node_a vss vss rhigh w=0.5u l={r2_len} b=0
xctat_b node_b vss vss rhigh w=0.5u l={0.98*r2_len} b=0 $ 2% short: with the pnps off the two branches can no longer balance
xlevel vref vss vss rhigh w=0.5u l={r3_len} b=0

* node_a time constant
* node_b sees about three times the resistance of node_a with the same resistor parasitics, so
* without this cap node_a leads after a current step and the loop has a right-half-plane zero.
xbalance node_a vss cap_cmim w={balance_w} l={balance_w}

* start-up
* The core has a second balanced state with the pnps off, at up to about 15 nA a branch. A half-size
* copy of the core current is held against 10 nA from ibias, and while the core runs below about
* 20 nA the kick device pulls the mirror gates down. In normal operation (25 to 41 nA) it is off.
xstart_copy start ref_gate vdd vdd sg13_lv_pmos w=16u l=4u ng=2 ad=2.72p as=5.44p pd=18.72u ps=37.44u
xstart_sink start bias_n vss vss sg13_lv_nmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 17 nA
xstart_kick vss start ref_gate vdd sg13_lv_pmos w=0.3u l=4u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* dividers
* One unit throughout: vdrv is 28/18 and vpre 26/18 of vref, so vpre sits at 26/28 of vdrv.
* Each divider is also its regulator's minimum load.
xdrv_upper vdrv feedback vss rhigh w=0.5u l={10*runit_len} b=0
xdrv_lower feedback vss vss rhigh w=0.5u l={18*runit_len} b=0
xpre_upper vpre pre_feedback vss rhigh w=0.5u l={8*runit_len} b=0
xpre_lower pre_feedback vss vss rhigh w=0.5u l={18*runit_len} b=0

* vdrv amplifier
xdrv_tail drv_tail bias_n vss vss sg13_lv_nmos w=1u l=32u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 3 nA
xdrv_in_fb drv_load feedback_in drv_tail vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
xdrv_in_ref drv_gate vref drv_tail vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
xdrv_load drv_load drv_load vdd vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdrv_mirror drv_gate drv_load vdd vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdrv_pass vdrv drv_gate vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdrv_comp vdrv drv_gate cap_cmim w={drv_cc_w} l={drv_cc_w}

* drv adaptive tail
* The diode side's current, four times over, is held against one tail current. Once the diode side
* carries under a quarter of the tail, the shortfall is mirrored eight times into the tail, so the
* amplifier can slew. It is off near balance and leaves the loop gain alone.
xdrv_sense drv_shortfall drv_load vdd vdd sg13_lv_pmos w=8u l=8u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xdrv_floor drv_shortfall bias_n vss vss sg13_lv_nmos w=1u l=32u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrv_shortfall_diode drv_shortfall drv_shortfall vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrv_boost_source drv_boost drv_shortfall vdd vdd sg13_lv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xdrv_boost_diode drv_boost drv_boost vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrv_boost_tail drv_tail drv_boost vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* vpre amplifier
xpre_tail pre_tail bias_n vss vss sg13_lv_nmos w=1u l=32u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpre_in_out pre_load pre_in pre_tail vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
xpre_in_ref pre_gate vref pre_tail vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
xpre_load pre_load pre_load vdd vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpre_mirror pre_gate pre_load vdd vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpre_pass vpre pre_gate vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
xpre_comp vpre pre_gate cap_cmim w={pre_cc_w} l={pre_cc_w}

* pre adaptive tail
* The diode side's current, four times over, is held against one tail current. Once the diode side
* carries under a quarter of the tail, the shortfall is mirrored eight times into the tail, so the
* amplifier can slew. It is off near balance and leaves the loop gain alone.
xpre_sense pre_shortfall pre_load vdd vdd sg13_lv_pmos w=8u l=8u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xpre_floor pre_shortfall bias_n vss vss sg13_lv_nmos w=1u l=32u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpre_shortfall_diode pre_shortfall pre_shortfall vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpre_boost_source pre_boost pre_shortfall vdd vdd sg13_lv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xpre_boost_diode pre_boost pre_boost vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpre_boost_tail pre_tail pre_boost vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* decoupling, hv nmos in inversion
* vdrv takes 12 devices (about 1.4 mV for 45 fC at tt) and vpre 7 (about 17 mV for each 0.5 pC precharge).
xdrv_decouple1 vss vdrv vss vss sg13_hv_nmos w=100u l=10u ng=10 ad=17p as=20.4p pd=117u ps=140.4u
xdrv_decouple2 vss vdrv vss vss sg13_hv_nmos w=100u l=10u ng=10 ad=17p as=20.4p pd=117u ps=140.4u
xdrv_decouple3 vss vdrv vss vss sg13_hv_nmos w=100u l=10u ng=10 ad=17p as=20.4p pd=117u ps=140.4u
xdrv_decouple4 vss vdrv vss vss sg13_hv_nmos w=100u l=10u ng=10 ad=17p as=20.4p pd=117u ps=140.4u
xdrv_decouple5 vss vdrv vss vss sg13_hv_nmos w=100u l=10u ng=10 ad=17p as=20.4p pd=117u ps=140.4u
xdrv_decouple6 vss vdrv vss vss sg13_hv_nmos w=100u l=10u ng=10 ad=17p as=20.4p pd=117u ps=140.4u
xdrv_decouple7 vss vdrv vss vss sg13_hv_nmos w=100u l=10u ng=10 ad=17p as=20.4p pd=117u ps=140.4u
xdrv_decouple8 vss vdrv vss vss sg13_hv_nmos w=100u l=10u ng=10 ad=17p as=20.4p pd=117u ps=140.4u
xdrv_decouple9 vss vdrv vss vss sg13_hv_nmos w=100u l=10u ng=10 ad=17p as=20.4p pd=117u ps=140.4u
xdrv_decouple10 vss vdrv vss vss sg13_hv_nmos w=100u l=10u ng=10 ad=17p as=20.4p pd=117u ps=140.4u
xdrv_decouple11 vss vdrv vss vss sg13_hv_nmos w=100u l=10u ng=10 ad=17p as=20.4p pd=117u ps=140.4u
xdrv_decouple12 vss vdrv vss vss sg13_hv_nmos w=100u l=10u ng=10 ad=17p as=20.4p pd=117u ps=140.4u
xpre_decouple1 vss vpre vss vss sg13_hv_nmos w=100u l=10u ng=10 ad=17p as=20.4p pd=117u ps=140.4u
xpre_decouple2 vss vpre vss vss sg13_hv_nmos w=100u l=10u ng=10 ad=17p as=20.4p pd=117u ps=140.4u
xpre_decouple3 vss vpre vss vss sg13_hv_nmos w=100u l=10u ng=10 ad=17p as=20.4p pd=117u ps=140.4u
xpre_decouple4 vss vpre vss vss sg13_hv_nmos w=100u l=10u ng=10 ad=17p as=20.4p pd=117u ps=140.4u
xpre_decouple5 vss vpre vss vss sg13_hv_nmos w=100u l=10u ng=10 ad=17p as=20.4p pd=117u ps=140.4u
xpre_decouple6 vss vpre vss vss sg13_hv_nmos w=100u l=10u ng=10 ad=17p as=20.4p pd=117u ps=140.4u
xpre_decouple7 vss vpre vss vss sg13_hv_nmos w=100u l=10u ng=10 ad=17p as=20.4p pd=117u ps=140.4u

.ends rail_circuit

* The loop ports of rail_circuit are joined here. A testbench can open one of them for a loop-gain run.
.subckt driver_rail vdd vss ibias vdrv vpre
xcircuit vdd vss ibias vdrv vpre ref_gate ref_gate feedback feedback pre_feedback pre_feedback rail_circuit
.ends driver_rail
