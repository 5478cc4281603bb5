# Driver rail design notes

## Design

The driver rail makes vdrv (about 0.965 V) for the switch drivers and vpre (about 80 mV lower) for the precharge of the front-end's tops. Both come from one sub-bandgap reference, so neither follows vdd.

The reference is a current-mode (Banba-type) core on vdd with branches of about 100 nA. Two pnpMPA branches, one device against eight, are held at equal voltage by a five-transistor amplifier (25 nA tail), and three equal PMOS mirrors (8/16 µm, long so the 0.15 V drain difference between the branches and vref hardly moves their ratio with vdd) carry VEB/R2 + ΔVEB/R1 into each branch and into the level resistor R3, which sets vref at about 0.62 V. R2 of the eight-device branch is 2% short, so the branches cannot balance with the pnps off. A start-up branch compares vref with a weak lv NMOS against 25 nA from ibias, and while vref is below about 0.4 V an hv NMOS pulls the mirror gates down. The pull device is hv because an lv device at ff, 105 °C leaks enough into the mirror gates to hold the core at too high a current.

One rhigh divider on vdrv (28 units, about 85 nA) gives the vdrv feedback tap at vref. A second divider on vpre (26 double units, about 40 nA) gives the vpre tap at vref level, and it is also vpre's minimum load. A 1 pF cap_cmim bypasses its top resistor, so the tap adds no pole near the vpre crossover. Each output has a PMOS pass driven by a five-transistor NMOS-input amplifier (75 nA tail) whose inputs sit at about 0.62 V. The vdrv amplifier compares its tap with vref. The vpre amplifier compares its tap with the vdrv tap, so vpre is 26/28 of vdrv and cannot overshoot while vref overshoots early in the start-up. The pass gate hangs on a diode-connected PMOS of one sixteenth of the pass, so the gate node is low impedance, the decoupling sets the dominant pole and the output can slew at up to 16 times the tail current. The amplifier loads are 8/4 µm, wide enough that both drains of the input pair sit within about 0.1 V, which keeps the amplifier's offset from moving with vdd.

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
| capacitors, vpre divider bypass | cap_cmim 1 pF | 670 µm² |
| resistors | rhigh, w = 0.5 µm, about 43,000 squares in all (R1, 2 × R2, R3, two dividers) | about 10,800 µm² of body before spacing |

The hv NMOS capacitors were measured at 3.9 to 4.2 fF/µm² at 0.9 V (ss, -40 °C to ff, 105 °C), against 1.5 fF/µm² for cap_cmim. The vdrv kick does not depend on their channel length: 6 devices of 500/2 µm (50 fingers) gave 2.80 mV at tt against 2.82 mV for 6 of 100/10 µm, so the kick is set by the capacitance alone, and vdrv now takes 12 devices. vpre went from 10 to 7 devices, because each precharge now draws about 0.5 pC instead of 1 pC.

## Testbench

benches/driver_rail.sp holds one rail with its loads, a copy with its three loops open for the loop-gain runs, and a copy on a vdd ramp for start-up. It runs, in order, an operating point at the corner's supply, the supply pair (1.08 and 1.32 V), six ac runs (double injection at each break), two precharge cycles (8 µs, second cycle measured), and a 150 µs start-up transient with a 0.25 µs step limit and the clocked loads stopped. The testbench gives the operating point nodesets on vref, vdrv and vpre, because the reference also balances, unstably, with its pnps nearly off.

Each precharge cycle draws from vpre through stacked PMOS switches gated from cells on vdrv, as in the front-end: top a at clock 1.0 and top b at clock 32.0, 50 ns each, both pulled to 0.4 V in between. vpre_sag_mv is the larger of the two drops (vpre_sag_long_mv, vpre_sag_short_mv). Four inverters on vdrv switch about 45 fC at clock 34.0 for the kick. The 30 idle driver cells stay on vdrv for their leakage.

ngspice alone takes 24 to 36 s of user time for one run (tt, 25 °C, `ngspice -b run.sp` in the run folder). The level rows run at three temperatures, so a corner costs about 75 to 110 s. `signoff sim` reports about 2 min 20 s of user time a run, most of which is the front-end's extraction and not the testbench.

## Results

