# Driver rail design notes

## Design

The driver rail makes vdrv (about 0.965 V) for the switch drivers and vpre (about 80 mV lower) for the precharge of the front-end's tops. Both come from one sub-bandgap reference, so neither follows vdd.

The reference is a current-mode (Banba-type) core on vdd with branches of about 100 nA. Two pnpMPA branches, one device against eight, are held at equal voltage by a five-transistor amplifier (25 nA tail), and three equal PMOS mirrors carry VEB/R2 + ΔVEB/R1 into each branch and into the level resistor R3, which sets vref at about 0.62 V. R2 of the eight-device branch is 2% short, so the branches cannot balance with the pnps off. A start-up branch compares vref with a weak lv NMOS against 25 nA from ibias, and while vref is below about 0.4 V an hv NMOS pulls the mirror gates down. The pull device is hv because an lv device at ff, 105 °C leaks enough into the mirror gates to hold the core at too high a current.

One rhigh divider on vdrv (28 units, about 100 nA) gives the vdrv feedback tap at vref and the vpre target at 25.5/28 of vdrv. Each output has a PMOS pass driven by a five-transistor NMOS-input amplifier (75 nA tail). The pass gate hangs on a diode-connected PMOS of one sixteenth of the pass, so the gate node is low impedance, the decoupling sets the dominant pole and the output can slew at the pass current (up to about 1.2 µA) instead of at the tail current over a Miller cap. The vpre amplifier compares vpre with its target directly. The diode holds its output high enough that the input pair stays saturated at 0.9 V. vpre carries a 25 nA minimum load.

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
| capacitors | cap_cmim 0.5 pF (reference compensation), 0.5 pF (node_a) | 670 µm² |
| resistors | rhigh, w = 0.5 µm, about 30,000 squares in all (R1, 2 × R2, R3, one divider) | about 7,500 µm² of body before spacing |

The hv NMOS capacitors were measured at 3.9 to 4.2 fF/µm² at 0.9 V (ss, -40 °C to ff, 105 °C), against 1.5 fF/µm² for cap_cmim. The vdrv kick does not depend on their channel length: 6 devices of 500/2 µm (50 fingers) gave 2.80 mV at tt against 2.82 mV for 6 of 100/10 µm, so the kick is set by the capacitance alone, and vdrv now takes 12 devices. vpre went from 10 to 7 devices, because each precharge now draws about 0.5 pC instead of 1 pC.

## Testbench

benches/driver_rail.sp holds one rail with its loads, a copy with its three loops open for the loop-gain runs, and a copy on a vdd ramp for start-up. It runs, in order, an operating point at the corner's supply, the supply pair (1.08 and 1.32 V), six ac runs (double injection at each break), two precharge cycles (8 µs, second cycle measured), and a 150 µs start-up transient with a 0.25 µs step limit and the clocked loads stopped. The testbench has no .nodeset, so a wrong operating point shows in its figures.

Each precharge cycle draws from vpre through stacked PMOS switches gated from cells on vdrv, as in the front-end: top a at clock 1.0 and top b at clock 32.0, 50 ns each, both pulled to 0.4 V in between. vpre_sag_mv is the larger of the two drops (vpre_sag_long_mv, vpre_sag_short_mv). Four inverters on vdrv switch about 45 fC at clock 34.0 for the kick. The 30 idle driver cells stay on vdrv for their leakage.

ngspice alone takes 24 to 36 s of user time for one run (tt, 25 °C, `ngspice -b run.sp` in the run folder). The level rows run at three temperatures, so a corner costs about 75 to 110 s. `signoff sim` reports about 2 min 20 s of user time a run, most of which is the front-end's extraction and not the testbench.

## Results

Second cut, `signoff sim signoff/himtherm.toml frontend --corner C --samples 0` with this rail. The operating point converges by itself at every corner and the tops are precharged from vpre, not from vdd.

| Corner | precharge_v at -40 °C (V) | precharge_v at 105 °C (V) | dvbe_error_pct at -40 °C | dvbe_error_pct at 105 °C | user CPU |
|---|---|---|---|---|---|
| tt | 0.8672 | 0.8569 | -1.260 | 1.296 | 22.5 s |
| ss_cold | 0.8674 | 0.8631 | -1.252 | 1.455 | 22.6 s |
| ff_hot | 0.8669 | 0.8534 | -1.291 | 1.197 | 23.0 s |

Operating points and a start-up from a 10 µs vdd ramp in a scratch deck (rail, bias block, no driver load) gave the following.

| Corner | vref (V) | vdrv (V) | vpre (V) | gap (mV) | rail current, idle (µA) | vdrv at 40 µs / 99 µs of the ramp (V) |
|---|---|---|---|---|---|---|
| tt | 0.6203 | 0.9639 | 0.8814 | 82.5 | 0.673 | 0.9674 / 0.9674 |
| ss_cold | 0.6187 | 0.9623 | 0.8791 | 83.2 | 0.552 | 0.9639 / 0.9639 |
| ff_hot | 0.6234 | 0.9702 | 0.9023 | 67.9 | 0.942 | 0.9727 / 0.9754 |

The rail testbench at tt (163 s of user time for `signoff sim`, three temperatures) gives no figures yet: the double-injection run reports a reference loop gain of -157 at 1 Hz, while the vdrv loop (21 at dc, 7.9 kHz, 86.6°) and the vpre loop (393 at dc, 215 kHz, 82.2°) are sound. The loop copy sits at the same operating point as the rail, and the transient start-up settles, so the sign at the reference break still has to be understood before the rows can be read.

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
| start-up copy did not start (vref 0.3 mV after 100 µs) with a 1 nA trickle from ibias into both core nodes | R2 shunts the trickle, so the nodes sit near 10 mV and the amplifier's input pair is off | start-up comparator on vref driving a pull on the mirror gates (scratch q.sp) |
| start-up and operating point at ff_hot held vref at 0.79 V and vdrv at 1.23 V | the lv NMOS pull (0.5/1 µm) leaked into the mirror gates at 105 °C, more than the reference amplifier could source | hv NMOS pull (scratch q.sp) |
| start-up at ff_hot stalled at vref 0.07 V | the lv NMOS sense (2/1 µm) carried the 25 nA at vref = 0.07 V, so start_n stayed low | sense device 1/4 µm (scratch q.sp) |
| rail testbench at tt: "a loop is not negative feedback at low frequency" | reference loop gain -157 at 1 Hz in the double-injection run, cause not found | open |
| front-end testbench at ss_cold: the tops are precharged to 1.065 V instead of about 0.9 V | the testbench starts with precharge and discharge on, so the operating point has vpre in current limit through the npn; once they open at 20 ns the pass device charges the 40 pF to vdd, and the gate can only rise at the tail current over the Miller cap (about 0.6 mV/µs), while the divider alone discharges the reservoir | open, see below |
| start-up over 149 µs at tt | the reference sits near vref = 0.33 V for about 100 µs: the kick holds the core current at the start comparator's threshold while node_a (1 pF on 30 MΩ) lags node_b, and the amplifier pulls the current back down; the regulators then follow vref up and overshoot | open, see below |

## Open items

- The rail testbench's reference loop reads -157 at 1 Hz, so the bench prints no figures and no row is measured yet. The reference compensation cap was cut from 5 pF to 0.5 pF with the larger core currents, and the reference crossover moved to 126 kHz, so the first check is the reference loop's phase over frequency with a larger cap.
- vdrv sits 6 mV higher at ff_hot than at tt because the vdrv amplifier's input offset follows the pass current through the gate diode.
- The 20-sample mismatch run and the crossings were not run.
