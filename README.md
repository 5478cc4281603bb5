# himtherm

himtherm is a capacitively biased diode (CBD) temperature-to-digital converter in IHP SG13G2 for
the laser-driver die of an optical-link chip. It is specified to read within ±2.5 °C after a
one-point trim at 25 °C, from 1.08 to 1.32 V and -40 to 105 °C, at under 18 µW. A CBD front-end
(1 pF cap_cmim pieces discharged through a diode-connected npn13G2) feeds a second-order
feed-forward switched-capacitor incremental delta-sigma modulator, run by a SystemVerilog
controller with a CoI² decimator. A conversion is 2,500 cycles of 4 µs. A temperature back-end in
the same logic turns the code and a one-point trim word into degrees Celsius, and a real-number
SystemVerilog model of the whole converter serves chip simulations.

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
  code, done, trim --> temperature back-end (SystemVerilog): temperature[19:0], temperature_done
```

The design is described in doc/datasheet.md, its review findings are in doc/design_review.rst,
and the failures met on the way, with their causes and fixes, are in doc/design_notes.md.

## Results

The front-end and ota1 are drawn, and every testbench simulates their extracted netlists.
Integrator 1 is drawn too and signed off on its own (signoff/integrator1.toml), but the converter's
testbenches still simulate its schematic, because with its extraction the packet testbench's
method check misses at ff_hot (signoff/pending, integrator1_extracted). Its own testbench drives
its switches from buffers, where the converter's drivers now use inverters on the complements, and
with those it misses its offset row (integrator1_drivers). The other blocks are
schematics with estimated wire loads. Every figure below comes from `.ci/run` on a clean clone of
revision 1c8ddcc with an empty HOME. It passed, and took 33.3 minutes and 233 CPU-minutes of user
time on 8 cores, against CI's aims of 30 minutes and 150 CPU-minutes (the run of revision
cdce510, 30.9 minutes and 188 CPU-minutes, is profiled in doc/design_notes.md, "Testbench times",
and signoff/pending's ci_time lists the runs since). signoff/frontend.toml, signoff/ota1.toml and signoff/integrator1.toml ended
SIGNOFF PASS, each with its planted layout fault caught where it has one, and signoff/himtherm.toml
ended SIGNOFF OPEN with 43 of 45 rows met, all three planted faults caught, and the two rail rows
that miss on the pending list. Rows judged by the model are model figures from charges simulated
with the extracted front-end and ota1. signoff/pending holds every open item with its figure or
reason, and `make test` prints it.

| Row | Specification | Figure | Corners | Netlist |
|---|---|---|---|---|
| inaccuracy (error after the 25 °C trim, -40 to 105 °C) | ±2.5 °C | 1.11 / 0.94 / 1.88 °C | tt / ss_cold / ff_hot | model |
| inaccuracy_mismatch | ±2.5 °C | 1.48 °C at worst over 20 samples | tt | model |
| inaccuracy_stretch (stretch) | ±1.0 °C | 1.88 °C at ff_hot, missed | all | model |
| pss (1.08 to 1.32 V) | ≤ 1 °C/V | 0.102 / 0.191 / 0.273 °C/V | tt / ss_cold / ff_hot | model |
| pss_stretch (stretch) | ≤ 0.2 °C/V | 0.273 °C/V at ff_hot, missed | all | model |
| resolution (10 ms, noise estimate) | ≤ 30 mK | 17.5 / 15.8 / 18.4 mK | tt / ss_cold / ff_hot | model |
| int1_agreement (first 6 cycles) | ≤ 5 mV | 0.48 / 0.39 / 0.15 mV | tt / ss_cold / ff_hot | extracted front-end and ota1 against the model |
| dvbe (ΔVBE against (kT/q)·ln 32, -40 and 105 °C) | ±2% | -1.51% at worst | all | extracted front-end |
| dvbe_mismatch | ±2% | -1.60% at worst over 40 values | tt, 20 samples | extracted front-end |
| function_typical, function_corners (μ error of a 64-cycle conversion) | ≤ 0.01 | 0.0034 / 0.0015 / 0.0006 | tt / ss_cold / ff_hot | extracted |
| function_supply_low, function_supply_high (own rows) | ≤ 0.01 | 0.0029 and 0.0016 at 1.08 V (tt, ff_hot), 0.0005 and 0.0017 at 1.32 V (tt, ss_cold) | | extracted |
| power | ≤ 18 µW | 14.4 µW | tt | extracted |
| power_corners (own stretch row) | ≤ 18 µW | 11.0 to 19.9 µW, missed at ff_hot | all | extracted |
| ota1_gain, ota1_pm, ota1_pm_autozero, ota1_pm_swing | ≥ 40 dB, ≥ 60° | 53.9 to 60.9 dB, 70.2 to 93.4°, 64.0 to 91.9°, 69.9 to 90.9° | all | extracted ota1 |
| ota1 mismatch rows | ≥ 40 dB, ≥ 60° | 58.3 dB and 83.5° at worst | tt, 20 samples | extracted ota1 |
| ota2_gain, ota2_pm | ≥ 40 dB, ≥ 60° | 50.7 to 61.1 dB, 70.9 to 93.9° | all | schematic |
| ota2 mismatch rows | ≥ 40 dB, ≥ 60° | 58.0 dB and 76.6° at worst | tt, 20 samples | schematic |
| comparator_offset, comparator_hysteresis (own rows, 1.08 and 1.32 V) | ±10 mV, ±2 mV | -0.8 to +6.1 mV, -1.26 to +0.30 mV | all | schematic |
| rail_level (vdrv, -40 to 105 °C) | 0.95 to 0.98 V | 0.961 to 0.972 V | all | schematic |
| rail_rejection, rail_rejection_precharge | ≥ 40 dB | 38.5 to 48.4 dB (missed at ff_hot), 39.8 to 43.9 dB (missed at ss_cold), both out of reach after three recorded attempts | all | schematic |
| rail_kick, rail_sag, rail_startup (10 µs vdd ramp from 0 V), rail_pm | ≤ 2 mV, ≤ 25 mV, ≤ 128 µs, ≥ 45° | 1.25 to 1.67 mV, 17.4 to 22.4 mV, 48 to 67 µs, 55.3 to 81.5° | all | schematic |
| packet_loss (-40 to 105 °C) | ±0.3% | -0.26% at worst | all | extracted |
| packet_gap | ≤ 0.05 mV | 0.0006 mV at most | all | extracted |
| packet_offset | ±0.1 fC | -0.032 to +0.017 fC | all | extracted |
| packet_supply_offset, _dvbe, _vbe (1.08 to 1.32 V, -40 to 105 °C) | ±0.03 fC | -0.015 to +0.017 fC | all | extracted |
| packet_method (own row) | ±0.5% | -0.46% at worst (ff_hot) | all | extracted |
| logic_bench (controller, back-end, reset and model-loop testbenches) | 0 failures | 0 | tt | RTL |
| flow_violations | 0 | 0 | tt | OpenROAD, sg13g2_stdcell |
| flow_slack_slow, flow_slack_fast (5% derate) | ≥ 0 ns | 0.389 ns, 0.160 ns | tt | OpenROAD, sg13g2_stdcell |

"Extracted" in the packet and conversion rows means the extracted front-end and ota1. The
model's trim words were 16 (tt), -122 (ss_cold), 138 (ff_hot) and -23 to 72 over the 20 mismatch
samples, against a range of ±2047. The five planted faults are a dummy of integrator 1 driven on
the wrong phase (caught by packet_offset), a dummy of integrator 1 drawn too narrow (caught by
inaccuracy through the model), a ΔVBE role pointer that toggles every cycle (caught by
logic_bench), the front-end's two tops shorted in the layout (caught by signoff's LVS in
signoff/frontend.toml) and VG routed beside the autozero_n gate line in integrator 1's layout
(caught by integrator1_offset on the extraction in signoff/integrator1.toml).

The 64-cycle conversions at tt, 1.08 and 1.32 V gave codes 1100 and 1095 in the same CI run, five
steps apart against the one-step aim of the design review (R22), and the agreement testbench's
first six cycles a μ about 0.002 above the model's. Both come from the converter testbenches'
reltol = 1e-3. Run at the configuration's 1e-4, the pair gave the same code at both supplies
(`make supply-pair`, doc/records/supply_pair.txt, recorded on revision 311be92 before the drivers'
inverters and the drawn ota1, and not run again since), and x1 after six cycles agrees with the model
to about 0.1 mV (doc/design_notes.md, "Model against the whole converter"). CI keeps 1e-3,
because at 1e-4 each 64-cycle conversion takes about 25 minutes of one core.

## Getting started

You need the IHP SG13G2 kit under PDK_ROOT, ngspice 45 with XSPICE and its vlnggen script,
Verilator 5, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, GNU make,
Python 3 and a C++ compiler, and the sign-off command `signoff`. The
project depends on `signoff` to judge every row. It builds nothing itself, and its last line is the
verdict: only SIGNOFF PASS is signed off, while SIGNOFF OPEN means that everything that failed is on
the pending list.

Run a 64-cycle conversion at typical (tt, 1.2 V, 25 °C):

    make typical

It builds the 64-cycle d_cosim library and the GDS of every drawn block, runs the conversion
testbench once through `signoff sim` from a copy of signoff/himtherm.toml without the rows at
other supplies (build/typical/typical.toml), and prints the code, μ, the power and the temperature
that the back-end gives for the code with the model's trim word at tt. The temperature uses the
64-cycle N_sum of 2,080, not the 3,126,250 of a 2,500-cycle conversion, so one code step is about
0.3 °C. On a fresh clone of revision f9a9b4c with an empty HOME it took 12.7 minutes and 12.6
CPU-minutes, and printed code 1102, μ = 0.52981, 14.39 µW and 26.66 °C with trim word
16. The conversion at tt in the CI run of revision 1c8ddcc, read the same way, gave code 1101,
μ = 0.52933, 14.39 µW and 26.02 °C.

Run the tests, that is the controller testbench, the back-end's Python reference tests, the
model's and the parameter generator's tests, the measurement tests, the kit's KLayout LVS of every
drawn block and `signoff run` on each configuration in signoff/ (himtherm.toml for the converter,
frontend.toml, ota1.toml and integrator1.toml for the drawn blocks), followed by the pending list:

    make test

Both commands build the d_cosim libraries of the controller and the GDS of every drawn block
from source first. The layout scripts need a Python with the klayout module, named by PYTHON_EXE.
.ci/run installs the missing build packages, finds or installs that Python module, builds what
`make typical` needs on the clean tree (`make typical-prerequisites`, which fails if a file that
the conversion testbench or a layout key names is missing), and then runs `make test`.

`make lvs-klayout` runs the kit's own KLayout LVS on every block in the Makefile's DRAWN list, next
to signoff's Magic and netgen, and fails if one does not match. A drawn block is added to DRAWN
with its script layout/BLOCK.py, which writes build/gds/BLOCK.gds, and its schematic
spice/BLOCK.sp. Draw its substrate and well ties as plain shapes, not with the kit's ntap1 and
ptap1 cells, and list any shorted dummies that the schematic leaves out in
layout/BLOCK_dummies.cdl (doc/design_notes.md, "Front-end layout").

Each testbench's measurement code, the part of its control section that turns the simulated
vectors into figures, is in its own file in benches/measure, which the testbench includes. `make
measure-tests` runs that same code on known signals with the decks in tests/measure, in a few
CPU-seconds. A test deck states what it must print in comment lines (`* expect NAME VALUE
TOLERANCE`), or that it must fail (`* expect-fail`, followed by the figures that it must not
print). A deck that fails for a known fault of a measurement is listed with its reason in
tests/measure/known_misses.txt, and is reported without failing the run.

## The real-number model

model/himtherm_model.sv has the IP's pins (clk, rst_n, code, done, trim, temperature,
temperature_done and bs) and takes the die temperature and the supply as real inputs. It holds the
controller and the back-end themselves, so its code and temperature are the logic's, and models
the analog one cycle at a time: the packet charges into C_int1 with the residual offset charge,
ota1's finite gain through the packet's capacitance on VG, integrator 2, the adder and the
comparator's threshold. It needs Verilator 5 for its real ports. It reads its parameters from a
file given as `+params=FILE`:

    verilator --binary --timing -Wno-TIMESCALEMOD -Irtl --top-module YOUR_TOP rtl/himtherm_controller.sv \
        rtl/himtherm_backend.sv model/himtherm_model.sv YOUR_TESTBENCH.sv
    ./obj_dir/VYOUR_TOP +params=model/typical.params

model/typical.params holds the typical corner. The model testbench (model/model_bench.py, run by
signoff at each corner and mismatch sample) writes a parameter file for its own corner and seed:
it simulates the packet cycles (model/charges.sp) at -40, 25 and 105 °C and 1.08 and 1.32 V, and
ota1's gain and noise (model/ota1_noise.sp), through signoff's header and netlist, and
model/himtherm_params.py turns the printed figures into the file. The model interpolates each charge
over temperature with a fit to 1, T and T·ln(T), and linearly over supply.

`+noise` adds a charge noise to every packet from a seeded generator (`+seed=N`). It is an
estimate: ngspice has no periodic noise analysis and its devices make no noise in a transient, so
model/ota1_noise.sp weights ota1's .noise spectrum in the transfer network by the 550 ns between
auto-zero and the end of the transfer, refers it through the packet's capacitance on VG, and adds
the kT/C of the packet and of VG. `+drop=offset`, `gain`, `packet` or `curvature` turns one term
off, for the error budget.

`make model-tests` runs the model's and the generator's own tests: a known ΔVBE and VBE from an
equation, which the model must read within 0.05 °C, a doubled packet and a packet of the wrong
sign, a PTAT-shifted VBE after the one-point trim, a 10% npn mismatch near μ = 0.5, two unequal
corners given in both orders, and a missing, truncated or garbled parameter file.

Records too long for CI are make targets: `make supply-pair` runs the 64-cycle conversion at tt
and 1.08 and 1.32 V at reltol = 1e-4, `make layout-png` draws doc/BLOCK_layout.png of every
drawn block from its GDS, and `make areas` prints the datasheet's table of block areas from the
drawn GDS and the schematics. After a `make test`,
`make records RUN="..."` runs the model at 1 °C steps for every corner and mismatch sample and
turns each term of the error budget off in turn, into doc/records, and `make plots RUN="..."`
draws the datasheet's plots. RUN names the run that made the data, and both write it into their
output. `make flow` runs the OpenROAD flow of the logic on its own.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; himtherm.sp is the top level |
| rtl/ | the controller, its d_cosim wrapper, the temperature back-end and the logic top |
| model/ | the real-number model, its testbench, parameter generator, charge and noise decks, the typical parameter file, the records and plot scripts, and the back-end's Python reference |
| flow/ | the OpenROAD flow of the logic top: configuration, constraints and scripts |
| layout/ | the klayout.db scripts of the drawn blocks, their picture script, the kit's KLayout LVS script, the front-end's dummies for it and the area script |
| benches/ | ngspice testbenches with their measurement code in benches/measure, and the logic bench (logic.sh) |
| tests/ | the logic testbenches (tests/logic), the back-end's vectors (tests/cases) and their generator, the back-end's reference tests, the model's tests, the planted faults (tests/faults) and the measurement tests (tests/measure) |
| signoff/ | the locked limits, the four configurations and the pending list |
| doc/ | datasheet, design review findings, design notes, the rail's recorded attempts, the model's records (doc/records) and the plots |
