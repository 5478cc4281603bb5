# himtherm datasheet

himtherm is a capacitively biased diode (CBD) temperature-to-digital converter in IHP SG13G2. It
monitors the laser-driver die of an optical-link chip and reads within ±2.5 °C after a one-point
trim at 25 °C, from 1.08 to 1.32 V and -40 to 105 °C. Two CBD cells produce VBE and ΔVBE without a
current source. A second-order feed-forward switched-capacitor incremental delta-sigma modulator
balances VBE against a capacitor-scaled ΔVBE, and a SystemVerilog controller sequences the switches
and decimates the bitstream with a CoI² filter. A conversion takes 2,500 cycles of 4 µs (10 ms).

The front-end and ota1 are drawn (layout/frontend.py, layout/ota1.py), and every figure that
involves them comes from their extracted netlists. Integrator 1 is drawn and signed off on its own
(layout/integrator1.py), while the converter's testbenches still simulate its schematic. The other
blocks are schematics with estimated wire loads. The temperature
back-end turns the code and a trim word into degrees Celsius, and a real-number model of the whole
converter (model/himtherm_model.sv) serves chip simulations and judges the accuracy, supply and
resolution rows. The run that made each figure is named beside it.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V analog and switch-driver supply |
| vss | supply | ground |
| clk | input | 10 MHz clock, full swing on vdd |
| rst_n | input | asynchronous reset, active low; the analog is parked while it is low and for 32 cycles after it rises |
| ibias | input | bias current sink, 1 µA drawn from vdd through the bias block |
| code[21:0] | output | result of the last conversion, held until the next result |
| done | output | high for the first cycle (40 clocks) after each new code |
| trim[11:0] | input | signed trim word of the part, from the one-point trim at 25 °C |
| temperature[19:0] | output | signed temperature of the last conversion in 1/1024 °C, held until the next result |
| temperature_done | output | low from the rising edge of done until the back-end's result, then high until the next done |

code, done, trim and the temperature outputs belong to the logic top (rtl/himtherm_digital.sv),
which holds the controller and the back-end and runs on clk outside the analog supply.

## Operation

Conversions repeat from the end of the park after rst_n rises until the next reset. Each conversion starts with
both integrators reset and with its first bit forced to 0, and ends after N_conv = 2,500 cycles,
when the second accumulator of the decimator is copied into code and done is asserted for 4 µs.
code is valid from the first rising edge of done until the next one, so it can be read at any
time after the first done. The bitstream average is μ = code / N_sum with
N_sum = N_conv·(N_conv + 1)/2 = 3,126,250, and temperature follows from T = A·μ' - B with
μ' = αX / (1 + (α + α_trim)·X), X = μ / (α·(1 - μ)), as in the thesis "A Compact Sub-1V
Capacitively Biased Temperature Sensor in 65nm CMOS" (section 1.3). The trim acts on the reference
term alone, and the expression reduces to μ' = μ / (1 + k·μ) with k = α_trim/α. The back-end forms

    temperature = floor(SLOPE·code·2^13 / (N_sum·2^13 + trim·code)) - OFFSET

in 1/1024 °C, with k = trim·2^-13, SLOPE = round(1024·A) and OFFSET = round(1024·B). It starts on
the rising edge of done and raises temperature_done well within the first cycle of the next
conversion. A = 601.94 and B = 291.92 are fixed for the design by a least-squares fit of T = A·μ - B
over -40 to 105 °C to the charges of the typical run at 1.2 V (model/typical.params, written by the
model testbench at tt; `make constants` writes rtl/himtherm_backend_constants.svh from it).

## Trim

Each part is trimmed once, at 25 °C and 1.2 V, by a binary search of the trim word as a production
test would run it: convert, read temperature, and keep the half of the word range that holds
25 °C, twelve conversions in all, then take the nearer of the last two words. The word is signed
12 bits, so k runs from -0.25 to +0.2498 in steps of 1.22e-4, about 0.02 °C at 25 °C. The model
testbench's searches at the three corners and the 20 mismatch samples found the words listed in
the results below, well inside the range.

While rst_n is low, and for 32 cycles (1,280 clocks, 128 µs) after it rises, the controller parks
the analog: ota1 in auto-zero with VG on ground, both integrator resets on, both plates of Cs2 on
vcm, and the tops, emitters and extension plates of both CBD cells on vss. Every node then has one
DC level, and the first conversion starts from the same state as any other. The park after reset
covers the start-up of the driver rail, which settles within 67.1 µs of a 10 µs vdd ramp from 0 V
at every corner (driver_rail testbench, CI on revision 1c8ddcc). After a faster ramp vdrv and vpre
follow vdd up and fall back only through their dividers, and after a 1 µs ramp both were still
above their levels at the end of the park. rst_n must stay low until vdd is within 1.08 to 1.32 V.
After a ramp of 10 µs or slower it can then be released at once. After a faster ramp, discard the
first conversion.

