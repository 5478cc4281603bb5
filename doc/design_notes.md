# Design notes

These are the design failures met while building himtherm, each with its cause and its fix, and
the figures that the notes rely on. Every figure names the run that made it. "Schematic" means
the hand-written netlists with estimated wire loads, and "extracted" means the front-end's netlist
extracted from layout/frontend.py's GDS, which every testbench has simulated since the front-end
was drawn. The other blocks are still schematics in the converter's testbenches, although ota1
is drawn too (see "ota1 layout"). "Scratch" marks a run of a copied deck outside
the configuration, whose figure only guided a choice.

## Front-end

| Failure | Cause | Fix |
|---|---|---|
| ΔVBE 2.9% high at 25 °C | The resistance of the discharge switch and the vss-side plate switch delayed the start of the short window | Plate switch to vss widened to 16 µm and the discharge path to 4 µm |
| V_S wrong by up to 2 mV | ngspice lets the step grow during the logarithmic discharge | The testbenches carry a time-step guide, breakpoints 20% apart in the time since each window opened (about 10 µV) |
| First cycle 4% off at 105 °C | The floating extension plate of the short cell went below vss from an artificial start | The frontend testbench runs a conditioning cycle first. In the converter the controller parks the tops, emitters and extension plates on vss in reset (see Controller) |
| Top leakage of nA at ff_hot | lv NMOS switches on the tops, and PMOS devices leaking with the gate at vdd | hv NMOS devices on the tops, 1 µm PMOS devices, and no PMOS in the ground switch |
| ΔVBE moved ±0.5% between ss and ff at 105 °C, 0.2 to 0.3% over supply | A stacked discharge switch with a lifted middle node let the diode recharge the emitter against the switch's leakage | An emitter-lift PMOS pulls the emitter to vdd when the window closes |
| V_L moved 0.5 mV when auto-zero released VG at 34.5 | Charge injection of the VG switch into the long top through the pieces on VG | The frontend testbench reads the held tops at 34.45 |
| Operating point failed with the emitters lifted | The npn13G2 carried no current and its self-heating node gave NaN | Self-heating is off on the diode (it carries under 1 µW, a few mK), and the converter parks its tops on vss in reset |
| ΔVBE shifted 0.4% between two driver strengths with an 8 µm discharge switch | The switch's channel charge kicks the emitter at 34.0 | 4 µm switch (0.1%) |
| ΔVBE error at tt off centre, -1.10% at -40 °C and +1.26% at 105 °C | Turning the diode's self-heating off moved both ends | Extension lengthened from 12.4 to 12.7 µm (e = 1.913): -1.17% and +1.20% (frontend testbench, tt, at temp = -40 and 105) |
| ΔVBE packet 2.4% low at tt, 25 °C, and μ error of 0.0108 at ss_cold against 0.01 | The T-switch's grounded middle node and the channels of its gates took about 2.2 fC from the joined tops when the join closed. The loss scaled with V_m, not with ΔVBE, so it was largest when cold | One transmission gate straight between the tops (lv NMOS 2/0.13 µm, gate on vdrv, and lv PMOS 2/0.3 µm, well on vdrv) with half-size dummies on each top on the opposite phase. No middle node is left to charge. With the schematic front-end the packet testbench gave a loss of -0.32% at tt. The μ error of the conversion fell to 0.0051 at ss_cold (extracted front-end, conversion testbench) |
| The join did not settle at ss, 1.08 V, 60 to 105 °C | The lv PMOS with its well on vdd is about 590 kΩ at a joined level of 0.45 V there, and the hv NMOS is 53 MΩ with its gate at vdrv | The lv NMOS of the new gate carries the join when hot (55 kΩ/µm at 0.45 V, ss, 105 °C with 0.95 V of gate drive) and the lv PMOS when cold (11 kΩ/µm at 0.75 V, ss, -40 °C). The tops end the transfer within 0.002 mV of each other at every corner and temperature (packet testbench, join_gap_mv) |
| ΔVBE 0.28% low at ff, 105 °C with both tops precharged at clock 1 and the join's gates on vdrv (scratch, ideal 0.96 and 0.89 V rail sources) | The off join PMOS, its gate at vdrv and its source on the short top waiting at vpre, leaks 0.75 nA/µm at L = 0.13 µm and 0.14 nA/µm at L = 0.3 µm into the long top while it discharges (Vsg = -70 mV, ff, 105 °C) | First attempt: the short cell precharged at clock 32.0 instead of 1.0, which took the error at ff_hot, 105 °C from +0.77% to +1.05% (same scratch runs), but see the next row. Final fix: the join PMOS and its dummies are driven from vdd (ports join_vdd and join_vdd_n), so its gate sits at least 0.18 V above its source when off, and both tops are precharged at clock 1 again |
| With the short cell precharged at 32.0 only, the converter's held ΔVBE alternated between 89.0 and 83.7 mV (tt, 25 °C, eight cycles of a copied conversion deck), and the μ error of the 64-cycle conversion was 0.0113 at tt | The short top's step at 32.0 couples into the discharging long top through the 12.6 fF of wiring between the extracted tops (build/extracted/frontend.spice), and the step's size depended on the level at which the previous packet had left the short top: 0 V after it was grounded in a VBE packet, V_m after a ΔVBE packet | The short cell discharges for clock 2 and is precharged again at 32.0 (controller outputs precharge_a and precharge_b). Its top then always rises at 32.0 from V_S to vpre and falls at 33.0 from vpre to V_S, so the two couplings cancel whatever the previous packet was |
| With both tops precharged at clock 1 only, ΔVBE was 2.2% high at tt, 25 °C (frontend testbench) | The short top's fall at 33.0, about 0.25 V, couples -2.3 mV into the long top through the 12.6 fF between the tops, one clock before the long window ends | The recharge at 32.0 described above |
| Extracted ΔVBE error off centre | The tops carry 76 and 82 fF of wiring, and the coupling between them | Extension 17.8 µm long (e = 2.68), placed in the extension row so that it ends with column 2 (A) or starts with column 3 (B), in both spice/frontend.sp and layout/frontend.py. The error is -1.46% and +0.94% at tt, -1.50% and +1.02% at ss_cold, and -1.44% and +0.91% at ff_hot (frontend testbench, -40 and 105 °C) |
| The conversion testbench's held ΔVBE differed from the frontend testbench's | It read the tops at 34.9, after the charge that VG's ground switch releases at 34.5 has moved the long top through its pieces on VG. That accounts for only 0.2 mV at tt; the rest was the coupling above | The testbench reads the tops at 34.45, as the frontend testbench does |

Leakage into each top stays within the 100 pA budget. The frontend testbench reads the drift of
the held tops as 41 and 22 pA into top A and top B at tt, 105 °C, and 32 and -1 pA at ff_hot,
105 °C (extracted front-end, driver rail).

The emitter lift pulls the emitter to vdrv, so a VBE packet that grounds the top reverses the
base-emitter junction by vdrv (about 0.97 V) at every supply, inside the model's own limit
(vbe_max = 1.6 V). An operating point of one npn13G2 with its base and collector on ground gave a
reverse current of 2.1 pA at 0.96 V and 2.8 pA at 1.32 V (ff, hbt bcs, 105 °C, scratch).

## Front-end layout

layout/frontend.py places the kit's own devices (SG13_dev PCells for the MOS devices and
cap_cmim pieces, and the fixed npn13G2 cell of sg13g2_pr.gds) and draws the substrate and well
ties and the wiring as plain shapes. `make layout` writes build/gds/frontend.gds, and `make layout-png` draws
doc/frontend_layout.png from it. The core is 109.7 µm by 102.7 µm (11,258 µm² in signoff's area
figure).

| Part | What is drawn |
|---|---|
| Capacitor array | 6 columns of 5 unit rows, an extension row on top, and a ring of 28 dummy pieces plus 2 spare pieces, pitch 8.2 µm |
| Interleaving | cell A in columns 1, 2 and 5, cell B in columns 0, 3 and 4; the array is the mirror image of itself with A and B exchanged |
| Unit pieces | A's in column 2 and B's in column 3, both in the middle row |
| Extension pieces | lengthwise across columns 1 and 2 (A) and 3 and 4 (B), mirror images |
| Top plates | one TopMetal2 strip over each column, a TopMetal2 vss strip in every gap between columns, A's strips joined on a TopMetal2 bus and B's on a TopMetal1 bus below the array |
| Bottom plates | Metal3 strips under each row to Metal4 spines under the ring column, then down to the channel |
| Dummy pieces | both plates on vss, plates joined ring piece to ring piece and tied to vss at both sides of the array |
| Device row | cell A's devices left of the centre line and cell B's as their mirror image, each row running out from its npn13G2 |
| npn13G2 | the kit's fixed cell, both unrotated, 26 µm apart about the centre line, with base and collector joined on both sides |
| Discharge switch | between its two half-size dummies, gates of the dummies tied to vss |
| Join | the NMOS and its two dummies left of the centre line, the PMOS and its two dummies right of it, in one well |
| Channel | Metal3 tracks above the row for source and drain nets (each top between two vss tracks) and below it for gate nets; every terminal reaches its track on a straight Metal2 strap |

Every NWell is on vdrv through a well tie, and vss is the only substrate net. The ties are not
the kit's ntap1 and ptap1 cells, whose labels would make the kit's KLayout LVS extract tap devices. Matching measures
that are not drawn: an exact common centroid in x (the A and B centroids are 2.7 µm apart, which
the role pointers cancel to first order), a join that is a mirror image of itself, and equal top
capacitance (76.4 fF on top_a and 81.6 fF on top_b, because B's bus is on TopMetal1 where A's is on
TopMetal2).

| Check | Command | Result | CPU time (user) |
|---|---|---|---|
| Layout | `make layout` | writes build/gds/frontend.gds | 0.4 s |
| DRC, LVS, extraction | `signoff run signoff/frontend.toml --only drc,lvs,pex` | DRC 0 errors, LVS 66 devices and 22 ports match, extraction passes | 11.0 s |
| Extraction alone | `signoff extract signoff/frontend.toml frontend` | build/extracted/frontend.spice | 1.3 s |
| Layout fault | `signoff run signoff/frontend.toml --only faults` | layout_tops_shorted caught by lvs | 3.6 s |
| Kit's KLayout LVS | `make lvs-klayout` | netlists match, 38 devices once the deck has merged fingers and pieces | 5.0 s |
| Picture | `make layout-png` | doc/frontend_layout.png, 82 kB | 2.0 s |

The kit's KLayout LVS runs next to signoff's lvs (Magic and netgen), which is the sign-off
check. `make lvs-klayout` runs layout/kit_lvs.py for every block in the Makefile's DRAWN list. The
script writes a CDL copy of spice/BLOCK.sp, runs run_lvs.py in deep mode, and reads the
cross-reference of its .lvsdb, because run_lvs.py exits 0 on a mismatch. It prints every net,
device and pin that does not match, and exits non-zero. In the copy the X instances of the kit's
devices become M, C, R and Q elements, and each npn13G2 gets le = 900 nm and we = 70 nm, the
sizes that the kit's schematic symbol writes for LVS. A block whose layout holds shorted dummies
that the schematic leaves out lists them in layout/BLOCK_dummies.cdl. The front-end's file holds
the ring of 28 capacitor pieces. In deep mode the deck extracts each piece in its own cell and
joins the plates only after it has purged shorted devices, so it keeps them. In flat mode it
would purge them, and the dummy MOS devices with them, which the schematic holds.

