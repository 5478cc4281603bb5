* himtherm driver rail

.subckt rail_circuit vdd vss ibias vdrv vpre ref_out ref_gate feedback feedback_in pre_drive pre_gate
.param r1_len=433u r2_len=4536u r3_len=2270u runit_len=127u ref_cc_w=18.3u balance_w=18.3u

* tail bias
xbias_source bias_n ibias vdd vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ quarter of a 2/2 finger, about 25 nA
xbias_diode bias_n bias_n vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reference amplifier
xref_tail ref_tail bias_n vss vss sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xref_in_b ref_load node_b ref_tail vss sg13_lv_nmos w=8u l=8u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u $ large pair for offset
xref_in_a ref_out node_a ref_tail vss sg13_lv_nmos w=8u l=8u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
xref_load ref_load ref_load vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ core mirror's current density, small for a high mirror pole
xref_mirror ref_out ref_load vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xref_comp vdd ref_gate cap_cmim w={ref_cc_w} l={ref_cc_w}

* core currents
xcore_a node_a ref_gate vdd vdd sg13_lv_pmos w=8u l=16u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u $ long, so the 0.15 V drain difference to xcore_out hardly moves the ratio with vdd
xcore_b node_b ref_gate vdd vdd sg13_lv_pmos w=8u l=16u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
xcore_out vref ref_gate vdd vdd sg13_lv_pmos w=8u l=16u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u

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

* ptat, ctat and level resistors
xptat node_b node_q vss rhigh w=0.5u l={r1_len} b=0
xctat_a node_a vss vss rhigh w=0.5u l={r2_len} b=0
xctat_b node_b vss vss rhigh w=0.5u l={0.98*r2_len} b=0 $ 2% short: with the pnps off the two branches can no longer balance
xlevel vref vss vss rhigh w=0.5u l={r3_len} b=0

* node_a time constant
* Load node_a like node_b, which sees about three times its resistance, to avoid a right-half-plane zero.
xbalance node_a vss cap_cmim w={balance_w} l={balance_w}

* start-up
* With no core current vref is low, so start_n rises and xstart_pull drags the mirror gates down.
* Once vref passes about 0.4 V the sense device holds start_n near vss and the pull is off.
xstart_source start_n ibias vdd vdd sg13_lv_pmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ about 25 nA
xstart_sense start_n vref vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak, so a partial start at 105 °C (vref near 0.1 V) does not hold start_n low
xstart_pull ref_gate start_n vss vss sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ hv, so it does not leak into the mirror gates at 105 °C

* dividers, vdrv at 28/18 and vpre at 26/18 of vref
xdivider_top vdrv feedback vss rhigh w=0.5u l={10*runit_len} b=0
xdivider_bottom feedback vss vss rhigh w=0.5u l={18*runit_len} b=0
* Use double units on vpre, so that its divider is also its minimum load (about 40 nA).
xpre_divider_top vpre pre_feedback vss rhigh w=0.5u l={16*runit_len} b=0
xpre_divider_bottom pre_feedback vss vss rhigh w=0.5u l={36*runit_len} b=0
* Bypass the top resistor, so the tap has no pole of its own near the crossover.
xpre_divider_bypass vpre pre_feedback cap_cmim w=25.8u l=25.8u

* vdrv amplifier
* The pass gate hangs on a diode of one sixteenth of the pass, so the gate pole stays well above
* the crossover set by the decoupling, and the output pole dominates.
xdrv_tail drv_tail bias_n vss vss sg13_lv_nmos w=6u l=8u ng=3 ad=1.36p as=2.04p pd=9.36u ps=14.04u $ about 75 nA
xdrv_in_fb drv_load feedback_in drv_tail vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
xdrv_in_ref drv_gate vref drv_tail vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
xdrv_load drv_load drv_load vdd vdd sg13_lv_pmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u $ wide, so the load sits near the gate diode and the pair drains match
xdrv_mirror drv_gate drv_load vdd vdd sg13_lv_pmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
xdrv_diode drv_gate drv_gate vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrv_pass vdrv drv_gate vdd vdd sg13_lv_pmos w=16u l=0.3u ng=8 ad=2.72p as=3.4p pd=18.72u ps=23.4u $ 16 diode units

* vpre amplifier
* Compare the vpre tap with the vdrv tap, not with vref, so vpre follows vdrv and cannot
* overshoot while vref overshoots during start-up.
xpre_tail pre_tail bias_n vss vss sg13_lv_nmos w=6u l=8u ng=3 ad=1.36p as=2.04p pd=9.36u ps=14.04u $ about 75 nA
xpre_in_fb pre_load pre_feedback pre_tail vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
xpre_in_ref pre_drive feedback pre_tail vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
xpre_load pre_load pre_load vdd vdd sg13_lv_pmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
xpre_mirror pre_drive pre_load vdd vdd sg13_lv_pmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=9.36u ps=18.72u
xpre_diode pre_drive pre_drive vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpre_pass vpre pre_gate vdd vdd sg13_lv_pmos w=16u l=0.3u ng=8 ad=2.72p as=3.4p pd=18.72u ps=23.4u $ 16 diode units

* decoupling, hv nmos in inversion
* vdrv takes 12 devices (about 1.4 mV for 45 fC at tt) and vpre 12, for the 1 pC of both tops precharged at clock 1.
* Each set is one instance with m, so it costs the simulator one device. Their mismatch is of no
* consequence, and m on the kit's own subcircuit passes through to the model as mult.
xdrv_decouple vss vdrv vss vss sg13_hv_nmos w=100u l=10u ng=10 m=12 ad=17p as=20.4p pd=117u ps=140.4u $ 12 devices of 100 x 10 um
xpre_decouple vss vpre vss vss sg13_hv_nmos w=100u l=10u ng=10 m=12 ad=17p as=20.4p pd=117u ps=140.4u $ 12 devices of 100 x 10 um

.ends rail_circuit

* The loop ports of rail_circuit are joined here. A testbench can open one of them for a loop-gain run.
.subckt driver_rail vdd vss ibias vdrv vpre
xcircuit vdd vss ibias vdrv vpre ref_gate ref_gate feedback feedback pre_drive pre_drive rail_circuit
.ends driver_rail
