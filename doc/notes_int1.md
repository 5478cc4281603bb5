# Notes on integrator 1, vcm and the packet testbench

These notes record the design of integrator 1's switches, the vcm level and the packet
testbench, the failures met on the way with their causes and fixes, and what is still open. Every
figure names the run that made it. Unless a line says otherwise, the front-end is the extracted
netlist that signoff simulates for every testbench and vdrv and vpre come from the driver rail
block. Runs marked "bench rail" had vdrv and vpre from bench sources at 0.95 and 0.89 V, before the
driver rail landed.

## vcm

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

### What the stages on vcm need

| Block | Effect of the lower vcm | Change needed |
|---|---|---|
| integrator 2 | Its NMOS switches pass x1 and vcm at 0.26 to 0.31 V instead of up to 0.44 V, so they conduct better at ss_cold. ota2 keeps its rows: 58.2 dB and 83.4° at tt, 61.1 dB and 94.5° at ss_cold, 50.7 dB and 73.5° at ff_hot (ota2 testbench) | None |
| adder | Its transmission gates pass the same levels; the NMOS halves carry them | None |
| comparator | Its reference input and the adder's sum now sit at 0.26 to 0.31 V. The NMOS input pair conducts less at ss_cold, and the PMOS preamplifier pair, which was added for a low common mode, carries the decision | None expected; not simulated on its own, because there is no comparator testbench. The conversion testbench is the check |

## Integrator 1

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

## Testbenches

The ota1 testbench drives integrator 1's switch gates at 0.93 V, the driver rail's lowest level,
and adds a third integration loop whose x1 sits 40 mV above vcm, where the switches that pass x1
are weakest (pm_swing_deg).

The packet testbench runs the extracted front-end, integrator 1 with ota1, the bias block and the
next stage (integrator 2 with ota2 and the adder's Cb1 switch) on transistors, with every switch
gate of the front-end and integrator 1 from sg13g2_buf_1 and sg13g2_inv_1 cells on vdrv, each fed
through 100 Ω. It runs six cycles: cycle 0 and cycle 5 with every plate switch off, cycles 1 and 2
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
| dvbe_loss_pct | 100·(1 - (q_dvbe - q_offset)/(C_p·ΔVBE)), with ΔVBE from the tops held at 34.45 and C_p from the schematic's piece sizes |
| vbe_loss_pct | the same for the VBE packet against C_u·V_L |
| join_gap_mv | larger of the two \|top_a - top_b\| at 40.45 |
| dq_offset_fc, dq_dvbe_fc, dq_vbe_fc | each charge at 1.32 V less the same at 1.08 V |
| check_error_pct | the known-step check |

## Results

Packet testbench on the committed design (`signoff sim signoff/himtherm.toml packet --corner C
--samples 0 --at temp=T`, one run each). CPU is the user time of the run, which covers three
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

## Failures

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

Attempts 2 and 3 change the bias block's ports, the top level and the controller, so they are
proposals and are not in the netlists.

## Open items

- dq_offset_fc and dq_vbe_fc miss ±0.03 fC at ss_cold, -40 °C (0.060 and -0.075 fC on the driver
  rail). Proposals 1 and 2 together brought every supply figure under 0.012 fC at the three
  corners (bench rail).
- q_offset_fc reached 0.109 fC in one of the 20 mismatch samples (bench rail, 0.48 µm dummy),
  against 0.1 fC.
- The packet testbench takes 61 to 77 s of CPU at tt (three supplies) and 40 to 47 s elsewhere
  with the driver rail block in it, against the aim of well under a minute. Dropping the guides
  at 34.0 saves about 10% and moves the VBE charge by about 0.01 fC.
- dvbe_loss_pct is -2.4 to -3.0% and vbe_loss_pct -1.6 to -2.3% with the extracted front-end,
  against -0.32 and +0.07% with the schematic front-end and the first-cut switches at tt. C_p·ΔVBE and C_u·V_L use the schematic's
  piece sizes, so the extracted plate and wiring capacitance counts as loss; the cell orderings
  also differ by 0.9% (q_dvbe 36.51 and 36.17 fC, V_L 669.1 and 674.9 mV at ss_cold). The loss row
  needs either the extracted capacitances or a front-end change.
- check_error_pct reaches -0.41% at 105 °C on ff, and -0.16% at 85 °C, against 0.03% at tt.
  The likely cause is an offset charge that depends on x1's level at ff_hot, so that cycle 0 (x1
  at vcm) and cycle 5 (x1 about 20 mV away) differ by about 0.06 fC. The charges are good to about
  0.05 fC there.
- The packet testbench's extension length (13.8 µm) is typed into its C_p and must follow the
  front-end.

## Proposals for other blocks

1. A quiet vcm for ota1. Add a port vcm1 to the bias block: a second NMOS follower on the same
   level node (`xfollower1 vdd level vcm1 vss sg13_lv_nmos w=4u l=2u ng=2`), its own 0.2 µA sink
   (`xsink1 vcm1 nbias1 vss vss sg13_lv_nmos w=4u l=2u ng=4`) and 2 pF of MIM. In the top level,
   `xbias vdd vss ibias nbias1 nbias2 vcm vcm1 bias` and `xota1 vdd vss vcm1 inn1 x1 nbias1 ota1`.
   It adds 0.2 µA to the bias block.
2. End the next stage's sample at 39.0: in the controller, `sample_fall <= clock_count >= 6'd34 &&
   clock_count <= 6'd37`, so that sample is 35.0 to 39.0 and ota1 has a clock, not half a clock,
   to recover from the sample switches' charge before integrate opens at 40.0.
