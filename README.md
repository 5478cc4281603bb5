# himtherm

himtherm is a capacitively biased diode (CBD) temperature-to-digital converter in IHP SG13G2 for
the laser-driver die of an optical-link chip. It is specified to read within ±2.5 °C after a
one-point trim at 25 °C, from 1.08 to 1.32 V and -40 to 105 °C, at under 18 µW. A CBD front-end
(1 pF cap_cmim pieces discharged through a diode-connected npn13G2) feeds a second-order
feed-forward switched-capacitor incremental delta-sigma modulator, run by a SystemVerilog
controller with a CoI² decimator. A conversion is 2,500 cycles of 4 µs.

```
            +------------- controller (SystemVerilog, d_cosim) --------------+
  clk  ---->| phases, role pointers, packet from bs, resets, CoI2 decimator  |----> code[21:0], done
  rst_n --->|                                                                |<--- bs
            +----+------------------------------------------------------+----+
                 | switch drivers (sg13g2 standard cells on vdrv and vdd) |
  +--------------v--+ packet +--------------+ x1  +--------------+ x2  +-------+   +------------+
  | frontend        |------->| integrator 1 |---->| integrator 2 |---->| adder |-->| comparator |--> bs
  | CBD cells A, B  |  (VG)  | ota1, C_AZ   |--+  | ota2         |  +->| (SC)  |   | StrongARM  |
  +-----------------+        +--------------+  |  +--------------+  |  +-------+   +------------+
                                               +--------------------+
  ibias --> bias: OTA bias currents, vcm and ota1's own vcm1
  ibias --> driver rail: vdrv (switch drivers) and vpre (precharge level), neither follows vdd
```

The design is described in doc/datasheet.md, its review findings are in doc/design_review.rst,
and the failures met on the way, with their causes and fixes, are in doc/design_notes.md.

## Results

The front-end is drawn, and every testbench simulates its extracted netlist. The other blocks are
schematics with estimated wire loads. The real-number model, the logic bench and the OpenROAD flow
are not built yet, so their rows have no figure. Every figure below comes from `.ci/run` on a
clean clone of revision 85eedeb with an empty HOME, which passed in 25.7 minutes and 183
CPU-minutes on 8 cores: signoff/frontend.toml ended SIGNOFF PASS, and signoff/himtherm.toml ended
SIGNOFF OPEN with 34 of 45 items passed and every failure on the pending list. The open items,
each with its figure or reason, are in signoff/pending, which `make test` prints. The revision after
85eedeb changes only the documents and the records that the two rail rows name as out of reach.

| Row | Specification | Figure | Corners | Netlist |
|---|---|---|---|---|
| dvbe (ΔVBE against (kT/q)·ln 32, -40 and 105 °C) | ±2% | -1.51% to +0.99% | tt, ss_cold, ff_hot | extracted |
| dvbe_mismatch | ±2% | 40 values from -1.70% to +0.98% | tt, 20 samples | extracted |
| function_typical (μ error of a 64-cycle conversion) | ≤ 0.01 | 0.0039 (code 1102) | tt | extracted |
| function_corners | ≤ 0.01 | 0.0039 / 0.0009 / 0.0015 | tt / ss_cold / ff_hot | extracted |
| function_supply_low, function_supply_high (own rows) | ≤ 0.01 | 0.0039 at tt and 0.0040 at ff_hot, 1.08 V; 0.0004 at tt and 0.0007 at ss_cold, 1.32 V | | extracted |
| power | ≤ 18 µW | 14.4 µW | tt | extracted |
| power_corners (own stretch row) | ≤ 18 µW | 11.0 to 19.9 µW (19.9 at ff_hot) | all | extracted |
| ota1_gain, ota1_pm, ota1_pm_autozero | ≥ 40 dB, ≥ 60° | 53.9 to 60.9 dB, 72.0 to 96.2°, 70.6 to 100.4° | all | schematic |
| ota1 mismatch rows | ≥ 40 dB, ≥ 60° | 58.2 to 58.5 dB, 86.3 to 92.3° | tt, 20 samples | schematic |
| ota2_gain, ota2_pm | ≥ 40 dB, ≥ 60° | 50.7 to 61.2 dB, 73.5 to 94.4° | all | schematic |
| ota2 mismatch rows | ≥ 40 dB, ≥ 60° | 58.0 to 58.4 dB, 78.7 to 87.5° | tt, 20 samples | schematic |
| comparator_offset, comparator_hysteresis (own rows, 1.08 and 1.32 V) | ±10 mV, ±2 mV | -0.8 to +6.1 mV, -1.26 to +0.30 mV | all | schematic |
| rail_level (vdrv, -40 to 105 °C) | 0.95 to 0.98 V | 0.961 to 0.972 V | all | schematic |
| rail_rejection, rail_rejection_precharge | ≥ 40 dB | 38.5 to 48.4 dB (missed at ff_hot), 39.8 to 44.0 dB (missed at ss_cold), both out of reach after three recorded attempts | all | schematic |
| rail_kick, rail_sag, rail_startup, rail_pm | ≤ 2 mV, ≤ 25 mV, ≤ 128 µs, ≥ 45° | 1.25 to 1.67 mV, 17.4 to 22.4 mV, 48 to 67 µs, 55.3 to 81.5° | all | schematic |
| packet_loss (against C_p as drawn, -40 to 105 °C) | ±0.3% | -0.28% to +0.12% | all | extracted |
| packet_gap (tops after the join, -40 to 105 °C) | ≤ 0.05 mV | 0.0007 mV at most | all | extracted |
| packet_offset | ±0.1 fC | -0.072 to -0.030 fC | all | extracted |
| packet_supply_offset, _dvbe, _vbe (1.08 to 1.32 V, -40 to 105 °C) | ±0.03 fC | -0.012 to +0.017 fC | all | extracted |
| int1_agreement, inaccuracy, pss, resolution | see the specification | not measured | | model not built |
| logic_bench, flow rows | see the specification | not measured | | not built |