With tests/faults/layout_tops_shorted.patch applied to a copy of the tree, `make lvs-klayout`
reports top_a and top_b as one net and fails.

| What failed | Cause | Fix |
|---|---|---|
| DRC pSD.b between the join PMOS devices | the pSD drawn over each gate contact came within 0.24 µm of the next device's | 0.7 µm between the join PMOS devices |
| DRC M1.d on the 0.3 µm devices | the Via1 pad on a 0.3 µm finger left less than 0.09 µm² of Metal1 | pads reach 0.05 µm above the finger |
| DRC NW.c, NW.f and pSD.c at the centre | the join well ran over the substrate tie next to cell B's npn13G2 | npn13G2 moved out to 13 µm from the centre line and the well ends 0.3 µm past its tap |
| ΔVBE moved by -0.6% on the extracted netlist | a checkerboard array put both tops' TopMetal2 teeth in every row, 2 µm apart, 45 fF between the tops | whole columns for each cell and a vss strip in every gap, 11.7 fF |
| DRC TM1.b | cell B's TopMetal1 bus lay 0.76 µm below the ring's top plates | bus moved 1 µm lower |
| DRC TM2.a on one vss strip | its centre lay off the 5 nm grid, so rounding made it 1.995 µm wide | centres snapped to the grid before the width is added |
| LVS: cell B's top plates split | cell B's TopMetal1 bus was drawn only to its nearest column | bus spans every B column |
| Kit's KLayout LVS read no circuit | its reader takes CDL element forms (M, C, Q), not the X instances of the kit's ngspice devices | `make lvs-klayout` converts a copy of the netlist |
| Kit's KLayout LVS put the wells and the substrate on nets of their own, so every device on them mismatched | the kit's ntap1 and ptap1 cells carry the labels "well" and "sub!", which make the deck extract tap devices that the schematic does not hold | plain ties drawn without the labels, the same diffusion, contacts and Metal1 |
| Kit's KLayout LVS matched each npn13G2 with a warning and reported its emitter net | the deck compares the emitter's le and we, which the simulation netlist leaves to the model, so the schematic's were read as 0 | the deck's copy of the netlist gives le = 900 nm and we = 70 nm, as the kit's symbol does |
| Kit's KLayout LVS found 28 capacitors with both plates on vss in the layout alone | the dummy ring is not in the schematic, and the deck keeps shorted devices in deep mode | layout/frontend_dummies.cdl adds the ring to the deck's netlist |
| DRC pSD.c1 on one plain substrate tie | the tie's origin lay off the 5 nm grid, so rounding left 0.025 µm of pSD around its Activ | the tie's origin snapped to the grid first |

## ota1 layout

