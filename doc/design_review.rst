Design review findings
======================

The plan of himtherm was reviewed before design work began, with only the requirements and the
plan as input, and again later on the same terms. Each finding below gives the failing case, its
severity, the fix that the design carries, and the test or run that covers it. A finding whose
test does not exist yet says so, and its row is on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The npn13G2's emission coefficient (nf = 1.018 at 27 °C, rising 1.5e-4 /K) makes an exact
       32:1 CBD give ΔVBE 3.0% high at 105 °C, beyond the 2% row before any circuit error.
     - serious
     - The long cell carries an extension piece, so the current ratio is about 30. The extension
       is sized so that the ΔVBE error is centred between -40 and 105 °C at tt.
     - Rows dvbe and dvbe_mismatch (frontend testbench at -40 and 105 °C, every corner).
   * - R2
     - Swapping cells A and B every cycle locks to the bitstream near μ = 0.5: with the kit's
       10% npn area mismatch every ΔVBE packet of the pattern 0101 uses the same ordering, and
       the loop holds a dead band of about ±5 K.
     - serious
     - One role pointer for each packet type, toggled only after a cycle of that type, with bs
       decided at the start of the cycle.
     - The controller testbench (patterns 0101, 0011 and 011), row inaccuracy_mismatch (model
       testbench, 20 samples), and the model test of a 10% npn area mismatch near μ = 0.5
       (tests/test_model.py), which must read within 0.05 °C of the mean of both orderings.
   * - R3
     - A one-cycle front-end testbench sees one cell ordering, and about 12 of 20 mismatch seeds
       then exceed the 2% ΔVBE row.
     - serious
     - The frontend testbench runs two cycles, one in each ordering, and reports the mean ΔVBE.
     - Row dvbe_mismatch.
   * - R4
     - Sending the short top to VG and the long top to ground adds the short top's parasitic
       (5 to 10 fF) times V_S to the ΔVBE packet, a CTAT error of 2 to 4.5 K after trim.
     - serious
     - The two tops are joined through a TG T-switch, with the short cell's pieces on ground and
       the long cell's on VG, so matched top parasitics only move the shared midpoint.
     - Rows int1_agreement (agreement testbench against the model) and inaccuracy (model
       testbench, whose charges come from the joined-top packet on the extracted front-end). Row
       function_typical runs the joined-top packet on transistors.
   * - R5
     - The adder had no x1 to sample, since ota1 is in auto-zero from clock 0 to 34 and C_int1's
       output plate floats. The loop then runs to the rails.
     - serious
     - The adder's own b1 capacitor samples x1 at the end of the transfer and holds it. It is
       counted in ota1's load.
     - Rows function_typical and function_corners (conversion testbench), ota1_pm.
   * - R6
     - With GBW = 6 MHz, β = 0.45 and 350 ns, the ΔVBE transfer settled only to 2.6e-3 at tt and
       about 1e-2 at 105 °C.
     - moderate
     - Precharge in one clock, transfer over five (450 ns), C_int1 about 4 pF with the joined-top
       packet (β about 0.75), and settling to 1e-3 at ff_hot with ibias 20% low.
     - The settling_error figure of the ota1 testbench at each corner. The model takes ota1's
       gain from model/ota1_noise.sp at its corner, and row inaccuracy judges the result.
   * - R7
     - With both integrators reset, the first decision is made at the comparator threshold, so it
       follows the latch's offset and noise, and one differing bit moves x1 by about 85 mV against
       the 5 mV agreement row.
     - serious
     - The controller forces bs = 0 in the first cycle of every conversion, and the agreement
       testbench drives the model with the circuit's own bitstream.
     - The controller testbench (forced first bit) and row int1_agreement, in which the model runs
       on the circuit's own bitstream.
   * - R8
     - Trimming α in both places of μ' leaves +1.7 °C (ff) and -1.9 °C (ss) at 105 °C.
     - serious
     - The trim acts on the reference term only, μ' = αX / (1 + (α + α_trim)·X), as in the
       thesis "A Compact Sub-1V Capacitively Biased Temperature Sensor in 65nm CMOS" (section 1.3).
     - Row inaccuracy at ss_cold and ff_hot, and the model test of a PTAT-shifted VBE(T)
       (tests/test_model.py), which must read within 0.05 °C after the trim and more than 2 °C
       off without it.
   * - R9
     - The emitter node keeps charging after the discharge switch opens, so ΔVBE falls by 0.5 to
       0.8%.
     - moderate
     - The emitter node is kept small and matched between cells, and the effect is part of the
       centring of R1.
     - Row dvbe.
   * - R10
     - A 20 pA leakage budget on a top node is below what a core PMOS leaks at 105 °C, and each
       0.1 nA moves V_L by 0.16 to 0.3 mV.
     - moderate
     - 100 pA for each top node at ff_hot, with a stacked precharge PMOS, shown at ff, 1.32 V and
       105 °C and at ff, 1.08 V and 105 °C.
     - The leakage figures of the frontend testbench at ff_hot, and a run at ff, 1.08 V, 105 °C
       recorded in doc/design_notes.md.
   * - R11
     - Recharging 2 pF to 1.2 V every 4 µs takes 0.6 µA, not 0.3 µA, and ota1 needs more current.
     - moderate
     - ota1 at 8.5 µA, total about 12 µA (14.4 µW).
     - Row power (conversion testbench).
   * - R12
     - ota1's sampled noise, with Cc = 0.5 pF, is two to four times the kT/C term, for 18 to 27 mK.
     - moderate
     - Cc near 1 pF and the joined-top packet's 0.5 pF on VG, for about 12 to 15 mK.
     - Row resolution (model testbench with the noise estimate). The estimate first missed the
       row at tt and ff_hot, because the bias block's level node carried the drop resistors' and
       its mirror's noise onto vcm1, ota1's positive input. A 5 pF filter on the level node fixed
       it (design notes, "Model, back-end and flow").
   * - R13
     - The 64-cycle conversion testbench takes 6 to 12 minutes of one core per corner.
     - moderate
     - The corners run in parallel, the driver count is kept low, and the time of each run is
       recorded.
     - The testbench times in doc/design_notes.md.
   * - C1
     - The supply and accuracy rows cannot see charge errors of the transfer. 0.5 fF of
       uncancelled switch charge on VG, driven from 1.08 to 1.32 V, adds 0.12 fC a cycle against
       packets of about 40 fC, which is about 0.8 °C, or 3.4 °C/V. A model fed with held voltages
       times nominal capacitance, with integrator 1 simulated once, does not see it.
     - serious
     - The model takes the charge that each packet type delivers to C_int1, simulated with the
       front-end and integrator 1 at every model temperature, supply and seed, in place of held
       voltage times nominal capacitance.
     - Rows pss and inaccuracy. The model testbench simulates the packet cycles with the extracted
       front-end and integrator 1 at -40, 25 and 105 °C and 1.08 and 1.32 V at each corner, and at
       -40 and 105 °C at each mismatch sample. The whole converter's charges still differ from
       these by about 0.2 fC a cycle (design notes, "Model against the whole converter"), which
       the model does not contain; see R22.
   * - C2
     - Nothing said what follows a finished conversion or how long code stays valid. With code
       defined as the second accumulator, a read one cycle after done gets a cleared or partial
       sum, and a bench that reads code at done passes either way.
     - moderate
     - Conversions repeat until reset. The final accumulator is copied into a code register that
       holds until the next result, and done is asserted for the first cycle of the next
       conversion.
     - The controller testbench runs two different conversions back to back and reads code late.
   * - R14
     - The T-switch's grounded middle node and its channels take about 2.2 fC from the joined
       tops. The loss follows V_m, not ΔVBE, so it is 3.7% of the ΔVBE packet at -40 °C and 1.4%
       at 105 °C, which the 25 °C trim does not remove, and function_corners missed at ss_cold.
     - serious
     - The join is one transmission gate straight between the tops, with no middle node, and a
       half-size dummy of each device sits on each top on the opposite phase.
     - Row packet_loss (packet testbench, every corner, -40 to 105 °C) and function_corners.
       The testbench judges the packet against C_p of the drawn and extracted front-end, which
       it measures with AC runs on a copy held in the packet state. Against C_p from the piece
       sizes alone the extracted packet was about 2.7% larger, because the tops carry 68 to
       95 fF of wiring and device capacitance that the CBD discharge also sees (design notes).
   * - R15
     - The join does not settle at ss, 1.08 V, 60 to 105 °C, where the joined level is 0.40 to
       0.55 V and the lv PMOS with its well on vdd is about 590 kΩ. The tops were left up to 36 mV
       apart after the transfer.
     - serious
     - The join's lv NMOS, gated from vdrv, carries the join when hot and its lv PMOS, with its
       well on vdrv and its gate from vdd, when cold. At 2 µm each the gate is about 55 kΩ at
       ss, 1.08 V, 60 to 85 °C.
     - Row packet_gap (packet testbench, every corner, -40 to 105 °C, so ss at 1.08 V and 60, 85
       and 105 °C).
   * - R16
     - The join's gate-edge charge follows vdd. The charge into the long cell's pieces rose by 0.12
       to 0.22 fC from 1.08 to 1.32 V, 1.7 to 2.0 °C/V.
     - serious
     - The join's NMOS and its dummies are driven from vdrv, which does not follow vdd. Its PMOS
       and their dummies are driven from vdd, because the PMOS's channel charge depends on the
       joined level, not on its gate's high level, and its dummies take back the edge charge.
     - Row packet_supply_dvbe (packet testbench, change of the ΔVBE packet from 1.08 to 1.32 V).
   * - R17
     - Integrator 1's dummies push thin-oxide gate current into the floating output plate (257 pA
       at ff, 1.32 V, 105 °C), and the switch charge released at 34.5 and 40.0 follows vdd.
     - serious
     - Integrator 1's switches are driven from vdrv, the auto-zero and output switches are halved
       to 1 µm and the output dummy trimmed to 0.55 µm, ota1's positive input has its own quiet
       copy of vcm, and the next stage's sample ends at 39.0 instead of 39.5 (design notes,
       "Integrator 1, vcm and the packet testbench").
     - Rows packet_offset and packet_supply_offset (packet testbench).
   * - R18
     - With the trim on the reference term a temperature-flat charge of 1 fC leaves +4.4 °C at
       105 °C and -2.8 °C at -40 °C after trim, so the ±2.5 °C row allows only about 0.57 fC of
       per-cycle charge error in all.
     - serious
     - Charge errors are budgeted in fC (architecture, "Charge errors"). A and B are fitted to the
       typical run's simulated charges at 1.2 V (model/typical.params), and each part is trimmed
       at 25 °C and 1.2 V.
     - The packet rows, rows inaccuracy and pss, and the error budget of the datasheet (make
       records).
   * - R19
     - The agreement testbench read each measure without clearing it, so a failed measure printed
       the previous cycle's value.
     - moderate
     - Every measure is cleared before it is read, and a missing one stops the run with an error.
     - The agreement testbench itself, and its known-answer tests in tests/measure, which feed its
       measurement a missing integrate window and a cycle with no single packet.
   * - R20
     - The 40 pF vcm reservoir is about 27,000 µm² of MIM, because the vcm follower is about
       100 kΩ.
     - moderate
     - None taken. vcm is now an rppd drop copied by an NMOS follower of about 170 kΩ, and with
       10 pF instead of 40 pF the packet testbench gave a ΔVBE packet 0.5 to 0.7% larger and a
       supply change of 0.05 to 0.10 fC. A follower fast enough to do without the reservoir needs
       over 1 µA, against the bias block's budget, so the 40 pF stays.
     - The settling_error figure of the ota1 testbench, and the packet testbench run with 10 pF
       recorded in the design notes.
   * - R21
     - The emitter lift reverses the npn13G2's base-emitter junction by up to vdd when a VBE
       packet grounds the top.
     - moderate
     - The lift pulls the emitter to vdrv, so the reverse voltage is vdrv (at most 0.98 V) at
       every supply, against the model's vbe_max of 1.6 V.
     - The datasheet's limits table (2.1 pA at 0.96 V and 2.8 pA at 1.32 V at ff, bcs, 105 °C,
       from a single-device operating point).
   * - R22
     - The 64-cycle conversion at tt gave code 1090 at 1.2 V and 1102 at 1.32 V, about 25 °C/V,
       while μ from the held tops moved only from 0.53307 to 0.53337.
     - serious
     - The driver rail: the gate edges, the dummies' gate current and the precharge level that
       reach VG, the tops and the floating plates no longer follow vdd. Integrator 2's and the
       adder's switches are on vdrv too, with half-size dummies on the plates of Cs2, and the
       comparator's outputs are buffered, which removed a hysteresis of 8 to 15 mV.
     - The recorded pair of `make supply-pair`, the conversion testbench at tt, 1.08 and 1.32 V with
       the configuration's reltol = 1e-4: code 1095 at both supplies (doc/records/supply_pair.txt).
       Rows function_supply_low and function_supply_high run the same pair in CI at the
       testbench's reltol = 1e-3, where it was still nine steps apart (1102 and 1093) after three
       attempts on the circuit recorded in the design notes; the gap was the simulator's, and x1
       of the agreement testbench moves by about 0.1 mV a cycle between the two tolerances.
   * - R23
     - The conversion at tt and 1.08 V stopped with "timestep too small" in cell A's npn13G2 when
       the VBE packet's ground switch released a grounded top under an emitter lifted to vdd.
     - serious
     - The lift sits on vdrv. In a VBE packet the grounded top is released at 40.0 while the long
       cell's discharge switch holds its emitter on vss from 36.0 to 40.5, so the top is never
       released under a lifted emitter. The conversion at ss_cold, 1.32 V, which stopped at
       clock 0.5 of cycle 26 before this change, now runs. A later stop at ff_hot, 1.08 V, at
       clock 33.0 of cycle 27, came from the testbench: its time-step guide repeated every
       3,999 ns instead of 4,000 ns, so it had left the discharge windows by then. With the guide
       repaired the conversion runs at 1.08 and 1.32 V at every corner.
     - Rows function_supply_low and function_supply_high (conversion testbench at 1.08 V at tt
       and ff_hot and at 1.32 V at tt and ss_cold; function_corners covers the other two).
   * - R24
     - The rail has a window of about 50 mV at ss_cold. Integrator 1's NMOS switches pass vcm
       (0.442 V there), and with 0.95 V of gate drive the integration loop's phase margin falls
       to 63° at vcm + 40 mV.
     - serious
     - vcm is about 0.30 V at ss_cold (0.26 V at ff_hot), and vdrv comes from a sub-bandgap
       reference and holds 0.961 to 0.972 V at the three corners from -40 to 105 °C.
     - The ota1 testbench with its switch gates at the rail's lowest level, and the rail's
       level rows.
   * - R25
     - The held ΔVBE follows the precharge level through the floating extension plate, about
       0.65 °C/V with the precharge on vdd.
     - serious
     - The tops are precharged from vpre, a regulated level below vdrv.
     - The rail's rejection rows and the packet testbench's supply rows. rail_rejection_precharge
       is 39.8 dB at ss_cold against 40 dB and is listed in signoff/pending.
   * - R26
     - A PMOS gated high at vdrv does not turn off where its source is above vdrv. The join's
       PMOS leaked 5.9 µA at ff, 1.32 V, 105 °C with the tops precharged to vdd.
     - moderate
     - The tops are precharged to vpre, about 80 mV below vdrv, and the join's PMOS is gated from
       vdd. With its gate at vdrv it still leaked about 0.3 nA at ff, 105 °C from the short top
       into the discharging long top (ΔVBE 0.28% low). Precharging the short cell at clock 32
       instead removed the leak but let the previous packet's level couple into the long top
       through the 12.6 fF between the drawn tops, so the short cell now discharges for clock 2
       and is precharged again at 32, which cancels that coupling.
     - The short_sag_mv figure of the frontend testbench at ff_hot, row dvbe at 105 °C, and rows
       function_typical and function_corners.
   * - R27
     - The front-end's drivers draw about 40 fC from the rail at clock 34.0, an NMOS follower
       cannot make 0.95 V from 1.08 V, and the rail's decoupling takes tens of µs to charge while
       cycle 0 started at the first clock after reset.
     - moderate
     - The rail has a PMOS pass device and its own decoupling, and the controller holds the park
       for 32 cycles (128 µs) after rst_n rises. The datasheet's Minimum reset asks for a vdd ramp
       of 10 µs or slower, or the first conversion discarded.
     - The rail's kick and start-up rows, the start-up row after a 10 µs vdd ramp from 0 V (47.6
       to 67.1 µs, schematic, CI on revision 538f21f), and the controller testbench, which checks
       the park.
   * - R28
     - The kit's KLayout LVS (run_lvs.py) reported a mismatch on the drawn front-end and still
       exited 0. The kit's ntap1 and ptap1 cells carry the labels "well" and "sub!", which make
       its deck extract tap devices that the schematic does not hold, so the wells and the
       substrate became nets of their own. Each npn13G2's emitter was connected, and was reported
       only because the schematic gave the device no emitter size to compare. The 28 dummy pieces
       of the capacitor ring were in the layout alone.
     - serious
     - The ties are drawn as plain shapes without the labels. layout/kit_lvs.py writes the deck's
       netlist with le = 900 nm and we = 70 nm on each npn13G2, as the kit's schematic symbol
       does, adds the block's shorted dummies from layout/BLOCK_dummies.cdl, and fails unless the
       cross-reference matches.
     - `make lvs-klayout` in `make test`, on every block listed in DRAWN. With
       tests/faults/layout_tops_shorted.patch applied to a copy it fails with top_a and top_b on
       one net.
   * - R29
     - A clean-clone `.ci/run` took 36.7 to 40.2 minutes and 219 to 253 CPU-minutes on 8 cores,
       so a 2-core machine would need 110 to 127 minutes against CI's stop at 120. The seven
       64-cycle conversions took about half, at about 2,250 time points a cycle.
     - serious
     - A profile of the conversion (doc/design_notes.md, "Testbench times") found the clock
       edges, the time-step guide and the device count behind the time. The rail's decoupling is
       one instance with m on each rail, every true switch phase that has a complement is an
       inverter on the complement, the conversion run ends at its
       code's read, the packet testbench drops its measurement copy of the front-end before its
       transient runs, and the drawn blocks' configurations run beside the converter's.
     - The recorded CPU time of each testbench and of the whole of CI. ci_time stays in
       signoff/pending while CI is above 150 CPU-minutes.
   * - R34
     - `make typical` on a fresh clone with an empty HOME stopped after 16 s with "layout of
       frontend: there is no file build/gds/frontend.gds", because it built the d_cosim libraries
       but not the GDS. It also ran three conversions, since signoff sim runs a testbench once for
       each row variant and two supply rows have one at tt, and it printed no temperature.
     - serious
     - `make typical` builds the 64-cycle d_cosim library and every drawn block's GDS, runs the
       conversion from a copy of the configuration without the conversion rows at other supplies
       (build/typical/typical.toml), and prints the code, μ, the power and the temperature through
       the back-end's reference (model/backend.py) with the model's trim word at tt. The
       temperature uses the 64-cycle N_sum of 2,080.
     - `make typical-prerequisites`, which .ci/run runs on the clean clone before `make test`. It
       fails if a GDS named by a layout key or a build file named by the conversion testbench is
       missing. A run of `make typical` on a fresh clone is given in the README.
