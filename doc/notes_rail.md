# Driver rail design notes

## Design

The driver rail makes vdrv (about 0.965 V) for the switch drivers and vpre (26/28 of vdrv, about 70 mV lower) for the precharge of the front-end's tops. Both come from one sub-bandgap reference, so neither follows vdd.

The reference is a current-mode (Banba-type) core on vdd. Two pnpMPA branches, one device against eight, are held at equal voltage by a five-transistor amplifier, and three equal PMOS mirrors carry VEB/R2 + ΔVEB/R1 into each branch and into the level resistor R3. vref = R3·(VEB/R2 + ΔVEB/R1) is about 0.62 V and is set by VEB and the ratios of rhigh resistors only. R2 of the eight-device branch is 2% short, so the branches cannot balance with the pnps off (the usual second state of this core). A 1 pF cap on node_a gives it the time constant of node_b, which otherwise leads and puts a right-half-plane zero in the loop.

Each output has its own PMOS-pass regulator: a five-transistor NMOS-input amplifier (about 3 nA tail) compares a divider tap with vref and drives the pass gate, with Miller compensation from the output to the gate. The dividers (rhigh, one unit throughout, 10:18 on vdrv and 8:18 on vpre) are also the regulators' minimum loads. Each amplifier has an adaptive tail that adds up to eight tail currents once the diode side carries under a quarter of the tail, so it can slew at start-up without changing the small-signal loop.

| Port | Direction | Expects |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |
| ibias | bias | the bias block's ibias net (1 µA into its diode-connected PMOS); the rail only mirrors it |
| vdrv | output | switch-driver supply, about 0.965 V, up to about 150 nA of driver leakage and 40 fC edges |
| vpre | output | precharge level for the two 1 pF tops, 0.6 to 1 pC once every 4 µs |

rail_circuit holds the whole rail with its three loops brought out as port pairs. driver_rail joins them. The testbench opens one pair at a time for the loop-gain runs.

## Areas

| Part | Device | Area |
|---|---|---|
| vdrv decoupling | 12 × sg13_hv_nmos 100/10 µm | 12,000 µm² |
| vpre decoupling | 7 × sg13_hv_nmos 100/10 µm | 7,000 µm² |
| compensation | cap_cmim 5 pF (reference), 3 pF (vdrv), 5 pF (vpre), 1 pF (node_a) | 9,400 µm² |
| resistors | rhigh, w = 0.5 µm, about 74,000 squares in all (R1, 2 × R2, R3, two dividers) | about 19,000 µm² of body before spacing |

The hv NMOS capacitors were measured at 3.9 to 4.2 fF/µm² at 0.9 V (ss, -40 °C to ff, 105 °C), against 1.5 fF/µm² for cap_cmim. The vdrv kick does not depend on their channel length: 6 devices of 500/2 µm (50 fingers) gave 2.80 mV at tt against 2.82 mV for 6 of 100/10 µm, so the kick is set by the capacitance alone, and vdrv now takes 12 devices. vpre went from 10 to 7 devices, because each precharge now draws about 0.5 pC instead of 1 pC.

## Testbench

benches/driver_rail.sp holds one rail with its loads, a copy with its three loops open for the loop-gain runs, and a copy on a vdd ramp for start-up. It runs, in order, an operating point at the corner's supply, the supply pair (1.08 and 1.32 V), six ac runs (double injection at each break), two precharge cycles (8 µs, second cycle measured), and a 150 µs start-up transient with a 0.25 µs step limit and the clocked loads stopped. The testbench has no .nodeset, so a wrong operating point shows in its figures.

Each precharge cycle draws from vpre through stacked PMOS switches gated from cells on vdrv, as in the front-end: top a at clock 1.0 and top b at clock 32.0, 50 ns each, both pulled to 0.4 V in between. vpre_sag_mv is the larger of the two drops (vpre_sag_long_mv, vpre_sag_short_mv). Four inverters on vdrv switch about 45 fC at clock 34.0 for the kick. The 30 idle driver cells stay on vdrv for their leakage.