## Cycle timing

One cycle is 40 clock periods. Times are in clock periods from the rising edge that opens the
cycle, and x.5 is a falling edge. L is the cell in the long role and S the cell in the short role.
One role pointer is kept for each packet type and toggled after each cycle of that type, so
ΔVBE packets alternate their cell ordering and VBE packets alternate their long cell whatever the
bit pattern. Both pointers restart at A long with every conversion.

| Signal | Window | Function |
|---|---|---|
| strobe | 0.5 to 1.0 | comparator decides bs (not in the first cycle after reset) |
| add | 0.0 to 1.0 | adder joins Cb1 and Cb2 onto the comparator input |
| autozero | 0.5 to 34.5 | VG on ground, ota1 in unity feedback |
| integrate | 35.0 to 40.0 | ota1 drives the output plate of C_int1 |
| reset1 | 1.0 to 34.0, first cycle | output plate of C_int1 to vcm |
| sample | 35.0 to 39.0 | x1 onto Cs2 and Cb1 |
| release | 0.0 to 34.5 | input plate of Cs2 to vcm |
| transfer2 | 1.0 to 11.0 | integrator 2 integrates |
| sample2 | 11.5 to 39.5 | output plate of Cs2 to vcm, x2 onto Cb2 |
| reset2 | 0.5 to 10.5, first cycle | C_int2 shorted |
| precharge_a, precharge_b | 1.0 to 1.5, and S again 32.0 to 32.5 | top to vpre |
| discharge_a, discharge_b | L 2.0 to 34.0 and, bs = 1, 36.0 to 40.5; S 2.0 to 3.0 and 33.0 to 34.0 | diode discharge windows, ending on the same edge; in a VBE packet the long emitter is held on vss while its top is grounded |
| extend_a, extend_b | from 1.0, while L | extension plate of the long cell to vss |
| join | 35.0 to 40.5, bs = 0 | transmission gate joins the two tops |
| ground_a, ground_b | 35.0 to 40.0, bs = 1, L | long top to vss |
| vg_unit_a, vg_unit_b | 34.0 to 40.5, L | unit piece of the long cell on VG |
| vg_rest_a, vg_rest_b | 34.0 to 40.5, L, bs = 0 | other 14 pieces of the long cell on VG |

## Charge balance

| bs | Packet into VG | Effect on x1 |
|---|---|---|
| 0 | C_p·ΔVBE, with the tops joined, the short cell's pieces on vss and the long cell's 15 pieces on VG | falls about 10 mV at 25 °C |
| 1 | -C_u·V_L, with the long top grounded and its unit piece on VG | rises about 9 mV at 25 °C |

C_p = 225·C_u / (30 + e), where e = C_ext/C_u = 2.68 is set by the extension piece, so
α = C_p/C_u = 6.89 and μ = αΔVBE / (V_L + αΔVBE). The extension makes the current ratio of the
two discharges about 30 instead of 32, which cancels most of the npn13G2's emission coefficient
(nf = 1.018, rising 1.5e-4 /K) and centres the ΔVBE error between -40 and 105 °C.

## Blocks

| Block | Contents | Current at tt (schematic, operating points of the OTA testbenches) |
|---|---|---|
| frontend | two CBD cells of 15 + extension cap_cmim pieces (66.7 fF, 178.6 fF), diode-connected npn13G2, stacked PMOS precharge from vpre, NMOS discharge switch with emitter lift to vdrv and half-size dummies, a transmission gate between the tops (NMOS side on vdrv, PMOS side on vdd) with half-size dummies, hv NMOS ground and extension switches; drawn, 109.7 × 104.7 µm | dynamic |
| ota1 | two-stage Miller OTA, PMOS input pair, Cc 1 pF, Rz 25 kΩ | 7.9 µA |
| ota2 | same topology, Cc 0.5 pF, Rz 89 kΩ | 0.97 µA |
| bias | PMOS diode for the 1 µA ibias branch, mirrors for both OTAs, vcm from an rppd drop copied by two NMOS followers (vcm with a 40 pF reservoir, vcm1 for ota1 with 2 pF), the drop's level node filtered by 5 pF | 1.7 µA |
| driver_rail | sub-bandgap reference (pnpMPA 1:8, rhigh, about 100 nA a branch) and two PMOS-pass regulators, vdrv (about 0.965 V) for the switch drivers and vpre (about 80 mV lower) for the precharge, on hv NMOS decoupling | 0.94 µA with the precharge charge |
| integrator1 | C_AZ 1 pF, C_int1 4 pF, NMOS switches with charge-cancelling dummies | - |
| integrator2 | Cs2 0.2 pF, C_int2 0.4 pF, NMOS switches with half-size dummies on Cs2's plates | - |
| adder | Cb1 and Cb2 of about 0.1 pF, TG switches; Cb1's top is the comparator input | dynamic |
| comparator | StrongARM latch with a PMOS preamplifier pair, buffered outputs and a NAND set-reset latch | dynamic |
| drivers | sg13g2 buf_1 and inv_1 cells: those of the front-end, both integrators and the adder on vdrv, except the join PMOS's pair on vdd, and the comparator's strobe and the clock and reset receivers on vdd | dynamic |
| controller | SystemVerilog, run in ngspice through d_cosim (Verilator) | outside vdd |
| back-end | SystemVerilog: both products formed two code bits a clock, then a restoring division, 35 clocks after done rises | outside vdd |
| logic top | controller and back-end (rtl/himtherm_digital.sv); 28,000 µm² of sg13g2_stdcell after synthesis for area, routed by the OpenROAD flow in flow/ | outside vdd |