Third cut, `signoff sim signoff/himtherm.toml driver_rail --corner C --samples 0`. The level and gap rows run at -40, 25 and 105 °C; the other rows at the corner itself.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| rail_level | 0.95 to 0.98 V | 0.9660 to 0.9679 | 0.9667 to 0.9711 | 0.9607 to 0.9636 |
| rail_precharge (gap) | 50 to 100 mV | 71.2 to 87.4 | 68.9 to 92.6 | 69.7 to 81.5 |
| rail_precharge_floor | at least 0.85 V | 0.879 | 0.876 | 0.890 |
| rail_rejection | at least 40 dB | 47.9 | 40.6 | 38.7, missed |
| rail_rejection_precharge | at least 40 dB | 43.7 | 39.7, missed | 41.4 |
| rail_kick | at most 2 mV | 1.41 | 1.24 | 1.67 |
| rail_sag | at most 25 mV | 16.9 | 2.64 (see open items) | 14.8 |
| rail_startup | at most 128 µs | 43.7 | 63.8 | 53.9 |
| rail_pm | at least 45° | 71.9 | 55.4 | 81.5 |
| rail_current (tt only) | at most 1.0 µA | 0.938 | 0.701 | 1.168 (not judged) |

The smallest phase margin is the reference loop's at every corner (crossover 96 kHz at ss_cold). `signoff sim` took 84 s (tt), 76 s (ss_cold) and 79 s (ff_hot) of user time for the four runs of a corner.

The front-end testbench (`signoff sim signoff/himtherm.toml frontend --corner C --samples 0`) with this rail gives the following. About 23 s of user time a corner.

| Corner | precharge_v at -40 °C (V) | precharge_v at 105 °C (V) | dvbe_error_pct at -40 °C | dvbe_error_pct at 105 °C |
|---|---|---|---|---|
| tt | 0.8789 | 0.8490 | -1.182 | 1.296 |
| ss_cold | 0.8774 | 0.8475 | -1.174 | 1.435 |
| ff_hot | 0.8788 | 0.8474 | -1.218 | 1.210 |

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
| rail_pm 32.8° at ss_cold, reference loop, crossover 241 kHz | the amplifier's mirror pole (1/4 µm load) sat near the crossover | core mirrors 8/16 µm (more gate capacitance on ref_gate) and amplifier load 0.5/8 µm at the core's current density, 55.4° at ss_cold (driver_rail ss_cold, third cut) |
| reference offset 2.6 mV at ff, 105 °C once the core mirrors were lengthened | the 1/4 µm load no longer matched the core's current density, so the pair drains sat 50 mV apart | load 0.5/8 µm, offset 0.45 mV (scratch op at ff, 105 °C) |
| vdrv moved 3.3 mV from 1.08 to 1.32 V at ss_cold (37.3 dB) | the core mirror ratio moved with vdd (short 4 µm mirrors, drains 0.15 V apart), and the regulator's pair drains sat 0.18 V apart | 16 µm core mirrors and 8/4 µm amplifier loads, 40.6 dB (driver_rail ss_cold, third cut) |
| vpre 10.6 mV under vdrv at ss, 1.08 V, 105 °C, and vpre rejection 23.8 to 32.2 dB | the vpre amplifier compared vpre (0.97 V) directly, so its input device had 9 mV across it and the pair balanced 68 mV off target | vpre divider to vref level, gap 68.9 mV at that point (driver_rail ss_cold, third cut) |
| vpre tap pole, vpre phase margin 42.9° at ss_cold | the 9 MΩ tap with its gate and resistor capacitance | 1 pF bypass across the top resistor, 78.6° |
| start-up 149 µs at ss_cold with vpre compared to vref | vref overshoots to 1.06 V at 10 µs, vpre followed it to vdd and only the 40 nA divider discharged its decoupling | vpre tap compared with the vdrv tap, 63.8 µs |
| passes 32/1 µm instead of 16/0.3 µm did not raise the rejection | the offset change came from the amplifier's drains, not from the pass's drain | kept 16/0.3 µm |

## Open items

- rail_rejection at ff_hot (38.7 dB) and rail_rejection_precharge at ss_cold (39.7 dB) still miss. Both follow the offsets of the reference and regulator amplifiers with vdd. 4/4 µm regulator loads gave 39.6 dB and 39.5 dB instead, 32 µm core mirrors gave 31.8 dB at ss_cold.
- rail_current at tt is 0.938 µA. The regulator tails carry about 100 nA each, not 75 nA, and the start-up branch draws 28 nA at all times.
- The 2.64 mV sag at ss_cold is a testbench fault, not a strong vpre. The precharge charge there is 0.11 pC instead of about 1 pC, because the hv NMOS that pulls each top to 0.4 V has only 0.68 V of gate drive at ss, -40 °C and barely turns on.
- The 20-sample mismatch run and the crossings were not run.