ngspice alone takes 24 to 36 s of user time for one run (tt, 25 °C, `ngspice -b run.sp` in the run folder). The level rows run at three temperatures, so a corner costs about 75 to 110 s. `signoff sim` reports about 2 min 20 s of user time a run, most of which is the front-end's extraction and not the testbench.

## Results

`signoff sim signoff/himtherm.toml driver_rail --corner C --samples 0`, committed netlist (first-cut core and regulators, 12 + 7 decoupling devices). Figures are from the schematic. A dash means that the run gave no figures.

| Figure | tt 25 °C | tt -40 °C | tt 105 °C | ss_cold -40 °C | ss 25 °C | ss 105 °C | ff_hot 105 °C | ff -40 °C | ff 25 °C | Row |
|---|---|---|---|---|---|---|---|---|---|---|
| vdrv_v (V) | 0.9744 | 0.9757 | 0.9759 | 0.6421, wrong state | - | 0.9718 | 0.9850, missed | 0.9774 | 0.9774 | 0.95 to 0.98 |
| vpre_gap_mv | 75.5 | 69.8 | 75.0 | -8.1 | - | 71.0 | 77.0 | 71.8 | 76.5 | 50 to 100 |
| vpre_v (V) | 0.898 | 0.905 | 0.900 | 0.651 | - | 0.900 | 0.907 | 0.905 | 0.900 | ≥ 0.85 |
| vdrv_psrr_db | 68.1 | -0.07, wrong state | 55.9 | 0.9 | - | 51.9 | 42.7 | 61.4 | 42.2 | ≥ 40 |
| vpre_psrr_db | 56.1 | -0.48 | 57.1 | 0.6 | - | 46.9 | 52.9 | 56.6 | 44.5 | ≥ 40 |
| pm_deg | 62.6 | 58.6 | 54.4 | 93.1 | - | 57.3 | 45.1 | 63.5 | 65.1 | ≥ 45 |
| vdrv_kick_mv | 1.43 | 1.42 | 1.48 | 0.94 | - | 1.28 | 1.74 | 1.66 | 1.67 | ≤ 2 |
| vpre_sag_mv | 17.3 | 17.4 | 17.6 | 8.6 | - | 20.1 | 15.4 | 15.0 | 15.0 | ≤ 25 |
| startup_us | > 149, not settled | | | | - | | 149.6, not settled | 149.0 | 149.4 | ≤ 128, missed |
| current_ua | 0.333 | | | | | | | | | ≤ 0.6 at tt |

At ss_cold, 25 °C, the operating point of the loop copy is not negative feedback ("a loop is not negative feedback at low frequency"), so the run gives no figures. At ss_cold, -40 °C, the rail itself settles in a second state at 0.642 V. At tt, -40 °C, one of the supply-pair points lands in a wrong state. vpre_recovery_mv is about -22 mV at every corner, because vpre is still moving to the level that carries the average precharge current when the second cycle ends (the loop crosses over at 2 to 5 kHz).

The operating-point sweeps in a scratch deck (the rail, the bias block and a 4.5 MΩ load on vpre) gave vdrv from 0.957 to 0.972 V over -40 to 105 °C at tt, ss and ff, and vdrv - vpre from 69.8 to 70.7 mV. The dc rejection in those sweeps was 66 dB (tt), 41.6 dB (ss) and 46.7 dB (ff) for vdrv.

## Failures met