vcm lies between about 0.26 V (ff_hot) and 0.30 V (ss_cold), which is why every switch in the
integrators is an NMOS and the OTAs have PMOS input pairs.

## Area

The front-end, ota1 and integrator 1 are drawn, and their areas are the bounding boxes of their
GDS. Every other analog block is estimated from its schematic: the gate area w × l of each MOS
device (w is the total over its fingers), w × l of each cap_cmim, rhigh and rppd device, the kit's
cell of each npn13G2 (sg13g2_pr.gds) and pnpMPA (SG13G2 PCell) and the LEF size of each standard
cell are summed, and the sum is multiplied by a layout factor of 3.46 for wiring, spacing, wells
and guard rings. The factor is the three drawn blocks' area (20,259 µm²) over the same sum of
their devices (5,849 µm²). The logic top's figure is the cell area from the OpenROAD flow.

The table is printed by `make areas` (layout/areas.py), here from revision 5289e01, in about a
second. Estimates are rounded to three figures.

| Block | Devices (µm²) | Area (µm²) | Source |
|---|---:|---:|---|
| frontend | 1,656 | 11,477 | drawn (GDS bounding box) |
| ota1 | 860 | 2,779 | drawn (GDS bounding box) |
| ota2 | 382 | 1,320 | estimated (devices × 3.46) |
| bias | 34,067 | 118,000 | estimated (devices × 3.46) |
| integrator1 | 3,334 | 6,002 | drawn (GDS bounding box) |
| integrator2 | 401 | 1,390 | estimated (devices × 3.46) |
| adder | 136 | 472 | estimated (devices × 3.46) |
| comparator | 71 | 246 | estimated (devices × 3.46) |
| drivers | 240 | 829 | estimated (devices × 3.46) |
| driver_rail | 37,549 | 130,000 | estimated (devices × 3.46) |
| logic top | | 28,000 | from the flow |
| IP total | | 301,000 | |

The drawn blocks' own factors spread widely: 6.93 for the front-end, which is mostly routing
channel and dummy capacitor pieces around small switches, 3.23 for ota1 and 1.80 for integrator 1,
which is mostly its two MIM capacitors. The bias and driver_rail blocks are large capacitors and
long resistors, so their estimates, 248,000 µm² of the total, are likely high, and their device
sums are a lower bound. With no factor on any estimated block, the IP takes 121,000 µm². When you
draw a block, add it to the list of drawn blocks at the top of layout/areas.py. The script stops
with an error if the GDS of a listed block is missing or if it cannot read a device line.

