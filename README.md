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
                 | switch drivers (sg13g2 standard cells on vdd)        |
  +--------------v--+ packet +--------------+ x1  +--------------+ x2  +-------+   +------------+
  | frontend        |------->| integrator 1 |---->| integrator 2 |---->| adder |-->| comparator |--> bs
  | CBD cells A, B  |  (VG)  | ota1, C_AZ   |--+  | ota2         |  +->| (SC)  |   | StrongARM  |
  +-----------------+        +--------------+  |  +--------------+  |  +-------+   +------------+
                                               +--------------------+
  ibias --> bias: OTA bias currents and vcm
```

The design is described in doc/datasheet.md, its review findings are in doc/design_review.rst,
and the failures met on the way, with their causes and fixes, are in doc/design_notes.md.

## Results

Every figure below is from a schematic simulation with estimated wire loads. Nothing is extracted
yet and the real-number model is not built yet, so the model rows have no figure. The runs were
`signoff sim signoff/himtherm.toml BENCH --corner CORNER --samples 0` on this revision unless the
row names another run. CI runs every row at every corner with `make test`.

| Row | Specification | Figure | Corner | Run | Source |
|---|---|---|---|---|---|
| function_typical (μ error of a 64-cycle conversion) | ≤ 0.01 | 0.0090 (code 1090, μ 0.5240 against 0.5331 from the held tops) | tt | conversion | schematic |
| function_corners | ≤ 0.01 | 0.0090 / 0.0102 (missed, pending) / 0.0090 | tt / ss_cold / ff_hot | conversion (ff_hot from CI) | schematic |
| power | ≤ 18 µW | 13.3 µW | tt | conversion | schematic |
| dvbe (ΔVBE against (kT/q)·ln 32) | ±2% | -1.17% at -40 °C, +1.20% at 105 °C | tt | frontend with `--at temp=-40,105` | schematic |
| dvbe | ±2% | -1.26% / +1.37% | ss_cold | frontend with `--at temp=-40,105` | schematic |
| dvbe | ±2% | -1.24% / +1.09% | ff_hot | frontend with `--at temp=-40,105` | schematic |
| dvbe_mismatch | ±2% | 40 values from -1.23% to +1.22% (-40 and 105 °C) | tt, 20 samples | CI | schematic |
| leakage into a top node (design budget 100 pA) | | 11.9 and -16.8 pA at 105 °C | ff_hot | frontend | schematic |
| ota1_gain | ≥ 40 dB | 59.2 / 62.6 / 53.8 dB | tt / ss_cold / ff_hot | ota1 | schematic |
| ota1_pm | ≥ 60° | 91.2 / 98.9 / 72.2° | tt / ss_cold / ff_hot | ota1 | schematic |
| ota1_pm_autozero | ≥ 60° | 90.8 / 100.6 / 70.5° | tt / ss_cold / ff_hot | ota1 | schematic |
| ota2_gain | ≥ 40 dB | 59.0 / 62.8 / 50.6 dB | tt / ss_cold / ff_hot | ota2 | schematic |
| ota2_pm | ≥ 60° | 83.2 / 94.5 / 73.2° | tt / ss_cold / ff_hot | ota2 | schematic |
| ota1_gain_mismatch, ota1_pm_mismatch | ≥ 40 dB, ≥ 60° | 59.2 to 59.3 dB, 86.2 to 95.2° | tt, 20 samples | CI | schematic |
| ota2_gain_mismatch, ota2_pm_mismatch | ≥ 40 dB, ≥ 60° | 58.9 to 59.1 dB, 77.1 to 88.1° | tt, 20 samples | CI | schematic |
| int1_agreement, inaccuracy, pss, resolution | see the specification | not measured | | model not built | |
| logic_bench, flow rows | see the specification | not measured | | bench and flow not built | |

"CI" is `.ci/run` on a clean clone of revision b61a79b, which gave SIGNOFF OPEN with 13 of 23
rows met and took 17 minutes on 8 cores. Its other figures equal the ones above, which were made
one bench and corner at a time on the same netlists. The open items, each with its figure or
reason, are in signoff/pending, which `make test` prints.

## Getting started

You need the IHP SG13G2 kit under PDK_ROOT, ngspice 45 with XSPICE and its vlnggen script,
Verilator, Icarus Verilog, GNU make and a C++ compiler, and the sign-off command `signoff`. The
project depends on `signoff` to judge every row. It builds nothing itself, and its last line is the
verdict: only SIGNOFF PASS is signed off, while SIGNOFF OPEN means that everything that failed is on
the pending list.

Run a 64-cycle conversion at typical (tt, 1.2 V, 25 °C), which prints its code and μ:

    make typical

Run the tests, that is the controller testbench and `signoff run` on signoff/himtherm.toml,
followed by the pending list:

    make test

Both commands build the d_cosim libraries of the controller from source first. .ci/run installs
the missing build packages and then runs `make test`.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; himtherm.sp is the top level |
| rtl/ | the controller and its d_cosim wrapper |
| benches/ | ngspice testbenches |
| tests/ | the controller testbench (tests/logic) and, later, planted faults and test inputs |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | datasheet, design review findings and design notes |