layout/ota1.py draws ota1 from the kit's SG13_dev PCells (nmos, pmos, rhigh, cmim and the 1 µm
taps) and plain wiring shapes, at exactly the sizes of spice/ota1.sp. `make layout` writes
build/gds/ota1.gds next to the front-end's, and `make layout-png` draws doc/ota1_layout.png from
it. The GDS bounding box is 102.9 µm by 27.0 µm, 2,779 µm² (signoff's ota1.area_um2 is 2779.3).

| Part | What is drawn |
|---|---|
| NMOS row | bias sink, mirror pair between its dummies, driver and the zero resistor lying along the row, ptap1 ties at both ends and on each side of the driver, so that no part of an N+ area is more than 13.5 µm from a substrate tie |
| PMOS row | output source, bias diode and tail in one well on vdd with an ntap1 tie on each side of the source and the tail, then the input pair in its own well on tail |
| Input pair | one 8-finger device of 5 µm fingers run ABBAABBA, with xinput_n as A, so both halves share one centroid. A single-finger dummy at each end has every terminal on tail |
| Mirror pair | one 4-finger device of 3.5 µm fingers run ABBA, with xmirror_diode as A, between two single-finger dummies with every terminal on vss |
| Channel | one Metal3 track for each net between the rows. The NMOS row reaches it on Metal2 straps and the PMOS row on Metal4 straps, so straps of the two rows never meet |
| Miller capacitor | 25.82 µm cmim beside both rows, its Metal5 bottom plate on out and its TopMetal1 top plate taken out to the left onto zero |

The taps are static copies of the kit's ntap1 and ptap1 cells without their "well" and "sub!"
texts, so the kit's LVS deck reads them as plain connections. Because the four dummies are
drawn, spice/ota1.sp carries them too. An input dummy sits in the input pair's well, so its
terminals are on tail rather than on vdd, which would forward-bias its junctions.

signoff/ota1.toml judges the drawn ota1 on its own gain and phase margin rows, and
signoff/himtherm.toml simulates its extraction in every testbench. The testbench of
signoff/ota1.toml, benches/ota1_alone.sp, is the ota1 testbench of signoff/himtherm.toml with the
bias block, both integrators and ota2 included as schematics inside the deck. The extracted
columns below come from signoff/ota1.toml in CI on revision 1c8ddcc (121.2 fF of wiring), and the
schematic columns from `signoff sim signoff/himtherm.toml ota1 --corner tt,ss_cold,ff_hot
--samples 0`, run while that configuration still simulated ota1's schematic.

| Corner | Gain, schematic | Gain, extracted | Phase margin, schematic | Phase margin, extracted | Auto-zero phase margin, schematic | Auto-zero phase margin, extracted |
|---|---|---|---|---|---|---|
| tt | 58.36 dB | 58.36 dB | 89.6° | 87.1° | 83.6° | 81.0° |
| ss_cold | 60.90 dB | 60.90 dB | 96.2° | 93.4° | 95.5° | 91.9° |
| ff_hot | 53.94 dB | 53.94 dB | 72.0° | 70.2° | 66.0° | 64.0° |

The wiring takes 2 to 3° of phase margin at every corner. The auto-zero loop at ff_hot keeps 4°
above its 60° row in signoff/himtherm.toml. Over the 20 mismatch samples at tt, the extracted
ota1 gave a gain of 58.29 to 58.53 dB and a phase margin of 83.5 to 90.0° (ota1 mismatch rows of
signoff/himtherm.toml, CI on revision 1c8ddcc), against 58.3 to 58.5 dB and 87.3 to 93.0° on the schematic.

| Check | Command | Result | CPU time (user) |
|---|---|---|---|
| Layout | `make layout` | writes build/gds/frontend.gds and build/gds/ota1.gds | 0.8 s |
| Sign-off | `signoff run signoff/ota1.toml -j 2` | SIGNOFF PASS: DRC 0 errors, LVS 15 devices and 6 ports match, gain and phase margin rows met at all three corners | 80 s |
| Kit's KLayout LVS | see below | netlists match | 3.0 s |
| Picture | `make layout-png` | doc/frontend_layout.png and doc/ota1_layout.png | 4.2 s |

The kit's KLayout LVS runs on a CDL copy of spice/ota1.sp with the inline comments removed and
the X instances renamed to M, C and R by their model:

    mkdir -p build/lvs_klayout_ota1
    sed -E -e 's/ \$ .*$//' -e 's/^x([a-z0-9_]+ .* sg13_lv_[np]mos )/M\1/' \
        -e 's/^x([a-z0-9_]+ .* cap_cmim )/C\1/' -e 's/^x([a-z0-9_]+ .* rhigh )/R\1/' \
        spice/ota1.sp > build/lvs_klayout_ota1/ota1.cdl
    python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/gds/ota1.gds \
        --netlist=build/lvs_klayout_ota1/ota1.cdl --topcell=ota1 --run_dir=build/lvs_klayout_ota1 \
        --run_mode=deep

| What failed | Cause | Fix |
|---|---|---|
| DRC LU.a at three places in the vdd well | one ntap1 at the well's left end left P+ areas of the source and the tail more than 20 µm from a well tie | an ntap1 tie on each side of the source and of the tail |
| LU.b at (22, -1.75): part of an N+ area more than 20 µm from a substrate tie. The kit's KLayout deck reports none, as it passes every N+ area that its sized ties touch anywhere | ptap1 ties only at the NMOS row's left end and right of the driver left the mirror pair's N+ area from x = 21 to 23 µm up to 21 µm from the nearer tie | a ptap1 tie between the mirror pair's right dummy and the driver |
| ota1_gain and ota1_pm failed with "bias, integrator1, integrator2, ota2 has no layout yet; met on the schematic" | signoff holds a row of kind analog to the schematic while any cell that its bench uses is listed without a layout, and with those cells unlisted ngspice found no subcircuit bias | benches/ota1_alone.sp includes their schematics in the deck, and signoff/ota1.toml lists ota1 alone. signoff notes the 66 kit devices of the deck that are in no layout |

## Driver rail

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

### Areas

| Part | Device | Area |
|---|---|---|
| vdrv decoupling | 12 × sg13_hv_nmos 100/10 µm | 12,000 µm² |
| vpre decoupling | 7 × sg13_hv_nmos 100/10 µm | 7,000 µm² |
| capacitors | cap_cmim 0.5 pF (reference compensation), 0.5 pF (node_a) | 670 µm² |
| capacitors, vpre divider bypass | cap_cmim 1 pF | 670 µm² |
| resistors | rhigh, w = 0.5 µm, about 43,000 squares in all (R1, 2 × R2, R3, two dividers) | about 10,800 µm² of body before spacing |

The hv NMOS capacitors were measured at 3.9 to 4.2 fF/µm² at 0.9 V (ss, -40 °C to ff, 105 °C), against 1.5 fF/µm² for cap_cmim. The vdrv kick does not depend on their channel length: 6 devices of 500/2 µm (50 fingers) gave 2.80 mV at tt against 2.82 mV for 6 of 100/10 µm, so the kick is set by the capacitance alone, and vdrv now takes 12 devices. vpre went from 10 to 7 devices, because each precharge now draws about 0.5 pC instead of 1 pC.

### Testbench

benches/driver_rail.sp holds one rail with its loads, a copy with its three loops open for the loop-gain runs, and a copy on a vdd ramp for start-up. It runs, in order, an operating point at the corner's supply, the supply pair (1.08 and 1.32 V), six ac runs (double injection at each break), two precharge cycles (8 µs, second cycle measured), and a 150 µs start-up transient with a 0.25 µs step limit and the clocked loads stopped. The testbench gives the operating point nodesets on vref, vdrv and vpre, because the reference also balances, unstably, with its pnps nearly off.

Each precharge cycle draws from vpre through stacked PMOS switches gated from cells on vdrv, as in the front-end: top a at clock 1.0 and top b at clock 32.0, 50 ns each, both pulled to 0.4 V in between. vpre_sag_mv is the larger of the two drops (vpre_sag_long_mv, vpre_sag_short_mv). Four inverters on vdrv switch about 45 fC at clock 34.0 for the kick. The 30 idle driver cells stay on vdrv for their leakage.

ngspice alone takes 24 to 36 s of user time for one run (tt, 25 °C, `ngspice -b run.sp` in the run folder). The level rows run at three temperatures, so a corner costs about 75 to 110 s. `signoff sim` reports about 2 min 20 s of user time a run, most of which is the front-end's extraction and not the testbench.

### Results

Third cut, `signoff sim signoff/himtherm.toml driver_rail --corner C --samples 0`. The level and gap rows run at -40, 25 and 105 °C; the other rows at the corner itself.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| rail_level | 0.95 to 0.98 V | 0.9660 to 0.9679 | 0.9667 to 0.9711 | 0.9607 to 0.9636 |
| rail_precharge (gap) | 50 to 100 mV | 71.2 to 87.4 | 68.9 to 92.6 | 69.7 to 81.5 |
| rail_precharge_floor | at least 0.85 V | 0.879 | 0.876 | 0.890 |
| rail_rejection | at least 40 dB | 47.9 | 40.6 | 38.7, missed |
| rail_rejection_precharge | at least 40 dB | 43.7 | 39.7, missed | 41.4 |
| rail_kick | at most 2 mV | 1.41 | 1.24 | 1.67 |
| rail_sag | at most 25 mV | 16.9 | 19.2 | 14.8 |
| rail_startup | at most 128 µs | 43.7 | 63.8 | 53.9 |
| rail_pm | at least 45° | 71.9 | 55.4 | 81.5 |
| rail_current (tt only) | at most 1.0 µA | 0.938 | 0.701 | 1.168 (not judged) |

These are the third cut's own runs. The final netlist has 12 vpre devices for both tops
precharged together at clock 1, and CI on it (`.ci/run`, revision f65fb17) gives vdrv 0.961 to
0.972 V, a gap of 68.7 to 79.0 mV, rejection 38.5 to 48.4 dB (vdrv) and 39.8 to 44.0 dB (vpre),
kick 1.25 to 1.67 mV, sag 17.4 to 22.4 mV, start-up 48 to 67 µs, phase margin 55.3 to 81.5° and
0.92 µA at tt.

The smallest phase margin is the reference loop's at every corner (crossover 96 kHz at ss_cold). `signoff sim` took 84 s (tt), 76 s (ss_cold) and 79 s (ff_hot) of user time for the four runs of a corner.

The front-end testbench (`signoff sim signoff/himtherm.toml frontend --corner C --samples 0`) with this rail gives the following. About 23 s of user time a corner.

| Corner | precharge_v at -40 °C (V) | precharge_v at 105 °C (V) | dvbe_error_pct at -40 °C | dvbe_error_pct at 105 °C |
|---|---|---|---|---|
| tt | 0.8789 | 0.8490 | -1.182 | 1.296 |
| ss_cold | 0.8774 | 0.8475 | -1.174 | 1.435 |
| ff_hot | 0.8788 | 0.8474 | -1.218 | 1.210 |

### Failures met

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
| without the testbench's nodesets, ss_cold at -40 °C settles at vdrv = 0.642 V, ss_cold at 25 °C loses the loop copy, and tt at -40 °C loses one supply point | the core has a second, unstable balance with its pnps nearly off, and at ss, -40 °C ngspice's operating point also failed to converge and fell back to a transient operating point with vdrv at 0.71 V | nodesets on vref, vdrv and vpre in the testbench, and `rshunt=1e12` in the configuration's spice options (1 TΩ from every node, 1 pA at 1 V), with which every corner converges |
| start-up copy did not start (vref 0.3 mV after 100 µs) with a 1 nA trickle from ibias into both core nodes | R2 shunts the trickle, so the nodes sit near 10 mV and the amplifier's input pair is off | start-up comparator on vref driving a pull on the mirror gates (scratch q.sp) |
| start-up and operating point at ff_hot held vref at 0.79 V and vdrv at 1.23 V | the lv NMOS pull (0.5/1 µm) leaked into the mirror gates at 105 °C, more than the reference amplifier could source | hv NMOS pull (scratch q.sp) |
| start-up at ff_hot stalled at vref 0.07 V | the lv NMOS sense (2/1 µm) carried the 25 nA at vref = 0.07 V, so start_n stayed low | sense device 1/4 µm (scratch q.sp) |
| rail testbench at tt: "a loop is not negative feedback at low frequency" | ngspice's operating point had settled on the reference's second balance, with its pnps nearly off (vref 0.35 V, loop gain -157, an unstable point) | the testbench gives the operating point nodesets on vref, vdrv and vpre. The start-up copy, which starts from a vdd ramp, reaches the right state at every corner |
| front-end testbench at ss_cold: the tops are precharged to 1.065 V instead of about 0.9 V | the testbench starts with precharge and discharge on, so the operating point has vpre in current limit through the npn; once they open at 20 ns the pass device charges the 40 pF to vdd, and the gate can only rise at the tail current over the Miller cap (about 0.6 mV/µs) | second cut: 100 nA branches, 75 nA tails and diode-loaded pass gates, so the outputs slew at the pass current. The tops are now precharged to 0.85 to 0.88 V at every corner (frontend testbench) |
| start-up over 149 µs at tt | the reference sat near vref = 0.33 V for about 100 µs: the kick held the core current at the start comparator's threshold while node_a (1 pF on 30 MΩ) lagged node_b | second cut: start-up on vref with an hv pull, and faster loops. 29 to 64 µs at the three corners |
| rail_pm 32.8° at ss_cold, reference loop, crossover 241 kHz | the amplifier's mirror pole (1/4 µm load) sat near the crossover | core mirrors 8/16 µm (more gate capacitance on ref_gate) and amplifier load 0.5/8 µm at the core's current density, 55.4° at ss_cold (driver_rail ss_cold, third cut) |
| reference offset 2.6 mV at ff, 105 °C once the core mirrors were lengthened | the 1/4 µm load no longer matched the core's current density, so the pair drains sat 50 mV apart | load 0.5/8 µm, offset 0.45 mV (scratch op at ff, 105 °C) |
| vdrv moved 3.3 mV from 1.08 to 1.32 V at ss_cold (37.3 dB) | the core mirror ratio moved with vdd (short 4 µm mirrors, drains 0.15 V apart), and the regulator's pair drains sat 0.18 V apart | 16 µm core mirrors and 8/4 µm amplifier loads, 40.6 dB (driver_rail ss_cold, third cut) |
| vpre 10.6 mV under vdrv at ss, 1.08 V, 105 °C, and vpre rejection 23.8 to 32.2 dB | the vpre amplifier compared vpre (0.97 V) directly, so its input device had 9 mV across it and the pair balanced 68 mV off target | vpre divider to vref level, gap 68.9 mV at that point (driver_rail ss_cold, third cut) |
| vpre tap pole, vpre phase margin 42.9° at ss_cold | the 9 MΩ tap with its gate and resistor capacitance | 1 pF bypass across the top resistor, 78.6° |
| start-up 149 µs at ss_cold with vpre compared to vref | vref overshoots to 1.06 V at 10 µs, vpre followed it to vdd and only the 40 nA divider discharged its decoupling | vpre tap compared with the vdrv tap, 63.8 µs |
| passes 32/1 µm instead of 16/0.3 µm did not raise the rejection | the offset change came from the amplifier's drains, not from the pass's drain | kept 16/0.3 µm |

### Open items

- rail_rejection at ff_hot (38.7 dB) and rail_rejection_precharge at ss_cold (39.7 dB) still miss. Both follow the offsets of the reference and regulator amplifiers with vdd. 4/4 µm regulator loads gave 39.6 dB and 39.5 dB instead, 32 µm core mirrors gave 31.8 dB at ss_cold.
- rail_current at tt is 0.938 µA. The regulator tails carry about 100 nA each, not 75 nA, and the start-up branch draws 28 nA at all times.
- The 2.64 mV sag at ss_cold was a testbench fault: the hv NMOS that pulls each top to 0.4 V had only 0.68 V of gate drive at ss, -40 °C. With an lv NMOS the sag is 19.2 mV there (driver_rail, ss_cold).
- The 20-sample mismatch run and the crossings were not run.

## Integrator 1, vcm and the packet testbench

Unless a line says otherwise, the front-end in these runs is extracted and vdrv and vpre come from
the driver rail block. Runs marked "bench rail" had vdrv and vpre from bench sources at 0.95 and
0.89 V, before the rail landed. The two proposals at the end were then taken into the design
(see "Proposals taken").

### vcm

vcm is a resistor drop copied by an NMOS follower. A 0.2 µA mirror finger feeds a diode-connected
NMOS standing on 1.35 MΩ of rppd, and an identical NMOS follower, sunk by 0.2 µA from the ota
bias diode, copies the diode's gate less one gate-source drop. The level therefore follows the
rppd sheet (±10%) instead of a PMOS threshold, and it stays between 0.25 and 0.31 V over every
corner and crossing. ota2's bias finger matches a finger of ota1's bias diode, so both OTAs share
that diode and nbias2 is strapped to nbias1. The bias block draws 1.53 µA at tt (1.51 µA before),
1 µA of it in the ibias branch, and 1.51 and 1.57 µA at ss_cold and ff_hot.

| Case | vcm (V) | ota1 input pair Vsd (V) | ota1 tail Vsd (V) |
|---|---|---|---|
| ss_cold (ss, 1.08 V, -40 °C) | 0.297 | 0.40 | 0.36 |
| tt (1.2 V, 25 °C) | 0.281 | 0.38 | 0.58 |
| ff_hot (ff, 1.32 V, 105 °C) | 0.263 | 0.33 | 0.83 |
| ss, 1.08 V, 105 °C | 0.310 | 0.40 | 0.46 |
| ff, 1.08 V, 105 °C | 0.258 | 0.33 | 0.60 |
| ff, 1.32 V, -40 °C | 0.255 | 0.34 | 0.73 |

The first build's PMOS follower gave 0.442 V at ss_cold and 0.246 V at ff_hot. These levels come
from an operating point of the bias block with ota1 in unity feedback (scratch deck, one run per
case). vcm moves by 6.5 mV at ss_cold and 5.1 mV at ff_hot from 1.08 to 1.32 V, mostly through the
follower's drain voltage. Longer follower and diode channels (4 and 6 µm) only brought that to
5.5 and 4.0 mV, so they were not taken.

The 40 pF reservoir stays. The follower is about 170 kΩ at 0.2 µA, so the reservoir alone sets
how far the next stage's switches move vcm during the transfer, and a change of vcm between the
end of auto-zero (34.5) and the end of the transfer (40.0) moves VG by the same amount. With 10 pF
(two plates instead of eight) the packet testbench gave a ΔVBE packet 0.71% larger at ss_cold and
0.53% at ff_hot, dq_dvbe_fc of 0.051 and 0.102 fC and q_offset_fc of 0.090 fC at ff_hot
(schematic front-end). A follower fast enough to let the kicks decay within the transfer would
need about 40 µS, or over 1 µA, against the block's 1.5 µA budget.

#### What the stages on vcm need

| Block | Effect of the lower vcm | Change needed |
|---|---|---|
| integrator 2 | Its NMOS switches pass x1 and vcm at 0.26 to 0.31 V instead of up to 0.44 V, so they conduct better at ss_cold. ota2 keeps its rows: 58.2 dB and 83.4° at tt, 61.1 dB and 94.5° at ss_cold, 50.7 dB and 73.5° at ff_hot (ota2 testbench) | None |
| adder | Its transmission gates pass the same levels; the NMOS halves carry them | None |
| comparator | Its reference input and the adder's sum now sit at 0.26 to 0.31 V. The NMOS input pair conducts less at ss_cold, and the PMOS preamplifier pair, which was added for a low common mode, carries the decision | None expected; not simulated on its own, because there is no comparator testbench. The conversion testbench is the check |

### Integrator 1

Integrator 1's switch gates come from kit standard cells on vdrv, so neither their edges nor the
dummies' gate currents follow vdd. The output-plate dummy is still on for the 3.5 µs that hold
floats, and its gate current (21 pA for 1 µm by 0.2 µm at ff, 105 °C with a 0.95 V gate, 3.2 pA
at tt and 0.5 pA at ss_cold) charges hold. The auto-zero and output switches were halved to 1 µm,
which vcm near 0.3 V allows (6.7 kΩ at ss_cold with a 0.93 V gate, 11.2 kΩ 40 mV higher). That
halves the dummy's gate charge to about 0.04 fC a cycle at ff_hot. The output dummy is 0.55 µm,
tuned with the gates on the driver rail block. With 0.48 µm and a 0.95 V bench rail the offset
charge sat between -0.016 and 0.062 fC, but the rail block's level moved it up by about 0.05 fC
(0.109 fC at ff_hot), and 0.55 µm brought ff_hot back to 0.001 fC. The dummy moves the offset
charge by about 1.0 fC/µm at ss_cold, 1.3 at tt and 1.7 at ff_hot. The rail block sits at 0.964,
0.962 and 0.970 V at tt, ss_cold and ff_hot (a 200 µs transient of the bias and rail blocks alone),
so the offset charge moves by roughly 3 fC/V of vdrv, and the rail's 0.95 to 0.98 V window is
worth about ±0.045 fC.

### Testbenches

The ota1 testbench drives integrator 1's switch gates at 0.93 V, the driver rail's lowest level,
and adds a third integration loop whose x1 sits 40 mV above vcm, where the switches that pass x1
are weakest (pm_swing_deg).

The packet testbench runs the extracted front-end, integrator 1 with ota1, the bias block and the
next stage (integrator 2 with ota2 and the adder's Cb1 switch) on transistors, with every switch
gate from sg13g2_buf_1 and sg13g2_inv_1 cells on vdrv, each fed through 100 Ω. It runs six
cycles: cycle 0 and cycle 5 with every plate switch off, cycles 1 and 2
with ΔVBE packets (A long, then B long), cycles 3 and 4 with VBE packets (A long, then B long).
The charge of a cycle is C_int1 times the change of v(hold) - v(vg) between clock 0.3 of one
cycle and clock 0.3 of the next, with C_int1 from the kit's MIM card (area, perimeter and
temperature coefficients). Cycle 5 steps a 7 µm MIM piece on VG by 0.2 V, a known 15 fC, and
check_error_pct compares the reading with it. The corner's own supply runs first, followed by
whichever of 1.08 and 1.32 V it is not, through alterparam, so a mismatch sample keeps its draw.

| Figure | Meaning |
|---|---|
| q_dvbe_fc, q_vbe_fc | whole-cycle charge of each packet type, mean of both cell orderings, positive; each contains the offset charge of its cycle |
| q_offset_fc | charge of a cycle with every plate switch off, with the sign of a ΔVBE packet |
| dvbe_loss_pct | 100·(1 - (q_dvbe - q_offset)/q_ideal), with q_ideal the charge into VG that the measured capacitances give when the tops held at 34.45 meet at their charge-weighted mean |
| vbe_loss_pct | the same for the VBE packet against C_u'·V_L, with C_u' the measured transfer capacitance of the long top into VG |
| c_packet_ab_ff, c_packet_ba_ff, c_unit_a_ff, c_unit_b_ff | C_p and C_u as drawn and extracted, for each cell ordering |

Before the transient the testbench runs AC analyses at 1 MHz on a second copy of the front-end,
whose gates are held by DC sources in each packet state and whose tops are biased at 0.55 V
through 1 GΩ. A 1 µA current into each top in turn gives the capacitance of each top to ground
and its transfer capacitance into VG, so the loss is judged against the capacitors and wiring as
they are drawn. The copy's gates are static in the transient.
| join_gap_mv | larger of the two \|top_a - top_b\| at 40.45 |
| dq_offset_fc, dq_dvbe_fc, dq_vbe_fc | each charge at 1.32 V less the same at 1.08 V |
| check_error_pct | the known-step check |

### Results

Packet testbench on the design before integrator 2's dummies and the comparator's buffers, with the
loss then taken against C_p from the schematic's piece sizes (`signoff sim signoff/himtherm.toml
packet --corner C --samples 0 --at temp=T`, one run each). CI on revision 85eedeb, with the loss
against C_p as drawn, gives a loss of -0.28 to +0.12%, offset charges of -0.072 to -0.030 fC and
supply changes of -0.012 to +0.017 fC at every corner from -40 to 105 °C. CPU is the user time of
the run, which covers three
supplies at tt and two elsewhere.

| Corner, temperature | q_dvbe | q_vbe | q_offset | loss (%) | gap (mV) | dq_offset | dq_dvbe | dq_vbe | check (%) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 °C | 33.06 | 45.12 | 0.007 | -2.50 | 0.0002 | -0.005 | 0.006 | -0.026 | -0.04 | 77 |
| tt, 25 °C | 42.76 | 37.61 | -0.024 | -2.49 | 0.0004 | 0.002 | -0.003 | 0.005 | -0.03 | 61 |
| tt, 60 °C | 48.07 | 33.41 | -0.019 | -2.45 | 0.0006 | 0.003 | -0.012 | 0.003 | 0.02 | 62 |
| tt, 85 °C | 51.88 | 30.36 | -0.008 | -2.38 | 0.0006 | 0.001 | -0.019 | 0.003 | 0.00 | 68 |
| tt, 105 °C | 54.93 | 27.89 | 0.002 | -2.32 | 0.0005 | 0.004 | -0.023 | -0.003 | -0.06 | 64 |
| ss_cold, -40 °C | 36.23 | 50.10 | -0.013 | -2.34 | 0.0001 | 0.060 | -0.008 | -0.075 | -0.06 | 42 |
| ss, 1.08 V, 25 °C | 46.93 | 42.00 | -0.040 | -2.37 | 0.0003 | 0.020 | -0.009 | -0.009 | -0.01 | 41 |
| ss, 1.08 V, 60 °C | 52.81 | 37.49 | -0.027 | -2.38 | 0.0005 | 0.001 | -0.017 | 0.010 | 0.04 | 40 |
| ss, 1.08 V, 85 °C | 57.04 | 34.22 | -0.019 | -2.37 | 0.0005 | 0.001 | -0.015 | 0.003 | 0.04 | 42 |
| ss, 1.08 V, 105 °C | 60.42 | 31.58 | -0.014 | -2.35 | 0.0007 | 0.006 | -0.024 | -0.002 | 0.08 | 47 |
| ff, 1.32 V, -40 °C | 29.90 | 40.37 | 0.001 | -2.87 | 0.0003 | -0.002 | 0.008 | -0.008 | -0.06 | 44 |
| ff, 1.32 V, 25 °C | 38.63 | 33.44 | -0.015 | -2.73 | 0.0007 | 0.005 | 0.013 | 0.000 | -0.04 | 42 |
| ff, 1.32 V, 60 °C | 43.37 | 29.58 | -0.014 | -2.59 | 0.0006 | 0.001 | 0.003 | -0.002 | -0.04 | 44 |
| ff, 1.32 V, 85 °C | 46.77 | 26.76 | -0.008 | -2.44 | 0.0004 | 0.001 | -0.003 | -0.003 | -0.16 | 45 |
| ff_hot, 105 °C | 49.48 | 24.48 | 0.001 | -2.30 | 0.0004 | 0.002 | 0.005 | -0.008 | -0.41 | 41 |
| ff, 1.08 V, 105 °C | 49.48 | 24.49 | -0.001 | -2.28 | 0.0004 | 0.002 | 0.005 | -0.008 | -0.41 | 44 |

Charges are in fC. The rows at ss, 1.08 V and 85 or 105 °C and at ff, 1.32 V and -40 °C are the
crossings. At ff, 1.08 V the corner's own supply is 1.08 V, so the dq figures repeat ff_hot's.

A 20-sample mismatch run at tt, 25 °C (`--samples 20 --at temp=25`, bench rail and a 0.48 µm
output dummy, 1067 s of CPU for the 20 samples) gave:

| Figure | Mean | Standard deviation | Range |
|---|---|---|---|
| q_dvbe_fc | 42.869 | 0.078 | 42.710 to 43.021 |
| q_vbe_fc | 37.581 | 0.097 | 37.399 to 37.758 |
| q_dvbe_ab_fc, one ordering | 43.410 | 1.956 | 40.013 to 46.845 |
| q_offset_fc | 0.017 | 0.047 | -0.093 to 0.109 |
| dq_offset_fc | 0.002 | 0.013 | -0.026 to 0.033 |
| dq_dvbe_fc | -0.000 | 0.015 | -0.026 to 0.037 |
| dq_vbe_fc | 0.005 | 0.008 | -0.010 to 0.021 |
| check_error_pct | -0.04 | 0.27 | -0.54 to 0.41 |

The orderings differ by the npn area mismatch, about 2 fC each way, and their mean spreads by
0.18%. ota1's mismatch rows hold over 20 samples at tt: gain 58.26 to 58.54 dB, phase margin
86.0 to 91.7° (883 s of CPU).

ota1 testbench (`signoff sim signoff/himtherm.toml ota1 --corner C --samples 0`, switch gates at
0.93 V, 0.48 µm output dummy; a rerun at ss_cold with 0.55 µm gave the same figures):

| Case | gain (dB) | pm (°) | pm auto-zero (°) | pm, x1 at vcm + 40 mV (°) | settling_error | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 58.4 | 88.4 | 88.2 | 88.4 | 1.7e-4 | 36 |
| ss_cold | 60.9 | 93.0 | 98.4 | 96.3 | 1.5e-4 | 36 |
| ff_hot | 54.1 | 70.4 | 69.2 | 70.5 | 3.3e-4 | 36 |
| ss, 1.08 V, 105 °C | 56.0 | 80.5 | 80.2 | 80.5 | 9.6e-5 | 39 |
| ff, 1.08 V, 105 °C | 53.5 | 69.5 | 68.0 | 69.5 | 3.4e-4 | 50 |
| ff, 1.32 V, -40 °C | 60.3 | 91.0 | 90.3 | 91.0 | 1.7e-4 | 45 |

### Failures

| Failure | Cause | Fix | Run |
|---|---|---|---|
| With no packet, C_int1 gained 0.585 fC a cycle at ff_hot and 0.065 fC at ff, 1.08 V | xjoin_dummy's gate at vdd leaks into the floating hold | Switch gates on vdrv (bench source 0.95 V): -0.035 and -0.021 fC | integrator-only scratch deck, ff at 1.32 and 1.08 V |
| Operating point failed at ss_cold in a scratch deck | The adder's sum node had no DC path with add and sample off | The packet testbench loads x1 with Cb1 through its switch and 1 GΩ to vcm, as the ota1 testbench does | scratch, ss_cold |
| Packet testbench took 82 s at tt in a scratch run | Three supplies of nine cycles, and time-step guides in every cycle | Six cycles measured at clock 0.3, guides only in the four packet cycles, check cycle only at the corner's own supply: 46 s at tt and 32 to 36 s elsewhere | scratch, then signoff sim |
| Guides coarsened to 44% steps moved q_dvbe by 0.1% and dq_vbe by 0.013 fC | The discharge's integration error | The front-end testbench's 20% guide is kept | scratch, tt |
| ΔVBE packet 0.34% larger than C_p·ΔVBE, dq_dvbe 0.018 fC at ss_cold (schematic front-end) | The next stage's switches move vcm by 50 to 190 µV during the transfer, and VG follows | Open (proposal 1 below): with ota1 on its own quiet vcm the loss fell to -0.18% and dq_dvbe to 0.003 fC | scratch, ss_cold |
| VG rings at about 4 MHz after the next stage's sample switches open at 39.5, and sits at -0.065 mV at 40.0 against -0.026 mV before the kick at ss_cold | ota1's Miller zero was placed for the heavy load during sampling; with x1 unloaded the loop gain flattens near 1.3 from 4 to 20 MHz | Rz of 12 µm (about 16 kΩ) damped it at ss_cold, but with proposal 1 in place it made the loss 0.44% and dq_dvbe -0.026 fC at ff_hot (schematic front-end), so Rz stays | scratch, ss_cold and ff_hot |
| dq_offset 0.056 fC and dq_vbe -0.068 fC at ss_cold, -40 °C | ota1's currents rise 13% from 1.08 to 1.32 V, because its bias sink's drain follows vdd, and the residue of the 39.5 kick at 40.0 follows them. With ota1 and the bias on a fixed 1.2 V, and every gate source fixed too, every dq fell below 0.001 fC | Three attempts, below. Open | scratch, ss_cold |
| Supply figures could not be traced to one source | Next-stage gate levels, cell input levels, vcm level and ota1's supply all add | Runs with each held fixed: fixing the next stage's gates took dq_vbe from -0.045 to -0.032 fC and the cell inputs to -0.026 fC (schematic front-end, ss_cold) | scratch |

Attempts on the ss_cold supply figures (ss, -40 °C, extracted front-end, bench rail and a 0.48 µm output dummy):

| Attempt | dq_offset | dq_dvbe | dq_vbe | Side effect |
|---|---|---|---|---|
| Design before the attempts | 0.056 | 0.008 | -0.068 | |
| 1. Cascode on ota1's bias sink, gate from a PMOS level shifter on inp | 0.045 | 0.004 | -0.018 | tt -0.016, -0.022, 0.018 and ff_hot -0.010, -0.035, 0.008 fC; not taken |
| 2. ota1 on its own quiet vcm (second follower, 2 pF) | 0.053 | -0.010 | -0.063 | none at ss_cold; helps the loss and dq_dvbe at tt and ff_hot (schematic front-end) |
| 3. Next stage's sample ending at 39.0 instead of 39.5 | 0.013 | 0.020 | -0.013 | ff_hot dq_dvbe 0.042 fC and q_offset 0.089 fC |
| 2 and 3 together | 0.009 | -0.002 | -0.007 | tt -0.009, -0.010, 0.009; ff_hot -0.007, 0.011, 0.000 fC; q_offset 0.028 at tt and 0.063 at ff_hot |

Attempts 2 and 3 change the bias block's ports, the top level and the controller. Both were then
taken into the design (see "Proposals taken").

### Open items

- With both proposals in the design and the driver rail block, dq_offset_fc, dq_dvbe_fc and
  dq_vbe_fc at ss_cold, -40 °C are 0.016, -0.014 and -0.012 fC, against 0.060, -0.008 and
  -0.075 fC before them (packet testbench, `--at temp=-40`).
- q_offset_fc reached 0.109 fC in one of the 20 mismatch samples (bench rail, 0.48 µm dummy),
  against 0.1 fC.
- The packet testbench takes 61 to 77 s of CPU at tt (three supplies) and 40 to 47 s elsewhere
  with the driver rail block in it, against the aim of well under a minute. Dropping the guides
  at 34.0 saves about 10% and moves the VBE charge by about 0.01 fC.
- dvbe_loss_pct was -2.4 to -3.1% and vbe_loss_pct -1.6 to -2.3% with the extracted front-end,
  against C_p and C_u from the schematic's piece sizes. AC analyses of the extracted front-end
  held in the packet state (scratch deck, tt) gave the cause. The tops carry 68 fF (long) and
  95 fF (short) more to ground than on the schematic (1,261.5 and 1,110.6 fF against 1,193.5 and
  1,015.7 fF), so the joined level lies 1.8% further from the long top, and the long cell's
  transfer into VG is 1,010.6 fF against 1,000.4 fF, from the top's wiring over its own
  bottom-plate nets. C_p as drawn is 473.2 fF against 459.2 fF from the piece sizes, and with it
  the extracted packet is within 0.1% at tt, 25 °C. The parasitics cannot be tuned out with the
  extension, because the CBD discharge sees the same capacitances and the extension is already
  set for ΔVBE. The testbench now measures C_p and C_u as drawn (see Testbenches).
- check_error_pct reaches -0.41% at 105 °C on ff, and -0.16% at 85 °C, against 0.03% at tt.
  The likely cause is an offset charge that depends on x1's level at ff_hot, so that cycle 0 (x1
  at vcm) and cycle 5 (x1 about 20 mV away) differ by about 0.06 fC. The charges are good to about
  0.05 fC there.

### Proposals taken

1. A quiet vcm for ota1. The bias block has a port vcm1, fed by a second NMOS follower on the
   same level node with its own 0.2 µA sink and 2 pF of MIM, and ota1's positive input sits on it.
   The next stage's switch kicks on vcm then no longer reach VG through ota1 during the transfer.
   It adds 0.2 µA to the bias block.
2. The next stage's sample ends at 39.0 instead of 39.5 (the controller's sample output is now a
   rising-edge flop over clocks 35 to 38), so ota1 has a whole clock to recover from the sample
   switches' charge before integrate opens at 40.0.

## Integrator 1 layout

layout/integrator1.py places the kit's own devices (SG13_dev PCells for the two cap_cmim
capacitors and the seven lv NMOS switches) and draws the wiring and the substrate ties as plain
shapes. `make layout` writes build/gds/integrator1.gds next to the front-end's GDS, and `make
layout-png` draws doc/integrator1_layout.png from it. The block is 83.96 µm by 71.49 µm, 6,002 µm²
from the GDS bounding box, which is also signoff's area figure.

| Part | What is drawn |
|---|---|
| C_int1 and C_AZ | one cap_cmim each, 51.64 µm and 25.82 µm square, side by side 3 µm apart with their lower edges aligned |
| VG | both top plates, joined on TopMetal1 across the gap and taken down (TopVia1 to Metal4) at the store capacitor's lower right corner onto a short Metal3 track that reaches only xground and its dummy |
| Bottom plates | a Metal5 tab below each plate, taken down on Metal4 to its track (hold from C_int1, inn from C_AZ) |
| Switch row | one row below the capacitors: a tie, xreset, xjoin_dummy, xjoin, xzero, xzero_dummy and a tie, then past the store capacitor xground, xground_dummy and a tie |
| Channel | Metal3 tracks above the row for vss, vcm, hold, x1, inn and vg, and below it for the six gate lines, each terminal reaching its track on a straight Metal2 strap |
| Substrate ties | plain p+ ties on vss, drawn without the sub! label of the kit's ptap1 cell |

VG is the top plates, a drop of about 1 µm and a Metal3 track about 4 µm long. The track lies at the
end of the row past the store capacitor, where no x1 or hold track runs, and every gate track
lies below the row while VG stays above it. Each switch sits beside its dummy with the held stripes
adjacent (hold, inn or VG), and the gate straps of a pair are drawn equally long to neighbouring
tracks. x1's track reaches only from xjoin to xzero.

Every port is labelled on its Metal3 track with a pin, in the top cell. hold carries a label
without a pin, so that the testbenches can probe it in the extracted netlist. vdd and reset1_n
reach no device (the schematic uses neither), so each is a labelled Metal3 stub.

### Wiring

The schematic's wiring estimates (20 fF on VG and 10 fF on x1) were dropped from
spice/integrator1.sp, as the front-end's were, because signoff's LVS refuses ideal elements and the
extraction of a drawn block gives its wiring. The extracted netlist (`signoff extract
signoff/integrator1.toml integrator1`) holds:

| Nets | Capacitance (fF) |
|---|---|
| vg to vss | 12.3 |
| vg to hold, vg to inn | 4.43, 2.40 (in parallel with C_int1 and C_AZ) |
| vg to x1, autozero, autozero_n | 0.008, 0.011, 0.018 |
| x1 to vss, hold, inn | 0.81, 0.75, 0.87 |
| hold to vss, inn to vss | 26.5, 8.9 (mostly the bottom plates) |

The couplings from VG to hold and inn come to 21 and 23 aF per µm of plate edge, against the
perimeter term of the kit's MIM card (40 aF/µm), which may already hold part of them. The packet
testbench takes C_int1 from that card alone, so the 4.4 fF reads as about 0.11% more packet loss
and 0.11% less check charge than the schematic gives.

signoff/himtherm.toml does not give integrator 1 a layout yet, so the converter's testbenches still
simulate its schematic. The two estimates now sit at its instance (spice/himtherm.sp, and the packet
cycles and ota1 testbench that stand in for the top level) as the VG and x1 routes between the
blocks. With the layout key, the packet testbench's
method check missed at ff_hot (see Results). Its two planted faults in integrator 1's schematic are
still caught without the estimates: packet_offset read +1.47 fC at tt with the output dummy on
integrate, and inaccuracy 3.19 and 4.43 °C at tt and ff_hot with the 0.15 µm dummy (`signoff sim`
of the packet and model testbenches in patched copies, one run a corner).

### Testbench

signoff/integrator1.toml signs off the drawn block on benches/integrator1_alone.sp, which holds
integrator 1 alone. signoff fails an analog row whose testbench holds a listed block with no
layout, so the packet testbench, with every other block still a schematic, can't sign off
integrator 1 by itself. The stand-ins are the following:

| Neighbour | Stand-in |
|---|---|
| driver rail | 0.967 V behind 100 kΩ and 32 pF, as in the front-end's own testbench |
| bias block | 0.28 V behind 170 kΩ, with 40 pF on vcm and 2 pF on vcm1 |
| ota1 | gain of 800 with one pole for a 7 MHz crossover, output behind 8 kΩ, 1 pF on x1 and 50 fF on inn |
| front-end | 30 fF on VG, every plate switch off |

The gates come from sg13g2_buf_1 and sg13g2_inv_1 cells on the rail stand-in, with the controller
timing of the packet testbench. The testbench runs four cycles after the park and prints the
charge of each cycle with the sign of a ΔVBE packet. integrator1_offset is the mean of cycles 1 to
3 and must lie within ±0.1 fC, the bound of packet_offset. A corner takes a few seconds.

### Results

Offset charge of integrator 1 alone in fC, extracted from `signoff run signoff/integrator1.toml` on
this branch, and the schematics from `signoff sim signoff/integrator1.toml integrator1 --schematic`,
one run a corner, with the estimates put back in a scratch copy for the last column:

| Corner | Extracted | Schematic, no estimates | Schematic with the estimates |
|---|---|---|---|
| tt | -0.048 | -0.098 | -0.073 |
| ss_cold | -0.089 | -0.104 | -0.089 |
| ff_hot | -0.030 | -0.094 | -0.075 |

The packet testbench with the schematic front-end and integrator 1 extracted (`signoff sim` of a
copy of signoff/integrator1.toml that lists every block of the packet testbench, one run a corner)
against the same with integrator 1's schematic and its estimates:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| q_offset_fc, extracted | -0.016 | -0.043 | -0.001 |
| q_offset_fc, schematic | -0.095 | -0.117 | -0.070 |
| q_dvbe_fc, extracted / schematic | 40.33 / 40.33 | 34.15 / 34.13 | 46.57 / 46.61 |
| q_vbe_fc, extracted / schematic | 36.56 / 36.67 | 48.88 / 49.01 | 23.83 / 23.89 |
| dvbe_loss_pct, extracted / schematic | 0.09 / -0.09 | 0.05 / -0.10 | 0.39 / 0.16 |
| dq_offset_fc, extracted / schematic | -0.005 / -0.001 | 0.009 / 0.013 | 0.002 / 0.002 |
| check_error_pct, extracted / schematic | -0.16 / -0.01 | -0.07 / -0.02 | -0.76 / -0.42 |

With the extracted front-end, as in signoff/himtherm.toml (`signoff sim` of a copy of it that holds
only the packet testbench and packet_offset, one run a corner), q_offset_fc was +0.015, -0.006 and
+0.027 fC at tt, ss_cold and ff_hot with integrator 1 extracted, and -0.072, -0.094 and
-0.051 fC with its schematic and no estimates. The last CI run, with the estimates, gave
-0.072 to -0.030 fC. check_error_pct at ff_hot was -0.78% with integrator 1 extracted and -0.40%
with its schematic, against the row's ±0.5%. Scratch runs of the same copy at ff_hot, each giving
signoff an edited extraction through the cell's `extracted` key, traced only part of it:

| Extracted netlist | check_error_pct | q_offset_fc |
|---|---|---|
| as extracted | -0.78 | +0.027 |
| without the couplings from VG to hold and inn | -0.66 | +0.028 |
| the same with 10 fF put back on x1 | -0.66 | +0.024 |
| the same without hold's 26.5 fF to vss | -0.66 | +0.011 |
| as extracted with pre_layout=1 on every switch | -0.78 | +0.034 |

The rest of the shift is still open, and it stands in the way of giving integrator 1 its layout key
in signoff/himtherm.toml.

| Check | Command | Result | CPU time (user) |
|---|---|---|---|
| Layout | `make layout` | writes both GDS files | 0.4 s for integrator 1 |
| Sign-off | `signoff run signoff/integrator1.toml` | SIGNOFF PASS, DRC 0 errors, LVS 9 devices and 12 ports match, fault caught | 21 s (10 s of wall time) |
| Kit's KLayout LVS | see below | netlists match | 2.8 s |
| Picture | `make layout-png` | doc/integrator1_layout.png | 4.5 s with the front-end's |

The planted fault (tests/faults/integrator1_vg_beside_gate.patch) brings VG out to the block's
lower edge on Metal3 beside the autozero_n track, which puts 2.1 fF between them. LVS still
matches, and integrator1_offset reads +1.57, +1.50 and +1.65 fC at tt, ss_cold and ff_hot.

The kit's KLayout LVS reads a CDL copy of the schematic with the X instances renamed by device:

    mkdir -p build/lvs_klayout_integrator1
    sed -E 's/ \$ .*$//; /sg13_lv_nmos/s/^x/M/; /cap_cmim/s/^x/C/' spice/integrator1.sp \
        > build/lvs_klayout_integrator1/integrator1.cdl
    python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py \
        --layout=build/gds/integrator1.gds --netlist=build/lvs_klayout_integrator1/integrator1.cdl \
        --topcell=integrator1 --run_dir=build/lvs_klayout_integrator1 --run_mode=deep

It reports "Congratulations! Netlists match." with 0 errors. Its extracted netlist leaves out vdd
and reset1_n, which reach no device on either side.

### Failures

| What failed | Cause | Fix |
|---|---|---|
| DRC V4.c1 at both bottom-plate tabs | the Via4s sat on the edge of the 0.5 µm Metal4 drop, with no endcap | a 1 µm Metal4 pad around the tab's vias |
| packet_offset in signoff/integrator1.toml failed although it was met at every corner | signoff fails an analog row whose testbench holds listed blocks with no layout ("bias, driver_rail, frontend, ota1, ota2 and 1 more has no layout yet; met on the schematic") | the configuration's row comes from a testbench of integrator 1 alone, as the front-end's does |
| The schematic-only faults of signoff/himtherm.toml no longer applied with `git apply` | their context held the dropped estimates | patches taken again from the new schematic |

## OTAs, bias and integrators

| Failure | Cause | Fix |
|---|---|---|
| Mid-rail transmission gates barely conduct at ss_cold (about 180 kΩ·µm at 0.55 V) | Low overdrive at 1.08 V and -40 °C | PMOS-input OTAs, vcm of 0.25 to 0.44 V, and NMOS-only switches of L 0.2 to 0.3 µm in both integrators |
| Held nodes charged at ff_hot | Off PMOS switches push about 20 pA/µm into the nodes they hold | No PMOS device in the integrator switches |
| ota1 drew 13 µA | The bias mirror gave 1.6 times its drawn ratio because the drain voltages differ | Finger counts cut to reach 7.9 µA |
| AC bench: x1 at 0.13 V at ff_hot | Leakage set the operating point of the open integration loop | 20 MΩ DC paths in the bench, which do not touch the loop at MHz |
| Phase jumps of 360° | ngspice's cph unwrapping | ph() is used instead |
| Auto-zero phase margin 61° at ff_hot | Miller zero too close to the second pole | Rz raised to 25 kΩ (70.5°) |
| ota2 phase margin 50° at ff_hot with C_int2 shorted | Reset loop too fast for its second pole | Cc 0.5 pF, a larger output stage and Rz 89 kΩ (73°) |
| x1 settling error 5e-3 | vcm recovers slowly after the switched capacitors kick it (about 100 kΩ with 20 pF) | 40 pF vcm reservoir, and settling measured on the charge held on C_int1 |
| vg at +0.39 mV and +0.13 mV a cycle of drift at tt | Half-size auto-zero dummy too small, because x1 takes less than half of the charge | 1.2 µm dummy |

The first build's +0.68 fC of offset charge a cycle at ff_hot came from the output-plate dummy's
gate current with its gate on vdd. It is repaired in "Integrator 1, vcm and the packet testbench"
above.

## Comparator, adder and controller

| Failure | Cause | Fix |
|---|---|---|
| d_cosim read code 480 where 2016 was expected | The Verilator shim masks each bit with a 32-bit int, so bits 32 and up of a wider port are misread | The wrapper splits its output into a 13-bit and a 32-bit port, in the order that keeps the node list |
| An NMOS-only StrongARM took 44 ns for 24 mV at 0.4 V, ss_cold, and never decided at 5 mV | Too little overdrive at low common mode | A PMOS preamplifier drives a second NMOS pair |
| Systematic offset of +8 mV (ff_hot, 0.55 V) | Kickback moved the adder's sum (0.2 pF) but not the decoupled vcm | The reference is held on a copy of Cb1 during the decision, and the tail starts on a delayed strobe |
| The 64-cycle conversion's bitstream ran in blocks of eight to ten equal bits (x1 swinging ±50 mV at tt, 1.08 V), and its codes at tt were 1097, 1104 and 1090 at 1.08, 1.2 and 1.32 V where an ideal loop with the same held tops gives 1094 at each | The comparator kept its last decision until the input crossed it by a few mV: a ramp up and back gave a hysteresis of 8.2 mV at 1.08 V and 14.9 mV at 1.32 V (tt). The NAND latch that holds bs loaded out_a and out_b with gate capacitance that depends on the state it holds | A pair of equal inverters buffers each of out_a and out_b before the latch. The comparator testbench then gives a hysteresis of 0.09 and 0.28 mV and an offset of 0.4 and 2.3 mV at 1.08 and 1.32 V (tt). The comparator testbench and its rows were added with the fix |
| Cb1's weight 6% high | Comparator input and wiring sit on Cb1 | Cb2 is 6 fF larger |
| The converter's operating point failed | With every controller output low in reset, capacitor plates, the adder's sum and the front-end tops floated, and d_cosim presents all-zero outputs to the operating point | In reset the controller parks the analog: auto-zero, both integrator resets, both Cs2 plates on vcm, and the tops, emitters and extension plates on vss. The wrapper sends those outputs inverted and the netlist inverts them back, so the operating point sees the parked state |
| A glitch on release at the end of reset | Two rising-edge flops switched together into one OR | release's rising-edge flop resets high, so it no longer needs the reset term |
| The first ΔVBE of a conversion 8 mV off | With the tops parked at vdd, the short cell's extension plate went below vss | The park holds the tops on vss instead |
| Cycle 0 started at the first clock after reset, while the driver rail's decoupling takes tens of µs to charge from power-up | The park ended on the first rising edge | The park lasts 32 cycles (1,280 clocks, 128 µs) after rst_n rises. The 64-cycle testbench build parks for one cycle, because its testbenches start from an operating point with the rail settled and the long park cost about two CPU-minutes a run |
| The conversion at ss_cold, 1.32 V stopped with "timestep too small" in cell B's npn13G2 at clock 0.5 of cycle 26 (the stop R23 of the design review found at tt, 1.08 V in the first build) | The ground switch released a grounded top at 40.5 while the emitter was lifted to vdrv | The ground switch opens at 40.0 and the long cell's discharge switch holds the emitter on vss from 36.0 to 40.5 in a VBE cycle. The conversion then ran (μ error 0.0084). The stop at ff_hot, 1.08 V, at clock 33.0, is a different event and is open |
| The 64-cycle conversion's μ error grew with μ: 0.0056 at ss_cold, 0.0091 at tt and 0.0141 at ff_hot, against μ from the packet testbench's charges (q_dvbe/(q_dvbe + q_vbe)) 0.0033, 0.0064 and 0.0125 above it | Integrator 2 had an offset, referred to x1, of -4.0 mV at tt and -7.8 mV at ff_hot (a 10-cycle scratch copy of the conversion deck that compares x2's step in each cycle with half of x1 - vcm). An offset o2 moves μ of an N-cycle incremental conversion by about 2·o2/((N + 1)·18 mV), 0.0068 for 4 mV at N = 64 and 0.0002 at N = 2,500. ota2's own offset was 0.4 to 1.3 mV; the rest was the channel charge of integrator 2's switches left on the plates of Cs2 and carried into C_int2: x1's switch opens at 39.0 while the output plate is still on vcm, sample2 opens at 39.5 and transfer2 at 10.5, and their drivers were on vdd | Integrator 2's and the adder's switch drivers are on vdrv, and a half-size dummy on the opposite phase sits on the plate that keeps each of those three charges. The same scratch run gave -0.02 mV at tt, +0.58 and +0.66 mV at tt, 1.08 and 1.32 V, +0.41 mV at ss_cold and +1.62 mV at ff_hot, where ota2's offset is +1.3 mV. The drivers on vdrv alone gave -2.8 mV at tt and -2.6 mV at ff_hot |
| The short top's fall at 33.0 coupled into the long top through the 12.6 fF between the drawn tops (see Front-end) | One precharge output for both cells | Two precharge outputs, both at 1.0 to 1.5 and the short cell's again at 32.0 to 32.5, and the short cell's discharge output also high for clock 2. The wrapper's upper output port grew to 14 bits |

## Converter testbenches

| Failure | Cause | Fix |
|---|---|---|
| "Ambiguous output redirect" in the control scripts | `>` and `<` in an ngspice command line are redirections | The scripts use gt, lt and ne |
| 43 s of CPU for each cycle at tt | trtol lowered to 1 by ngspice for XSPICE devices, and reltol = 1e-4, about 14,000 time points for two cycles | xtrtol = 7 and reltol = 1e-3 in the converter decks, with the time-step guide. Over two cycles at tt the held tops and x1 stayed within 0.1 mV of the run at the tight tolerances |
| The agreement testbench at ff MOS with wcs passives stopped with "timestep too small" in cell B's npn13G2 at clock 2.0 of cycle 6, and the conversion at ff_hot, 1.08 V at clock 33.0 of cycle 27 | The time-step guide's pattern ended at 3,999 ns, and with r=0 ngspice repeats a PWL over the span up to its last point, so the guide ran 1 ns a cycle ahead of the windows and had left them by 6 ns at cycle 6: the discharge edges met a long step with the npn13G2 carrying mA. Both the agreement run with reltol = 1e-4 and one with ngspice's trtol ran to the end (scratch copies of the deck) | The pattern ends at 4,000 ns with its first value, so it repeats every 40 clocks. The agreement testbench at that crossing then ran to its end (1 min 37 s of CPU) |

### The supply pair

The 64-cycle conversions at tt and 1.08 and 1.32 V (design review R22) should give codes within
one step of each other, since μ from the held tops is the same at both supplies to 0.00002 and an
ideal loop with those tops gives code 1094 at both (a scratch discrete-time model of the loop with
the same timing and coefficients). Three attempts, each the conversion testbench at tt
with its supply ends (`signoff sim signoff/himtherm.toml conversion --corner tt`):

| Attempt | Codes at 1.08, 1.2 and 1.32 V |
|---|---|
| Driver rail (CI on revision f65fb17) | 1116, 1110, 1106 |
| Integrator 2's and the adder's drivers on vdrv, dummies on Cs2's plates | 1097, 1104, 1090 |
| Comparator outputs buffered | 1102, 1102, 1093 |

After the third, the converter's own charge steps, read as hold - vg on C_int1 at clock 0.3 of
every cycle of a 64-cycle scratch copy of the conversion testbench, are -10.486 and +9.281 mV per
ΔVBE and VBE packet at 1.08 V and -10.427 and +9.354 mV at 1.32 V, so μ from the charges moves from
0.53050 to 0.52711, about 0.24 fC less ΔVBE charge and 0.29 fC more VBE charge at 1.32 V. The
packet testbench's charges change by under 0.01 fC over the same supplies. VG sits 136 µV
(1.08 V) and 54 µV (1.32 V) below its auto-zero level through the transfer in the converter
(scratch copy, tt), while the packet testbench reads VG 10 to 40 µV below it at clock 0.3 after the
transfer. The cause of the difference is not found. It matters
beyond the 64-cycle test, because a charge that follows vdd is present in every cycle of a
2,500-cycle conversion: 0.0034 of μ is about 1.8 °C over the supply range.

The cause is the testbench's reltol = 1e-3 (see "Model against the whole converter"). With the
configuration's reltol = 1e-4 in a copy of the conversion testbench, the pair gave code 1095 at
both 1.08 and 1.32 V, μ error 0.00055 (`signoff sim` of the copy at tt, 64.7 CPU-minutes for the
two runs, doc/records/supply_pair.txt). `make supply-pair` now runs that copy.

## Model, back-end and flow

The real-number model (model/himtherm_model.sv) takes every charge from a transistor-level run of
the packet cycles (model/charges.sp, the packet testbench's circuit without its check capacitor and
measurement copy) at its corner and seed, and ota1's gain and noise from model/ota1_noise.sp. The
figures below are model figures unless they say otherwise.

| Failure | Cause | Fix |
|---|---|---|
| With the comparator testbench's largest offset (+6.1 mV) as its threshold, the model's own loop decided bit 2 of the agreement testbench's bitstream the other way | The circuit's adder and comparator flip bs together, and the circuit's first six bits at tt need the sum to flip between -7.2 and -3.4 mV against vcm (worked from the agreement testbench's x1 with integrator 2 adding +0.5·x1 of the previous transfer, as Cs2 and C_int2 are wired) | The model's threshold is -5 mV. Its own loop then gives the circuit's bits 0, 1, 0, 1, 1, 0 at tt, and driven by the circuit's bitstream, as the agreement testbench drives it, its x1 is within 0.56 mV of the circuit's over the six cycles (signoff sim of the agreement testbench at tt) |
| The charge deck gave ota1's gain as 67 from x1 against VG at clock 0.3 | VG at clock 0.3 also holds the transfer's switch charge, which differs between the packets | ota1's gain comes from model/ota1_noise.sp, at 10 Hz in the transfer's feedback network: 879 (58.9 dB) at tt |
| reltol = 1e-3 in the charge deck would have saved a quarter of its time | It moved the offset charge by 0.07 fC and each packet by about 0.06 fC (scratch run at tt, 25 °C) | The charge deck keeps the configuration's reltol = 1e-4 |
| Resolution 34.9 mK at tt and 36.4 mK at ff_hot against 30 mK (signoff sim of the model testbench with 16 repeated conversions), from a sampled noise of 0.52 fC a ΔVBE packet | First, the noise estimate put the long cell's whole 1 pF on VG; from VG a packet is its pieces in series with the rest of its tops, about the packet capacitance (0.49 pF with wiring). Second, ngspice's noise contributions at 1 MHz showed the bias block's level node (the 1.35 MΩ drop and the PMOS mirror) reaching vcm1, whose 2 pF with the follower's 170 kΩ is a pole at 470 kHz, above ota1's own input pair | The estimate uses 0.49 pF and 0.08 pF for the two packets, and a 5 pF MIM on the level node puts a pole near 23 kHz, below the cycle rate. ota1's sampled noise fell from 648 to 320 µV at x1 (scratch run of model/ota1_noise.sp at tt) and the resolution to 19.0 mK at tt with 64 repeated conversions (signoff sim of the model testbench at tt) |
| Three mismatch samples of the model testbench stopped with no model binary | build/model was rebuilt while the samples ran | Only make builds the model, before the testbenches run |
| The OpenROAD flow did not finish routing within its 15 minutes (7.4 CPU-minutes), with 2,039 violations in the first detailed-route iteration | The back-end's two combinational multipliers made the logic about 51,000 µm², and 66,000 µm² after the flow's repair | The back-end forms both products sequentially before its division (see the flow figures in the README) |
| The ota1 testbench took 45 s a run, 17 CPU-minutes in CI with its 20 mismatch samples | Its two settling runs stepped at 0.2 ns | A 1 ns step moved settling_error from 9.69e-5 to 9.79e-5 and the other figures by under 1e-6, at a quarter of the time (signoff sim of the ota1 testbench at tt) |
| The OTA testbenches read the auto-zero, swing, hold and reset phase margins from the integration loop's phase | A copied measure line named the wrong vector | Each margin is read from its own loop. At tt, ota1's pm_autozero_deg is 83.63° (89.26° before) and pm_swing_deg 88.66° (89.60°), and ota2's pm_deg 80.62° (83.41°) (signoff sim of the OTA testbenches at tt) |
| The conversion testbench printed its figures when its last integrate edge could not be measured | The measure's failure left the drift undefined, which skipped the 40-clock check | Both integrate edges are cleared before they are measured, and a missing one stops the run |

### Mismatch samples at two temperatures

Each mismatch sample runs its charges at -40 and 105 °C only, and takes the T·ln(T) terms of its
charges from the typical run (model/typical.params). Against the same samples run at three
temperatures, the error after trim changed from 1.007 to 1.007 °C, 1.199 to 1.263 °C, 1.445 to
1.572 °C and 1.441 to 1.441 °C (samples 1, 2, 12 and 13, both read by the model from the charges of
one signoff sim of the model testbench at tt with its 20 samples). It saves about 30 s of one core
for each sample.

### Model against the whole converter

The model's charges come from the charge deck, which agrees with the packet testbench to about
0.04 fC. The whole converter's first six cycles (agreement testbench at tt) show ΔVBE steps of
-10.24 and -10.35 mV and VBE steps of +9.13 to +9.21 mV on x1, where the model has -10.37 to
-10.45 and +9.34 mV. μ from the circuit's steps is then about 0.0023 above the model's, about
0.2 fC a cycle, which is the same difference that the supply pair shows (see "The supply pair"). The agreement
row allows it (0.56 mV after six cycles against 5 mV), but the model's inaccuracy and pss do not
contain it.

Most of the difference is the converter testbenches' tolerance. A copy of the agreement
testbench's run at tt with the configuration's reltol = 1e-4 in place of the testbenches' 1e-3
gave x1 of -10.459, -1.137, -11.478, -2.147, +7.125 and -3.322 mV after cycles 0 to 5, and with
trtol = 1 as well -10.457, -1.038, -11.477, -2.045, +7.218 and -3.320 mV, against the model's
-10.448, -1.110, -11.485, -2.135, +7.203 and -3.243 mV (ngspice on copies of the CI run's deck,
228 s and 355 s against 104 s at reltol = 1e-3). The converter's charge steps then agree with the
packet cycles to about 0.1 mV over six cycles, and the 0.2 fC a cycle seen at reltol = 1e-3 is
mostly the simulator's. The converter testbenches keep reltol = 1e-3, because at 1e-4 each
64-cycle conversion would take about 40 minutes of one core.

## Testbench times

### Where a conversion spends its time

A conversion at tt was profiled before any change, with `rusage` in scratch copies of the conversion
testbench's run deck (from `signoff sim` at tt) shortened to five cycles after the park. It took
12,771 accepted time points, about 2,250 a cycle, and 46,002 Newton iterations, 3.6 a point. 91%
of the CPU time went into evaluating the kit's device models and 4% into the matrix. The cost of
a run is the number of iterations times the number of devices, so both were cut.

| Source of time points | Points a cycle | How it was found |
|---|---|---|
| Clock edges | about 1,300 | An idle clock takes 33 points. Each of its two edges is a 1 ns ramp with a breakpoint at each end, after which ngspice cuts the step to a tenth and doubles it back to the 10 ns maximum step, about 16 points each |
| Time-step guide | about 660 | 241, 238 and 236 points in the half clock after each discharge window opens, against 16 in an idle one |
| Switch edges | the rest | The controller's outputs, each a 0.2 ns ramp from its bridge into the drivers and switches |

Each candidate was run on the same five cycles. Iterations are the figure to compare, because
wall and CPU times moved by up to 40% with the load that other jobs put on the machine.

| Candidate | Iterations | x1 and held tops against the run before | Taken |
|---|---|---|---|
| Run before any change (reltol = 1e-3) | 46,002 | | |
| The same at reltol = 1e-4 | 102,809 | x1 0.3 to 0.9 mV higher after cycles 1 to 5, tops within 64 µV | |
| Guide breakpoints from 0.1 ns | 43,622 | within 0.3 µV and 4 µV | no, see below |
| Guide from 0.1 ns, every other breakpoint (44% apart) | 40,186 | x1 within 20 µV, tops within 80 µV, both inside the 1e-3 run's own error against 1e-4 | taken, then withdrawn, see below |
| No guide | 36,763 | | no, see Converter testbenches |
| Clock with smooth edges and no breakpoints | 34,079 | | no: the steps across the clock edges grew to 8.7 to 8.9 ns, so the controller saw each edge up to 9 ns late |
| Maximum step of 50 ns | 45,432 | | no, 1% |
| Rail decoupling as one instance with m | 45,968 | identical | yes, 5% less time with 22 devices fewer |
| Inverter on the complement for each true phase | 43,056 with the thinner guide | | yes, 10% less time than the same run with buffers, both run at once |

A recorded comparison at reltol = 1e-4 checked the thinner guide: `make supply-pair` with it gave
code 1095 at both 1.08 and 1.32 V (μ errors 0.00073 and 0.00075), as the earlier guide did
(doc/records/supply_pair.txt). It ran on revision 0f09320, with the drivers still buffers, and took
47.8 CPU-minutes on two cores. The guide was withdrawn all the same. With the drawn ota1 in the
converter, the conversion at tt stopped with "timestep too small" in cell B's npn13G2 at clock 0.5
of cycle 58, where the emitter is lifted under a floating top and the diode carries no current
(`signoff sim` of the conversion testbench at tt on revision beee8c7). The extracted front-end's
npn13G2 lines carry no selft=0, so every testbench that simulates the extraction runs the diode
with the kit's self-heating, whose thermal node stalls at zero current (see Front-end). Scratch
copies of that run went to the end with the earlier guide (code 1101, μ error 0.0034) and with
selft=0 put on the extracted diodes (code 1101, μ error 0.0034), so the testbenches keep the
earlier guide.

The inverters change the circuit. The true phase of every switch that also has a complement is
now an inverter driven by the complement, two devices fewer than the buffer, with the same two
stages from the controller's output. The drivers' copies in the packet and front-end testbenches
follow. The packet testbench then read an offset charge of -0.010, -0.033 and +0.014 fC at tt,
ss_cold and ff_hot (-0.050 fC at tt and -0.030 fC at ff_hot with buffers), and every other packet
figure moved by under 0.01 fC or 0.04% (signoff sim of the packet testbench at the three corners).
The conversion at tt gave code 1100 and a μ error of 0.0031 (1102 and 0.0041 with buffers).

Integrator 1's own testbench (signoff/integrator1.toml), with the inverters copied into it, read an
offset charge of -0.111, -0.211 and -0.153 fC at tt, ss_cold and ff_hot against its ±0.1 fC, where
the buffers give -0.048, -0.089 and -0.030 fC. An inverter on the complement switches only after
the complement's own edge, and that skew between each of integrator 1's switches and its dummy
leaves charge on VG and the floating plate. Driving integrator 1's autozero, integrate and reset1
pairs from a buffer and an inverter again (revision a530f6a) passed that testbench, and the packet
testbench read -0.073 to -0.026 fC over the corners, but the conversion at ss_cold then stopped with
"timestep too small" in cell B's npn13G2 at 56.4 µs, the self-heating stall of extracted_selft
(CI on revision 8673b2f). That change was reverted, so the converter keeps the inverters, and
integrator 1's own testbench keeps the buffers with which it was signed off. Both are open in
signoff/pending (integrator1_drivers).

The packet testbench's measurement copy of the front-end is now in the circuit for the AC runs
only: an `.if` on a parameter that the control section clears with `alterparam` and `reset`
before the transient runs. A packet run at tt took 81 s against 119 s before, with figures equal
to 0.006 fC (signoff sim of the packet testbench at tt, with the decoupling change).

Two things that the review proposed do not fit signoff. The agreement figure cannot come from
the conversion testbench's first six cycles, because the locked rows read it from a testbench
named agreement and signoff shares no result between testbenches. The packet testbench's own
corner points repeat its 25, -40 and 105 °C runs at tt, ss_cold and ff_hot, because
packet_offset and packet_method have no temperature list, and giving them the five temperatures
would make the planted fault that packet_offset catches run fifteen times instead of three.

### CPU time of each testbench

Wall time of each run in `.ci/run` on a clean clone of revision cdce510, from its run folder's
files, with eight runs sharing the 8 cores. Each run is one ngspice or script process on one core,
except the flow, which uses two. The whole of `.ci/run` took 30.9 minutes and 188 CPU-minutes of
user time (1.2 of system), against CI's aims of 30 minutes and 150 CPU-minutes, so ci_time stays in
signoff/pending. The rows took 24.2 minutes of it and the planted faults 5.6 minutes. Revision
6c225a4's run, before these changes, took 40.2 minutes and 253 CPU-minutes.

| Testbench | Time of one run | Runs | Sum | Sum on 6c225a4 |
|---|---|---|---|---|
| conversion | 743 to 881 s | 3 corners and 4 supply ends | 91.8 min | 124 min |
| model | 55 to 171 s | 3 corners and 20 mismatch samples | 27.7 min | 34 min |
| packet | 63 to 100 s | 3 corners at 5 temperatures, and the 3 corners' own points | 23.1 min | 38 min |
| frontend | 10 to 25 s | 3 corners and 20 mismatch samples at 2 temperatures | 10.3 min | 14 min |
| ota1 | 22 to 25 s | 3 corners and 20 mismatch samples | 9.0 min | 5 min |
| agreement | 80 to 86 s | 3 corners | 4.1 min | 8 min |
| driver_rail | 15 to 18 s | 3 corners, at 3 temperatures for the level rows | 3.2 min | 6 min |
| flow | 138 s on 2 cores | once | 2.3 min | 3 min |
| comparator | 21 to 27 s | 3 corners at 2 supplies | 2.3 min | 3 min |
| logic | 24 s | once | 0.4 min | 0.5 min |
| ota2 | about 1 s | 3 corners and 20 mismatch samples | 0.2 min | 0.3 min |
| signoff/frontend.toml's frontend | 18 to 21 s | 3 corners at 2 temperatures | 1.9 min | |
| signoff/ota1.toml's ota1 | 42 to 43 s | 3 corners | 2.1 min | |
| signoff/integrator1.toml's integrator1 | 2 to 3 s | 3 corners | 0.1 min | |

The ota1 testbench takes about twice its former time since it simulates the drawn ota1's
extraction, whose wiring adds nodes to each of its five loops. The planted faults ran side by side
after the rows: the logic fault 27 s, the dummy-phase fault three packet runs of 64 to 93 s, and
the dummy-width fault three model runs of 165 to 171 s in 337 s of wall time. The model testbench
has since run its decks side by side, which made a corner's run take 71 s of wall time instead of
170 s at the same figures (`signoff sim` of the model testbench at tt).

## Crossings

Each block's shortest testbench was run once outside CI at the crossings that the three corners
miss, with a scratch copy of the configuration that adds these corners: ss, 1.08 V, 105 °C and
ff, 1.08 V, 105 °C and ff, 1.32 V, -40 °C (res, cap and hbt at the corner's own side), and the
passives against the transistors, ss MOS at 1.08 V, -40 °C with res, cap and hbt at bcs, and ff
MOS at 1.32 V, 105 °C with wcs. The agreement testbench stands for integrator 2, the adder and
the comparator, which have no testbench of their own. ss at 1.08 V and 60, 85 and 105 °C and ff
at 1.32 V and -40 °C are also rows of CI through the packet rows' temperatures.

| Testbench | ss, 1.08 V, 105 °C | ff, 1.08 V, 105 °C | ff, 1.32 V, -40 °C | ss MOS, bcs passives | ff MOS, wcs passives |
|---|---|---|---|---|---|
| frontend, dvbe_error_pct | +0.99% | +0.89% | -1.45% | -1.48% | +0.87% |
| frontend, top leakage (pA) | 39 and 23 | 32 and -1 | -17 and -20 | -13 and -15 | 29 and -5 |
| driver_rail, vdrv and vpre (V) | 0.972, 0.898 | 0.958, 0.889 | 0.964, 0.888 | 0.970, 0.892 | 0.961, 0.897 |
| driver_rail, rejection of vdrv and vpre (dB) | 45.5, 40.0 | 38.5, 41.2 | 46.3, 44.9 | 43.7, 43.0 | 51.1, 58.2 |
| driver_rail, phase margin | 77.4° | 81.9° | 66.6° | 68.4° | 74.8° |
| ota1, gain and phase margins | 56.0 dB, 80.5°, 80.2° | 53.5 dB, 69.5°, 68.0° | 60.3 dB, 91.0°, 90.3° | 60.3 dB, 85.6°, 85.2° | 54.5 dB, 89.1°, 88.8° |
| ota2, gain and phase margin | 55.2 dB, 78.9° | 49.9 dB, 72.9° | 60.8 dB, 86.6° | 60.6 dB, 81.7° | 51.0 dB, 83.3° |
| agreement, integrator 1 after cycles 0 to 5 (mV) | -13.5, -6.4, +0.7, +7.8, +14.8, +21.8 | -13.3, -26.5, -39.7, -33.0, -26.2, -19.5 | -8.2, -16.2, -24.2, -12.9, -2.0, +9.0 | -8.1, +2.9, +13.9, +6.0, -2.0, -10.0 | stopped, see below |

Every testbench ran to its end at every crossing, and every figure with a limit meets it there
except the vdrv rejection at ff, 1.08 V, 105 °C (38.5 dB), which is the same miss as at ff_hot.
The agreement testbench at ff MOS with wcs passives first stopped with "timestep too small" in
cell B's npn13G2 at 28.5 µs, clock 2.0 of cycle 6, where both cells' discharge switches close on
tops at vpre, and the conversion at ff_hot, 1.08 V stopped the same way at clock 33.0 of cycle 27.
Both came from the converter testbenches' time-step guide (see Converter testbenches). With it
repaired the agreement testbench at that crossing ran to its end (`signoff sim` with the scratch
configuration, 1 min 37 s of CPU). The conversion at ss_cold, 1.32 V stopped at clock 0.5 before
the VBE packet's ground release was moved (see the controller's table).
The comparator testbench, added with the comparator's output buffers, ran once at the five
crossings: offset -1.35 to +5.30 mV and hysteresis -0.87 to +1.20 mV (ss, 1.08 V, 105 °C: 0.21
and 0.36; ff, 1.08 V, 105 °C: 2.55 and -0.64; ff, 1.32 V, -40 °C: 4.29 and 1.20; ss MOS with bcs
passives: -1.35 and 0.32; ff MOS with wcs passives: 5.30 and -0.87 mV).
The ota1 and ota2 runs are from the netlists before the last front-end change, which does not
touch them. The packet testbench ran at the five crossings too, but its figures were not kept;
its CI rows cover ss at 1.08 V from -40 to 105 °C and ff at 1.32 V at -40 °C.