The drawn front-end (signoff/frontend.toml) passes DRC, LVS and its dvbe row, which its own
testbench (benches/frontend_alone.sp) judges on the extracted front-end alone, with the driver
rail's levels and output capacitance from bench sources. The 64-cycle conversions at tt, 1.08 and
1.32 V (rows function_supply_low and function_supply_high in the same run) gave codes 1102 and
1093, against the one-step aim of the design review (R22). The difference is in the converter's
per-cycle charges, which the packet testbench does not show (doc/design_notes.md, "The supply
pair"). `make supply-pair` runs that pair on its own; it was not run separately.

## Getting started

You need the IHP SG13G2 kit under PDK_ROOT, ngspice 45 with XSPICE and its vlnggen script,
Verilator, Icarus Verilog, GNU make and a C++ compiler, and the sign-off command `signoff`. The
project depends on `signoff` to judge every row. It builds nothing itself, and its last line is the
verdict: only SIGNOFF PASS is signed off, while SIGNOFF OPEN means that everything that failed is on
the pending list.

Run a 64-cycle conversion at typical (tt, 1.2 V, 25 °C), which prints its code and μ:

    make typical

Run the tests, that is the controller testbench, the back-end's Python reference tests, the
model's and the parameter generator's tests, the measurement tests and `signoff run` on each
configuration in signoff/ (himtherm.toml for the converter, frontend.toml for the drawn
front-end), followed by the pending list:

    make test

Both commands build the d_cosim libraries of the controller and the front-end's GDS from source
first. The layout script needs a Python with the klayout module, named by PYTHON_EXE. .ci/run
installs the missing build packages, finds or installs that Python module, and then runs
`make test`.

Each testbench's measurement code, the part of its control section that turns the simulated
vectors into figures, is in its own file in benches/measure, which the testbench includes. `make
measure-tests` runs that same code on known signals with the decks in tests/measure, in a few
CPU-seconds. A test deck states what it must print in comment lines (`* expect NAME VALUE
TOLERANCE`), or that it must fail (`* expect-fail`, followed by the figures that it must not
print). A deck that fails for a known fault of a measurement is listed with its reason in
tests/measure/known_misses.txt, and is reported without failing the run.

Records too long for CI are make targets: `make supply-pair` runs the 64-cycle conversion at tt
and 1.08 and 1.32 V, `make lvs-klayout` runs the kit's own KLayout LVS on the front-end, and
`make layout-png` draws doc/frontend_layout.png from the GDS.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; himtherm.sp is the top level |
| rtl/ | the controller, its d_cosim wrapper, the temperature back-end and the logic top |
| model/ | the back-end's Python reference |
| layout/ | the klayout.db script of the front-end and its picture script |
| benches/ | ngspice testbenches with their measurement code in benches/measure, and the logic bench (logic.sh) |
| tests/ | the logic testbenches (tests/logic), the back-end's vectors (tests/cases) and their generator, the back-end's reference tests, the model's tests, the planted faults (tests/faults) and the measurement tests (tests/measure) |
| signoff/ | the locked limits, the two configurations and the pending list |
| doc/ | datasheet, design review findings, design notes and the layout picture |