The driver rail's decoupling is 24 sg13_hv_nmos devices of 100/10 µm in 10 fingers, 12 on vdrv
and 12 on vpre. Their 24,000 µm² of gate are 64% of the rail's devices and about twice the drawn
front-end. Drawn as an array of the kit's nmosHV cells (104.6 × 11.0 µm each) they take
27,700 µm² before their guard ring, a third of their 83,000 µm² in the factored estimate, so the
rail will come out well below its estimate when it is drawn. The kit's hv gate oxide (7.43 nm)
gives 4.65 fF/µm², and 3.9 to 4.2 fF/µm² were measured at 0.9 V (doc/design_notes.md, "Driver
rail"), about 48 pF an output. cap_cmim alone, at the kit's 1.5 fF/µm², would need about 2.7 times
the area. The decoupling can be made smaller in three ways:

- cap_cmim can be stacked over the MOS devices, because its bottom plate is Metal5 and its top
  plate lies under TopMetal1, above their wiring. It adds 1.5 fF/µm² to about 4 fF/µm², so the same capacitance
  needs 27% less area, about 17,500 µm².
- lv NMOS devices have a 2.24 nm oxide in the kit, 15.4 fF/µm² or 3.3 times the hv density, but
  their gate current at vdrv must first be checked against the 18 µW budget.
- vdrv's part shrinks with a larger kick allowance. The kick is set by the capacitance alone,
  and its worst case is 1.67 mV against rail_kick's 2 mV, so within that limit vdrv can lose at
  most two of its 12 devices. A 4 mV limit would halve vdrv's decoupling. vpre's decoupling is
  set by rail_sag (22.4 mV worst against 25 mV).

## Results

Every row of the specification, and the project's own rows, at every corner that it names, from
`.ci/run` on a clean clone of revision 1c8ddcc. The corners are tt (1.2 V, 25 °C), ss_cold (ss
MOS with res, cap and hbt at wcs, 1.08 V, -40 °C) and ff_hot (ff MOS with bcs, 1.32 V, 105 °C); a row with
temperatures or supplies runs at each of them inside its corner. "Model" marks a figure of the
real-number model, whose charges are simulated with the drawn front-end and ota1 extracted;
"extracted front-end and ota1" a testbench on transistors with those two blocks drawn and
extracted and the other blocks as schematics; "extracted ota1" the ota1 testbench with ota1
extracted; "schematic" a testbench of schematics alone. Stretch rows are printed and gate nothing.
Integrator 1 is drawn too and signed off alone (signoff/integrator1.toml), but these testbenches
still simulate its schematic.

| Row | Limit | Corner | Worst | Margin | Netlist |
|---|---|---|---|---|---|
| dvbe | -2 to 2 % | ff_hot (2 values) | -1.455 | 0.545 | extracted front-end |
| dvbe | -2 to 2 % | ss_cold (2 values) | -1.509 | 0.491 | extracted front-end |
| dvbe | -2 to 2 % | tt (2 values) | -1.477 | 0.523 | extracted front-end |
| dvbe_mismatch | -2 to 2 % | tt, samples (40 values) | -1.597 | 0.403 | extracted front-end |
| ota1_gain | ≥ 40 dB | ff_hot | 53.94 | 13.9 | extracted ota1 |
| ota1_gain | ≥ 40 dB | ss_cold | 60.9 | 20.9 | extracted ota1 |
| ota1_gain | ≥ 40 dB | tt | 58.36 | 18.4 | extracted ota1 |
| ota1_pm | ≥ 60 deg | ff_hot | 70.23 | 10.2 | extracted ota1 |
| ota1_pm | ≥ 60 deg | ss_cold | 93.39 | 33.4 | extracted ota1 |
| ota1_pm | ≥ 60 deg | tt | 87.08 | 27.1 | extracted ota1 |
| ota1_pm_autozero | ≥ 60 deg | ff_hot | 64.03 | 4.03 | extracted ota1 |
| ota1_pm_autozero | ≥ 60 deg | ss_cold | 91.85 | 31.9 | extracted ota1 |
| ota1_pm_autozero | ≥ 60 deg | tt | 81.03 | 21 | extracted ota1 |
| ota1_gain_mismatch | ≥ 40 dB | tt, samples (20 values) | 58.29 | 18.3 | extracted ota1 |
| ota1_pm_mismatch | ≥ 60 deg | tt, samples (20 values) | 83.5 | 23.5 | extracted ota1 |
| ota2_gain | ≥ 40 dB | ff_hot | 50.7 | 10.7 | schematic |
| ota2_gain | ≥ 40 dB | ss_cold | 61.15 | 21.1 | schematic |
| ota2_gain | ≥ 40 dB | tt | 58.18 | 18.2 | schematic |
| ota2_pm | ≥ 60 deg | ff_hot | 70.92 | 10.9 | schematic |
| ota2_pm | ≥ 60 deg | ss_cold | 93.86 | 33.9 | schematic |
| ota2_pm | ≥ 60 deg | tt | 80.62 | 20.6 | schematic |
| ota2_gain_mismatch | ≥ 40 dB | tt, samples (20 values) | 58.01 | 18 | schematic |
| ota2_pm_mismatch | ≥ 60 deg | tt, samples (20 values) | 76.6 | 16.6 | schematic |
| function_typical | ≤ 0.01 | tt | 0.003406 | 0.00659 | extracted front-end and ota1 |
| function_corners | ≤ 0.01 | ff_hot | 0.0005769 | 0.00942 | extracted front-end and ota1 |
| function_corners | ≤ 0.01 | ss_cold | 0.001494 | 0.00851 | extracted front-end and ota1 |
| function_corners | ≤ 0.01 | tt | 0.003406 | 0.00659 | extracted front-end and ota1 |
| power | ≤ 18 uW | tt | 14.39 | 3.61 | extracted front-end and ota1 |
| int1_agreement | ≤ 5 mV | ff_hot | 0.1509 | 4.85 | extracted front-end and ota1, against the model |
| int1_agreement | ≤ 5 mV | ss_cold | 0.3923 | 4.61 | extracted front-end and ota1, against the model |
| int1_agreement | ≤ 5 mV | tt | 0.4786 | 4.52 | extracted front-end and ota1, against the model |
| inaccuracy | ≤ 2.5 C | ff_hot | 1.882 | 0.618 | model |
| inaccuracy | ≤ 2.5 C | ss_cold | 0.9434 | 1.56 | model |
| inaccuracy | ≤ 2.5 C | tt | 1.107 | 1.39 | model |
| inaccuracy_mismatch | ≤ 2.5 C | tt, samples (20 values) | 1.475 | 1.03 | model |
| inaccuracy_stretch (stretch) | ≤ 1 C | ff_hot | 1.882 | -0.882 | model |
| inaccuracy_stretch (stretch) | ≤ 1 C | ss_cold | 0.9434 | 0.0566 | model |
| inaccuracy_stretch (stretch) | ≤ 1 C | tt | 1.107 | -0.107 | model |
| pss | ≤ 1 C/V | ff_hot | 0.2726 | 0.727 | model |
| pss | ≤ 1 C/V | ss_cold | 0.1912 | 0.809 | model |
| pss | ≤ 1 C/V | tt | 0.1017 | 0.898 | model |
| pss_stretch (stretch) | ≤ 0.2 C/V | ff_hot | 0.2726 | -0.0726 | model |
| pss_stretch (stretch) | ≤ 0.2 C/V | ss_cold | 0.1912 | 0.0088 | model |
| pss_stretch (stretch) | ≤ 0.2 C/V | tt | 0.1017 | 0.0983 | model |
| resolution | ≤ 30 mK | ff_hot | 18.41 | 11.6 | model |
| resolution | ≤ 30 mK | ss_cold | 15.78 | 14.2 | model |
| resolution | ≤ 30 mK | tt | 17.49 | 12.5 | model |
| logic_bench | ≤ 0 | tt | 0 | 0 | RTL |
| flow_violations | ≤ 0 | tt | 0 | 0 | OpenROAD layout |
| flow_slack_slow | ≥ 0 ns | tt | 0.389 | 0.389 | OpenROAD layout |
| flow_slack_fast | ≥ 0 ns | tt | 0.16 | 0.16 | OpenROAD layout |
| function_supply_low | ≤ 0.01 | ff_hot vdd=1.08 | 0.00156 | 0.00844 | extracted front-end and ota1 |
| function_supply_low | ≤ 0.01 | tt vdd=1.08 | 0.002915 | 0.00708 | extracted front-end and ota1 |
| function_supply_high | ≤ 0.01 | ss_cold vdd=1.32 | 0.001691 | 0.00831 | extracted front-end and ota1 |
| function_supply_high | ≤ 0.01 | tt vdd=1.32 | 0.0005356 | 0.00946 | extracted front-end and ota1 |
| power_corners (stretch) | ≤ 18 uW | ff_hot | 19.91 | -1.91 | extracted front-end and ota1 |
| power_corners (stretch) | ≤ 18 uW | ss_cold | 11 | 7 | extracted front-end and ota1 |
| power_corners (stretch) | ≤ 18 uW | tt | 14.39 | 3.61 | extracted front-end and ota1 |
| rail_level | 0.95 to 0.98 V | ff_hot (3 values) | 0.961 | 0.011 | schematic |
| rail_level | 0.95 to 0.98 V | ss_cold (3 values) | 0.9715 | 0.00846 | schematic |
| rail_level | 0.95 to 0.98 V | tt (3 values) | 0.9682 | 0.0118 | schematic |
| rail_precharge | 50 to 100 mV | ff_hot (3 values) | 68.68 | 18.7 | schematic |
| rail_precharge | 50 to 100 mV | ss_cold (3 values) | 78.95 | 21 | schematic |
| rail_precharge | 50 to 100 mV | tt (3 values) | 72.07 | 22.1 | schematic |
| rail_precharge_floor | ≥ 0.85 V | ff_hot | 0.8916 | 0.0416 | schematic |
| rail_precharge_floor | ≥ 0.85 V | ss_cold | 0.89 | 0.04 | schematic |
| rail_precharge_floor | ≥ 0.85 V | tt | 0.8891 | 0.0391 | schematic |
| rail_rejection | ≥ 40 dB | ff_hot | 38.53 | -1.47 | schematic |
| rail_rejection | ≥ 40 dB | ss_cold | 40.79 | 0.791 | schematic |
| rail_rejection | ≥ 40 dB | tt | 48.37 | 8.37 | schematic |
| rail_rejection_precharge | ≥ 40 dB | ff_hot | 41.17 | 1.17 | schematic |
| rail_rejection_precharge | ≥ 40 dB | ss_cold | 39.81 | -0.186 | schematic |
| rail_rejection_precharge | ≥ 40 dB | tt | 43.94 | 3.94 | schematic |
| rail_kick | ≤ 2 mV | ff_hot | 1.668 | 0.332 | schematic |
| rail_kick | ≤ 2 mV | ss_cold | 1.246 | 0.754 | schematic |
| rail_kick | ≤ 2 mV | tt | 1.411 | 0.589 | schematic |
| rail_sag | ≤ 25 mV | ff_hot | 17.39 | 7.61 | schematic |
| rail_sag | ≤ 25 mV | ss_cold | 22.37 | 2.63 | schematic |
| rail_sag | ≤ 25 mV | tt | 19.71 | 5.29 | schematic |
| rail_startup (10 µs vdd ramp from 0 V) | ≤ 128 us | ff_hot | 66.07 | 61.9 | schematic |
| rail_startup (10 µs vdd ramp from 0 V) | ≤ 128 us | ss_cold | 67.09 | 60.9 | schematic |
| rail_startup (10 µs vdd ramp from 0 V) | ≤ 128 us | tt | 47.65 | 80.4 | schematic |
| comparator_offset | -10 to 10 mV | ff_hot vdd=1.08 | 2.548 | 7.45 | schematic |
| comparator_offset | -10 to 10 mV | ff_hot vdd=1.32 | 6.061 | 3.94 | schematic |
| comparator_offset | -10 to 10 mV | ss_cold vdd=1.08 | -0.8134 | 9.19 | schematic |
| comparator_offset | -10 to 10 mV | ss_cold vdd=1.32 | 0.7414 | 9.26 | schematic |
| comparator_offset | -10 to 10 mV | tt vdd=1.08 | 0.4234 | 9.58 | schematic |
| comparator_offset | -10 to 10 mV | tt vdd=1.32 | 2.318 | 7.68 | schematic |
| comparator_hysteresis | -2 to 2 mV | ff_hot vdd=1.08 | -0.6399 | 1.36 | schematic |
| comparator_hysteresis | -2 to 2 mV | ff_hot vdd=1.32 | -1.26 | 0.74 | schematic |
| comparator_hysteresis | -2 to 2 mV | ss_cold vdd=1.08 | 0.1947 | 1.81 | schematic |
| comparator_hysteresis | -2 to 2 mV | ss_cold vdd=1.32 | 0.1478 | 1.85 | schematic |
| comparator_hysteresis | -2 to 2 mV | tt vdd=1.08 | 0.0884 | 1.91 | schematic |
| comparator_hysteresis | -2 to 2 mV | tt vdd=1.32 | 0.3043 | 1.7 | schematic |
| rail_pm | ≥ 45 deg | ff_hot | 81.5 | 36.5 | schematic |
| rail_pm | ≥ 45 deg | ss_cold | 55.33 | 10.3 | schematic |
| rail_pm | ≥ 45 deg | tt | 71.86 | 26.9 | schematic |
| rail_current | ≤ 1 uA | tt | 0.9221 | 0.0779 | schematic |
| packet_loss | -0.3 to 0.3 % | ff_hot (5 values) | -0.261 | 0.039 | extracted front-end and ota1 |
| packet_loss | -0.3 to 0.3 % | ss_cold (5 values) | -0.1395 | 0.161 | extracted front-end and ota1 |
| packet_loss | -0.3 to 0.3 % | tt (5 values) | -0.1495 | 0.151 | extracted front-end and ota1 |
| packet_gap | ≤ 0.05 mV | ff_hot (5 values) | 0.0006 | 0.0494 | extracted front-end and ota1 |
| packet_gap | ≤ 0.05 mV | ss_cold (5 values) | 0.0006 | 0.0494 | extracted front-end and ota1 |
| packet_gap | ≤ 0.05 mV | tt (5 values) | 0.0005 | 0.0495 | extracted front-end and ota1 |
| packet_offset | -0.1 to 0.1 fC | ff_hot | 0.01687 | 0.0831 | extracted front-end and ota1 |
| packet_offset | -0.1 to 0.1 fC | ss_cold | -0.03205 | 0.068 | extracted front-end and ota1 |
| packet_offset | -0.1 to 0.1 fC | tt | -0.005648 | 0.0944 | extracted front-end and ota1 |
| packet_supply_offset | -0.03 to 0.03 fC | ff_hot (5 values) | 0.004121 | 0.0259 | extracted front-end and ota1 |
| packet_supply_offset | -0.03 to 0.03 fC | ss_cold (5 values) | 0.01574 | 0.0143 | extracted front-end and ota1 |
| packet_supply_offset | -0.03 to 0.03 fC | tt (5 values) | -0.004262 | 0.0257 | extracted front-end and ota1 |
| packet_supply_dvbe | -0.03 to 0.03 fC | ff_hot (5 values) | 0.0166 | 0.0134 | extracted front-end and ota1 |
| packet_supply_dvbe | -0.03 to 0.03 fC | ss_cold (5 values) | -0.0077 | 0.0223 | extracted front-end and ota1 |
| packet_supply_dvbe | -0.03 to 0.03 fC | tt (5 values) | -0.006 | 0.024 | extracted front-end and ota1 |
| packet_supply_vbe | -0.03 to 0.03 fC | ff_hot (5 values) | -0.004 | 0.026 | extracted front-end and ota1 |
| packet_supply_vbe | -0.03 to 0.03 fC | ss_cold (5 values) | -0.0152 | 0.0148 | extracted front-end and ota1 |
| packet_supply_vbe | -0.03 to 0.03 fC | tt (5 values) | -0.0026 | 0.0274 | extracted front-end and ota1 |
| packet_method | -0.5 to 0.5 % | ff_hot | -0.4648 | 0.0352 | extracted front-end and ota1 |
| packet_method | -0.5 to 0.5 % | ss_cold | -0.01798 | 0.482 | extracted front-end and ota1 |
| packet_method | -0.5 to 0.5 % | tt | -0.01151 | 0.488 | extracted front-end and ota1 |
| ota1_pm_swing | ≥ 60 deg | ff_hot | 69.92 | 9.92 | extracted ota1 |
| ota1_pm_swing | ≥ 60 deg | ss_cold | 90.93 | 30.9 | extracted ota1 |
| ota1_pm_swing | ≥ 60 deg | tt | 86.18 | 26.2 | extracted ota1 |

Made by model/results_table.py from CI on revision 1c8ddcc. A negative margin is a miss.

The model testbench's trim searches found the words 16 (tt), -122 (ss_cold) and 138 (ff_hot), and
-23 to 72 over the 20 mismatch samples (same run), well inside the range of ±2047.

![Error after the 25 °C trim at every corner and mismatch sample, model, 1 °C steps (make records, parameters of CI on revision 1c8ddcc)](error_after_trim.png)

![Held ΔVBE against (kT/q)·ln 32, mean of both cell orders, from the model testbench's charge runs (CI on revision 1c8ddcc)](dvbe_error.png)

![Integrator 1 over the first six cycles, transistors against the model on the same bitstream (agreement testbench, CI on revision 1c8ddcc)](int1_agreement.png)

![ota1's integration loop gain and phase in the transfer at tt, extracted ota1 (CI on revision 1c8ddcc)](ota1_loop.png)

![Front-end layout](frontend_layout.png)

![ota1 layout](ota1_layout.png)

![Integrator 1 layout](integrator1_layout.png)

## Error budget

Each term is turned off in the model in turn (`make records`, parameters of CI on revision
1c8ddcc, eight temperatures from -40 to 105 °C, trimmed at 25 °C and 1.2 V). The figure is the
largest change of the error after trim that the term makes.

| Term | How it is turned off | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| curvature of the charges over temperature | each charge a straight line in T through its runs | 1.36 °C | 1.43 °C | 1.00 °C |
| residual offset charge | offset charge of integrator 1 left out | 0.29 °C | 0.33 °C | 0.32 °C |
| packet charge errors | each packet is the drawn capacitance times the held tops | 0.04 °C | 0.18 °C | 0.77 °C |
| ota1 finite gain | infinite gain | 0.023 °C | 0.025 °C | 0.010 °C |
| VBE spread against tt | the corner's VBE packets scaled to tt's held V_L | - | 0.017 °C | 0.028 °C |
| noise | the noise estimate is on only in the resolution row | 17.5 mK rms | 15.8 mK rms | 18.4 mK rms |

The curvature left after the straight T = A·μ' - B is the largest term, and the one-point trim
cannot remove it. The VBE spread of the corners trims out, as design review R8 intended.

## The model

model/himtherm_model.sv is described in README.md. Its parameters come from runs of the packet
cycles with the extracted front-end at the model testbench's own corner and seed, so every model
figure above holds the front-end's layout. Its noise is an estimate: ngspice has no periodic noise
analysis and its devices are silent in a transient, so ota1's .noise spectrum in the transfer
network is weighted by the 550 ns between the end of auto-zero and the end of the transfer,
referred to charge through the packet's capacitance on VG (0.49 pF for a ΔVBE packet and 0.08 pF
for a VBE packet), and added to the kT/C of the tops and of VG. At tt this gives 0.14 fC rms for a
ΔVBE packet and 0.03 fC for a VBE packet (signoff sim of the model testbench at tt). Each mismatch
sample simulates its charges at -40 and 105 °C and takes their T·ln(T) terms from the typical run.

## Changes from the 65 nm design

himtherm is carried from the 65 nm CBD sensor of the thesis named above. Each change and its
reason:

| 65 nm design | himtherm | Reason |
|---|---|---|
| 5 × 5 µm² substrate PNP | diode-connected npn13G2 | SG13G2 offers its SiGe HBT with a VBIC model and mismatch data |
| sampling capacitor charged from a regulated charge pump near 1 V | precharged through a stacked PMOS to vpre, a regulated level about 80 mV below vdrv | a 1.08 V supply leaves headroom over VBE at -40 °C without a pump, but the held ΔVBE follows the precharge level through the floating extension plate (0.65 °C/V with the precharge on vdd) |
| boosted clocks for the precharge and discharge switches | kit standard cells on vdrv, a regulated rail of about 0.965 V, drive every switch that reaches VG, a top, an emitter or a floating plate | the charge that a gate edge injects, the gate current of a dummy and the on-resistance of the discharge path follow the gate drive. On vdd they moved the code by about 25 °C/V. A regulated gate drive below the lowest vdd removes that dependence with kit devices and no level shifter, where a boosted clock would need a pump and devices rated above vdd |
| I/O devices for low leakage | thick-oxide (hv) NMOS where a switch holds a top against vss (ground and extension switches), lv devices in the join | an off hv NMOS leaks about 0.01 pA/µm against 3 pA/µm for an lv NMOS (ff, 105 °C, Vgs = 0, 0.5 V across), and the join only sees the difference between the two tops |
| current ratio 32 with discharge intervals of 500 ns and 16 µs | intervals of 0.1 µs and 3.2 µs with an extension piece (ratio about 30) | the npn13G2's nf would make ΔVBE 3% high at 105 °C |
| one set of cells | two cells, A and B, with a role pointer per packet type | cancels the 10% npn area mismatch without locking to the bitstream |
| short top to VG for the ΔVBE packet | the two tops joined by a transmission gate with half-size dummies, its NMOS side gated from vdrv and its PMOS side from vdd | matched top parasitics no longer add C_p·V_S to the packet, and with no middle node the join takes no charge that follows the joined level. A PMOS gated at vdrv would leak from a top at vpre into the discharging long top at 105 °C, while its channel charge does not depend on its gate's high level |
| one precharge and one discharge of the short cell | the short cell discharges for clock 2 and is precharged again at clock 32 | the 12.6 fF between the drawn tops would couple the short top's fall at 33.0 into the long top, about 2.3 mV; the step at 32.0 cancels it |

## Limits

| Item | Value | Source |
|---|---|---|
| Reverse base-emitter voltage of the npn13G2 during a VBE packet | vdrv, at most 0.98 V, against the model's vbe_max of 1.6 V | driver rail level, rail_level row |
| Reverse base-emitter current at that voltage | 2.1 pA at 0.96 V, 2.8 pA at 1.32 V (ff, hbt bcs, 105 °C) | operating point of one npn13G2, base and collector on ground |
| Minimum reset | rst_n low until vdd is within 1.08 to 1.32 V, with a vdd ramp of 10 µs or slower; the park then holds the analog for 128 µs. After a faster ramp, discard the first conversion | controller testbench, driver_rail start-up row |

## Known limits

The drawn front-end's tops carry 68 to 95 fF of wiring and device capacitance, so C_p as drawn is
about 3% above 225·C_u/(30 + e) from the piece sizes (473 fF against 459 fF at tt, extracted,
`signoff sim` of the packet testbench on revision 85eedeb). The packet testbench measures it, and
the real-number model takes the simulated packet charges rather than the nominal ratio.

In the CI runs the 64-cycle conversions at tt, 1.08 and 1.32 V differ by five code steps (codes
1100 and 1095, CI on revision 1c8ddcc), and the agreement testbench's first six cycles give a μ
about 0.002 above the model's. Both come from the converter testbenches' reltol = 1e-3: at the
configuration's 1e-4 the pair gave the same code at both supplies (make supply-pair,
doc/records/supply_pair.txt, recorded on revision 311be92 before the drivers' inverters and the
drawn ota1, and not run again since) and x1 after six cycles agrees with the model to about 0.1 mV, so
the model's charges and its pss figure stand for the whole converter (design review R22).

The driver rail rejects vdd by 38.5 dB (vdrv, ff_hot) and 39.8 dB (vpre, ss_cold) against its
40 dB rows (schematic, CI on revision 85eedeb). At about 3 fC per volt of vdrv for integrator 1's offset, that is under 0.01 fC from
1.08 to 1.32 V.
