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
| vdrv decoupling | 6 × sg13_hv_nmos 100/10 µm, about 24 pF | 6,000 µm² |
| vpre decoupling | 10 × sg13_hv_nmos 100/10 µm, about 40 pF | 10,000 µm² |
| compensation | cap_cmim 5 pF (reference), 3 pF (vdrv), 5 pF (vpre), 1 pF (node_a) | 9,400 µm² |
| resistors | rhigh, w = 0.5 µm, about 74,000 squares in all (R1, 2 × R2, R3, two dividers) | about 19,000 µm² of body before spacing |

The hv NMOS capacitors were measured at 3.9 to 4.2 fF/µm² at 0.9 V (ss, -40 °C to ff, 105 °C), against 1.5 fF/µm² for cap_cmim.

## Results

Bench benches/driver_rail.sp, `signoff sim signoff/himtherm.toml driver_rail --corner tt --samples 0`, about 2 minutes of wall time a corner.

| Figure | tt | ff_hot | ss_cold | Row |
|---|---|---|---|---|
| vdrv_v (V) | 0.9744 | 0.9851, missed | no figures (2 min 20 s wall) | 0.95 to 0.98 |
| vpre_gap_mv | 60.6 | 60.3 | | 50 to 100 |
| vpre_v (V) | 0.913 | 0.924 | | ≥ 0.85 |
| vdrv_psrr_db | 67.9 | 42.7 | | ≥ 40 |
| vpre_psrr_db | 56.1 | 52.2 | | ≥ 40 |
| pm_deg (reference, vdrv, vpre) | 73.9 (79.3, 73.9, 81.4) | 56.2 (79.6, 56.2, 58.9) | | ≥ 45 |
| vdrv_kick_mv | 2.84 (44.9 fC) | 3.45 (47.4 fC) | | ≤ 2, missed |
| vpre_sag_mv | 24.0 (0.97 pC) | 21.5 (0.91 pC) | | ≤ 25 |
| vpre_recovery_mv | -0.38 | -0.40 | | |
| startup_us | 294.6 (not settled) | 259.9 | | ≤ 128, missed |
| current_ua | 0.540 | 0.747 | | ≤ 0.6 at tt |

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

## Open items

- Start-up does not settle within the 300 µs run at tt. The reference stalls near vref = 0.32 V, where the start comparator (a copy of the core current against about 17 nA from ibias) is balanced and the kick is only half on. The threshold does not track the resistor corner, and it sits near the core current at that point. A threshold that scales with the rhigh sheet, or a kick released on vref against a tap of R2, is the next step.
- The kick is 2.84 mV for 45 fC at tt against 2 mV. Eight capacitor devices (32 pF) gave 2.6 mV at ff_hot, so the 10 µm hv channels are too slow for the 0.1 ns edges. A part of the decoupling must be cap_cmim or short-channel hv devices.
- ss_cold gives no figures in the testbench: a measure of the precharge cycle fails there, and the loop copy's operating point is in doubt. The scratch sweeps at ss did converge with nodesets.
- vdrv is 0.985 V at ff_hot in the testbench, against 0.972 V in the scratch sweep without the 30 idle drivers. The driver leakage (the regulator's load) or the amplifier's systematic offset at that load moves it, and R3 must be re-centred once the cause is known.
- With eight vdrv capacitors the tt run lost its loop-gain figures (the loop copy's operating point), so the committed netlist keeps six.
- The 20-sample mismatch run and the crossing runs (ss at 1.08 V and 105 °C, ff at 1.08 V and 105 °C, ff at 1.32 V and -40 °C, passives against transistors) were not run.
- signoff sim reports about 7 minutes of user time for 2 minutes of wall time at each corner (tt 7 min 15 s, ff_hot 7 min 26 s), even with OMP_NUM_THREADS=1 exported for the ff_hot run. The bench must be made shorter before it goes into CI.
