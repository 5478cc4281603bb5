# Front-end layout notes

The front-end is drawn by layout/frontend.py, a klayout.db script that places the kit's own
devices (SG13_dev PCells for the MOS devices, cap_cmim pieces and taps, and the fixed npn13G2 cell
of sg13g2_pr.gds) and draws the wiring as plain shapes. `make layout` writes
build/gds/frontend.gds with top cell `frontend`, and `make layout-png` draws
doc/frontend_layout.png from it. The picture is generated and is not edited by hand.

## Floorplan

The core is 109.7 µm wide and 102.7 µm tall (11,258 µm² in signoff's area figure).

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

Every NWell is on vdrv through ntap1 cells, and vss is the only substrate net (ptap1 cells at
both ends of each row, by each npn13G2 and between the switch groups).

Matching measures drawn: interleaving by columns with mirror symmetry, the dummy ring, the unit
and extension pieces at mirror positions, the two npn13G2 side by side with equal wiring, the
discharge switch between its dummies, and mirror-equal top routes each between two vss tracks.
Not drawn: a common centroid in x (the A and B centroids are 2.7 µm apart, which the role
pointers cancel to first order), a join that is a mirror image of itself (its NMOS and PMOS
groups lie on either side of the centre line), and equal top capacitance (B's bus is on
TopMetal1 where A's is on TopMetal2).

## Checks

| Check | Command | Result | CPU time (user) |
|---|---|---|---|
| Layout | `make layout` | writes build/gds/frontend.gds | 0.4 s |
| DRC, LVS, extraction | `signoff run signoff/frontend.toml --only drc,lvs,pex` | DRC 0 errors, LVS 66 devices and 22 ports match, extraction passes | 11.0 s |
| Extraction alone | `signoff extract signoff/frontend.toml frontend` | build/extracted/frontend.spice | 1.3 s |
| Layout fault | `signoff run signoff/frontend.toml --only faults` | layout_tops_shorted caught by lvs | 3.6 s |
| Kit's KLayout LVS | `make lvs-klayout` | fails, see below | 3.4 s |
| Picture | `make layout-png` | doc/frontend_layout.png, 82 kB | 2.0 s |

signoff's DRC and LVS drop the dummy pieces because both of their plates are on vss, so the
schematic needs no dummy capacitors. The extracted wiring capacitance on the tops is 76.4 fF on
top_a and 81.6 fF on top_b, of which 11.7 fF lies between the two tops and 49.0 and 53.2 fF go to
vss.

The kit's KLayout LVS (run_lvs.py in deep mode) extracts the layout but reads no circuit from
spice/frontend.sp, so its reference netlist is empty and it reports that the netlists do not
match. It also extracts the ntap1 and ptap1 cells as tap devices, which leaves the wells and the
substrate on nets of their own. signoff's lvs (Magic and netgen) matches the same layout.

## ΔVBE on the extracted netlist

These runs used the frontend testbench with the driver rail replaced by ideal 0.96 V and
0.95 V sources, because spice/driver_rail.sp is not on this branch yet, so they are only a
comparison between layouts, not figures for the datasheet.

| Netlist | -40 °C | 105 °C |
|---|---|---|
| schematic | -1.17% | +1.19% |
| extracted, checkerboard array (45 fF between the tops) | -1.84% | +0.60% |
| extracted, column array with vss strips (11.7 fF between the tops) | -0.81% | +1.61% |

The extension length is a named constant at the top of layout/frontend.py, so re-centring the
error on the extracted netlist is a one-line change there and in spice/frontend.sp.

## Failures met

| What failed | Cause | Fix |
|---|---|---|
| DRC pSD.b between the join PMOS devices | the pSD drawn over each gate contact came within 0.24 µm of the next device's | 0.7 µm between the join PMOS devices |
| DRC M1.d on the 0.3 µm devices | the Via1 pad on a 0.3 µm finger left less than 0.09 µm² of Metal1 | pads reach 0.05 µm above the finger |
| DRC NW.c, NW.f and pSD.c at the centre | the join well ran over the substrate tie next to cell B's npn13G2 | npn13G2 moved out to 13 µm from the centre line and the well ends 0.3 µm past its tap |
| ΔVBE moved by -0.6% on the extracted netlist | a checkerboard array put both tops' TopMetal2 teeth in every row, 2 µm apart, 45 fF between the tops | whole columns for each cell and a vss strip in every gap, 11.7 fF |
| DRC TM1.b | cell B's TopMetal1 bus lay 0.76 µm below the ring's top plates | bus moved 1 µm lower |
| DRC TM2.a on one vss strip | its centre lay off the 5 nm grid, so rounding made it 1.995 µm wide | centres snapped to the grid before the width is added |
| LVS: cell B's top plates split | cell B's TopMetal1 bus was drawn only to its nearest column | bus spans every B column |
| Kit's KLayout LVS fails | it reads no circuit from the project's SPICE and extracts taps as devices | pending, signoff's lvs is the sign-off check |
