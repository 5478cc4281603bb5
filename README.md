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
are not built yet, so their rows have no figure. Unless a row names another run, every figure
below comes from the spec run that `signoff run signoff/himtherm.toml --only faults` makes on a
clean copy before it plants the fault (revision c78c97f, 43 rows, 28 met), which runs every row at
every corner as CI does. `.ci/run` on a clean clone of revision f65fb17 with an empty HOME passed
(both configurations SIGNOFF OPEN, every failure on the pending list) in 25.6 minutes and 168
CPU-minutes on 8 cores, and gave the same figures, except function_corners at ss_cold (0.0056)
and function_supply_high, met at ss_cold, 1.32 V (0.0084), after the VBE packet's ground release
was moved. The open items, each with its figure or reason, are in signoff/pending,
which `make test` prints.

| Row | Specification | Figure | Corners | Netlist |
|---|---|---|---|---|
| dvbe (ΔVBE against (kT/q)·ln 32, -40 and 105 °C) | ±2% | -1.51% to +0.99% | tt, ss_cold, ff_hot | extracted |
| dvbe_mismatch | ±2% | 40 values from -1.70% to +0.98% | tt, 20 samples | extracted |
| function_typical (μ error of a 64-cycle conversion) | ≤ 0.01 | 0.0091 (code 1110) | tt | extracted |
| function_corners | ≤ 0.01 | 0.0091 / 0.0061 / 0.0141 (missed, pending) | tt / ss_cold / ff_hot | extracted |
| function_supply_low, function_supply_high (own rows) | ≤ 0.01 | 0.0120 at tt, 1.08 V (pending) and 0.0072 at tt, 1.32 V; the run at ff_hot, 1.08 V stops with "timestep too small" (pending); ss_cold, 1.32 V gave 0.0084 after the VBE packet's ground release was moved (a run of its own) | | extracted |
| power | ≤ 18 µW | 14.4 µW | tt | extracted |
| power_corners (own stretch row) | ≤ 18 µW | 11.0 to 20.0 µW (20.0 at ff_hot) | all | extracted |
| ota1_gain, ota1_pm, ota1_pm_autozero | ≥ 40 dB, ≥ 60° | 53.9 to 60.9 dB, 72.0 to 96.2°, 70.6 to 100.4° | all | schematic |
| ota1 mismatch rows | ≥ 40 dB, ≥ 60° | 58.2 to 58.5 dB, 86.3 to 92.3° | tt, 20 samples | schematic |
| ota2_gain, ota2_pm | ≥ 40 dB, ≥ 60° | 50.7 to 61.1 dB, 73.5 to 94.5° | all | schematic |
| ota2 mismatch rows | ≥ 40 dB, ≥ 60° | 58.1 to 58.4 dB, 75.9 to 87.2° | tt, 20 samples | schematic |
| rail_level (vdrv, -40 to 105 °C) | 0.95 to 0.98 V | 0.961 to 0.972 V | all | schematic |
| rail_rejection, rail_rejection_precharge | ≥ 40 dB | 38.5 to 48.4 dB (missed at ff_hot), 39.8 to 44.0 dB (missed at ss_cold) | all | schematic |
| rail_kick, rail_sag, rail_startup, rail_pm | ≤ 2 mV, ≤ 25 mV, ≤ 128 µs, ≥ 45° | 1.25 to 1.67 mV, 17.4 to 22.4 mV, 48 to 67 µs, 55.3 to 81.5° | all | schematic |
| packet_gap (tops after the join, -40 to 105 °C) | ≤ 0.05 mV | 0.0006 mV at most | all | extracted |
| packet_offset | ±0.1 fC | -0.068 to -0.029 fC | all | extracted |
| packet_supply_offset, _dvbe, _vbe (1.08 to 1.32 V, -40 to 105 °C) | ±0.03 fC | -0.017 to +0.015 fC | all | extracted |
| packet_loss | ±0.3% | -3.07% to -2.44% (pending) | all | extracted |
| int1_agreement, inaccuracy, pss, resolution | see the specification | not measured | | model not built |
| logic_bench, flow rows | see the specification | not measured | | not built |

The drawn front-end (signoff/frontend.toml) passes DRC and LVS. Its dvbe row is met on the
extracted front-end with the schematics of the bias block and the driver rail, which its
testbench also instantiates, and stays open until those are drawn. The 64-cycle conversions at tt, 1.08 and 1.32 V (rows
function_supply_low and function_supply_high in the same run) gave codes 1116 and 1106, against
the one-step aim of the design review (R22). `make supply-pair` runs that pair on its own; it was
not run separately.

## Getting started

You need the IHP SG13G2 kit under PDK_ROOT, ngspice 45 with XSPICE and its vlnggen script,
Verilator, Icarus Verilog, GNU make and a C++ compiler, and the sign-off command `signoff`. The
project depends on `signoff` to judge every row. It builds nothing itself, and its last line is the
verdict: only SIGNOFF PASS is signed off, while SIGNOFF OPEN means that everything that failed is on
the pending list.

Run a 64-cycle conversion at typical (tt, 1.2 V, 25 °C), which prints its code and μ:

    make typical

Run the tests, that is the controller testbench and `signoff run` on each configuration in
signoff/ (himtherm.toml for the converter, frontend.toml for the drawn front-end), followed by the
pending list:

    make test

Both commands build the d_cosim libraries of the controller and the front-end's GDS from source
first. The layout script needs a Python with the klayout module, named by PYTHON_EXE. .ci/run
installs the missing build packages, finds or installs that Python module, and then runs
`make test`.

Records too long for CI are make targets: `make supply-pair` runs the 64-cycle conversion at tt
and 1.08 and 1.32 V, `make lvs-klayout` runs the kit's own KLayout LVS on the front-end, and
`make layout-png` draws doc/frontend_layout.png from the GDS.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; himtherm.sp is the top level |
| rtl/ | the controller and its d_cosim wrapper |
| layout/ | the klayout.db script of the front-end and its picture script |
| benches/ | ngspice testbenches |
| tests/ | the controller testbench (tests/logic) and the planted faults (tests/faults) |
| signoff/ | the locked limits, the two configurations and the pending list |
| doc/ | datasheet, design review findings, design notes and the layout picture |