| What failed | Cause | Fix |
|---|---|---|
| vref rose 40 mV from 25 to 105 °C | the start-up kick (lv NMOS 0.5/1 µm) leaked into the mirror gates at 105 °C | kick moved off the vss side, later replaced by a PMOS kick |
| reference amplifier offset 1.5 mV, changing with temperature | gain of about 50, output resting 40 to 80 mV from the diode node | core mirror and amplifier load sized for equal current density |
| vpre 20 mV low at ss, 95 °C | the vpre amplifier compared vpre (0.895 V) directly, so its input devices sat in triode under the pass gate | vpre gets its own divider, both amplifiers work at vref (0.62 V) |
| reference loop phase margin -9° to 30° | right-half-plane zero from node_a leading node_b, resistor parasitics about 1 pF each | 1 pF on node_a, tail 3 nA, 5 pF on the mirror gates |
| vdrv and vpre loops 27° to 35° | pass pole gm/C_L near the crossover | tails 3 nA, Miller caps 3 and 5 pF, 55° to 73° at idle |
| start-up took over 300 µs and overshot to vdd | amplifiers slew at I/C, 0.6 to 1 mV/µs | adaptive tails (a first try with switched boosts oscillated) |
| operating point failed at ss_cold and fell back to a transient one | second balanced state of the core, and a 0.5/24 µm load that upset the solver | load 1/4 µm, R2 of one branch 2% short, nodesets in the testbench |
| dc rejection 35 dB at tt | reference amplifier offset moving with vdd | larger core mirrors (16/4 µm) with matching current density, 66 dB |
| kick 2.8 mV at tt with 6 vdrv devices | too little capacitance, not slow channels (500/2 µm devices gave 2.80 mV) | 12 devices, 1.43 mV at tt and 1.74 mV at ff_hot |
| without the testbench's nodesets, ss_cold at -40 °C settles at vdrv = 0.642 V, ss_cold at 25 °C loses the loop copy, and tt at -40 °C loses one supply point | the core and the regulators have more than one operating point, and the first-cut nodesets hid it | open, see below |
| front-end testbench at ss_cold: the tops are precharged to 1.065 V instead of about 0.9 V | the testbench starts with precharge and discharge on, so the operating point has vpre in current limit through the npn; once they open at 20 ns the pass device charges the 40 pF to vdd, and the gate can only rise at the tail current over the Miller cap (about 0.6 mV/µs), while the divider alone discharges the reservoir | open, see below |
| start-up over 149 µs at tt | the reference sits near vref = 0.33 V for about 100 µs: the kick holds the core current at the start comparator's threshold while node_a (1 pF on 30 MΩ) lags node_b, and the amplifier pulls the current back down; the regulators then follow vref up and overshoot | open, see below |

## Open items

- The operating point is not unique. The next step is a start-up that injects into node_a instead of pulling the mirror gates, so that the amplifier and the kick push the same way. In a scratch deck at tt a kick of this kind (a 0.3/4 µm PMOS from vdd into node_a, current-limited by a 2/8 µm PMOS on ibias) brought vref to final in about 100 µs instead of 190 µs, but the reference then ran a relaxation cycle: the kick released at about 17 nA of core current, the amplifier overshot, and the comparator kicked again. The start comparator needs hysteresis or a threshold on node_a against a tap of R2.
- The regulators slew at their tail current over the Miller cap (3 nA into 3 and 5 pF). A second adaptive branch that adds tail current when the diode side carries more than three quarters of the tail (a 1.5 × sense of the load against the tail, into a 5:3 NMOS mirror on the tail) was tried in the scratch deck. It helps the gate rise, but an overshoot of vpre or vdrv still decays only through its divider (about 50 nA into the reservoir), so the outputs also need a pull-down that acts only on an overshoot.
- The front-end testbench's own start (precharge and discharge both on until 20 ns) puts vpre in current limit at the operating point. The controller parks the tops on vss with the precharge off, so a testbench that starts from the park avoids the case. The rail still has to recover from it, which needs the two items above.
- Start-up is over 149 µs at tt and ff_hot, against 128 µs.
- vdrv is 0.985 V at ff_hot, 105 °C, against 0.98 V. R3 should come down about 1% once the operating point is unique at every corner.
- The level rows cost three runs a corner (about 75 to 110 s of ngspice user time), at the limit of the CPU budget.
- The 20-sample mismatch run and the crossing runs (ss at 1.08 V and 105 °C, ff at 1.08 V and 105 °C, ff at 1.32 V and -40 °C, passives against transistors) were not run, because the operating point is not yet unique at the three corners.
