# himtherm build and checks

SHELL := /bin/bash
CONFIG := signoff/himtherm.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim logic backend-reference model model-tests constants records plots typical typical-prerequisites test clean layout layout-png lvs-klayout supply-pair flow measure-tests areas

all: cosim logic model layout

# ---- controller and back-end (rtl) ----
# Targets: cosim (the d_cosim libraries the decks load), logic (the lint and the controller's
# testbench) and backend-reference (the back-end's Python reference and its vectors).

# The wrapper goes first, because vlnggen names the library after the first .v source.
RTL := rtl/himtherm_cosim.v rtl/himtherm_controller.sv
LOGIC := rtl/himtherm_digital.sv rtl/himtherm_controller.sv rtl/himtherm_backend.sv
N_CONV_short := 64
N_CONV_full := 2500

# The 64-cycle build parks for one cycle after reset instead of 32. Its testbenches start from
# an operating point in which the driver rail has already settled, and the long park would cost
# about two CPU-minutes a run. The rail's own testbench shows the start-up from power-up.
N_PARK_short := 1
N_PARK_full := 32

cosim: build/cosim/short/himtherm_cosim.so build/cosim/full/himtherm_cosim.so

# Build each library in its own folder, then check that d_cosim lists out_high before out_low.

build/cosim/%/himtherm_cosim.so: $(RTL)
	rm -rf $(@D)
	mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- -j 1 --x-initial-edge --top-module himtherm_cosim -GN_CONV=$(N_CONV_$*) -GN_PARK=$(N_PARK_$*) \
		$(abspath $(RTL))
	test -f $@
	test "$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' $(@D)/himtherm_cosim_obj_dir/outputs.h)" \
		= "$$(printf 'out_high\nout_low')"

logic: build/logic/controller_tb.vvp
	verilator --lint-only -Wall --top-module himtherm_cosim $(RTL)
	verilator --lint-only -Wall -Irtl --top-module himtherm_digital $(LOGIC)
	cd build/logic && vvp -n controller_tb.vvp

build/logic/controller_tb.vvp: tests/logic/controller_tb.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s controller_tb -o $@ $^

backend-reference:
	python3 tests/test_backend.py

# ---- real-number model ----
# Targets: model (the model's Verilator testbench, which the model and agreement testbenches
# run), model-tests (the parameter generator's and the model's own tests) and constants (A and B
# of the back-end from the typical run's parameter file, then the back-end's vectors again).
MODEL_SOURCES := rtl/himtherm_controller.sv rtl/himtherm_backend.sv model/himtherm_model.sv model/model_tb.sv

model: build/model/model_tb

build/model/model_tb: $(MODEL_SOURCES) rtl/himtherm_backend_constants.svh
	rm -rf build/model
	mkdir -p build/model
	verilator --binary --timing -j 1 -Wno-TIMESCALEMOD -Irtl --top-module model_tb \
		-Mdir build/model/obj -o ../model_tb $(MODEL_SOURCES)

model-tests: model
	python3 tests/test_model.py

constants:
	python3 model/himtherm_params.py constants model/typical.params --out rtl/himtherm_backend_constants.svh
	python3 tests/make_backend_vectors.py

# ---- records and plots ----
# Targets: records (the model's error after trim at 1 °C steps for every corner and mismatch
# sample, its error budget and one whole conversion, from the parameter files of the last signoff
# run) and plots (the datasheet's figures). RUN names the run that made build/signoff/himtherm, for
# example RUN="CI on revision 1234abc"; the records and plots carry it.
SIGNOFF_RUN := build/signoff/himtherm/spec

records: model
	python3 model/records.py $(SIGNOFF_RUN)/model --out doc/records --run "$(RUN)"

plots:
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 model/plots.py --records doc/records/error_after_trim.csv --model $(SIGNOFF_RUN)/model \
		--agreement $(SIGNOFF_RUN)/agreement --ota1 $(SIGNOFF_RUN)/ota1/tt/ota1_loop.txt --run "$(RUN)"

# ---- converter ----
# The 64-cycle conversion at tt, 1.2 V and 25 °C, read through the back-end. It runs from a copy
# of the configuration without the rows at other supplies, so that signoff sim runs it once.
TYPICAL := build/typical

typical-prerequisites: build/cosim/short/himtherm_cosim.so layout
	python3 benches/typical.py config $(CONFIG) --out $(TYPICAL)/typical.toml
	python3 benches/typical.py check $(TYPICAL)/typical.toml

typical: typical-prerequisites
	rm -rf $(TYPICAL)/signoff
	@echo "Running one 64-cycle conversion at tt, 1.2 V and 25 °C (about 10 to 15 CPU-minutes)"
	set -o pipefail; TIMEFORMAT="conversion: %0R s elapsed, %0U s of CPU"; \
	time signoff sim $(TYPICAL)/typical.toml conversion --corner tt --samples 0 --out $(TYPICAL)/signoff \
		2>&1 | tee $(TYPICAL)/sim.log
	python3 benches/typical.py report $(TYPICAL)/signoff

# The supply pair: the 64-cycle conversion at tt, 1.08 and 1.32 V, whose codes must lie within one
# step of each other (design review R22). It runs a copy of the conversion testbench at the
# configuration's reltol = 1e-4, because the testbench's own 1e-3 moves x1 by about 0.1 mV a
# cycle, and writes build/supply_pair/pair.log. It takes about 35 minutes on two cores.
supply-pair: cosim layout
	rm -rf build/supply_pair
	mkdir -p build/supply_pair
	sed '/^option reltol=1e-3$$/d' benches/conversion.sp > build/supply_pair/conversion.sp
	sed 's|^deck = "benches/conversion.sp"$$|deck = "build/supply_pair/conversion.sp"|' $(CONFIG) \
		> build/supply_pair/pair.toml
	grep -q 'build/supply_pair/conversion.sp' build/supply_pair/pair.toml
	set -o pipefail; \
	signoff sim build/supply_pair/pair.toml conversion --corner tt --samples 0 --at vdd=1.08,1.32 \
		--out build/supply_pair/signoff 2>&1 | tee build/supply_pair/pair.log
	grep -h '^code = ' build/supply_pair/signoff/spec/conversion/*/run.log

# ---- drawn blocks ----
# Targets: layout (build/gds/BLOCK.gds for every drawn block), layout-png
# (doc/BLOCK_layout.png) and lvs-klayout (the kit's own KLayout LVS of every drawn block, next
# to signoff's Magic and netgen). Each drawn block has its script layout/BLOCK.py and its
# schematic spice/BLOCK.sp.
DRAWN := frontend ota1 integrator1
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	mkdir -p build/gds
	for block in $(DRAWN); do \
		KLAYOUT_PATH=$(KIT_KLAYOUT) $(PYTHON_EXE) layout/$$block.py build/gds/$$block.gds || exit 1; \
	done

layout-png: layout
	klayout -zz -r layout/frontend_png.py
	GDS=build/gds/ota1.gds PNG=doc/ota1_layout.png SIZE=1200 HEIGHT=400 klayout -zz -r layout/frontend_png.py
	GDS=build/gds/integrator1.gds PNG=doc/integrator1_layout.png klayout -zz -r layout/frontend_png.py

# Run every block, then fail if any of them does not match.
lvs-klayout: layout
	rm -rf build/lvs_klayout
	@status=0; \
	for block in $(DRAWN); do \
		echo "== kit LVS of $$block"; \
		$(PYTHON_EXE) layout/kit_lvs.py $$block || status=1; \
	done; \
	exit $$status

# ---- block areas ----
# The datasheet's area table: drawn blocks from their GDS in build/gds, the others estimated from
# their devices in spice/ with a layout factor taken from the drawn blocks.
areas: layout
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(PYTHON_EXE) layout/areas.py

# ---- digital layout ----
# The OpenROAD flow of himtherm_digital into build/flow. FLOW_SOURCES can replace its sources.
flow:
	bash flow/run.sh

# ---- testbench measurements ----
# Each testbench's measurement code (benches/measure) run on known signals by the decks in
# tests/measure, in a few CPU-seconds.
measure-tests:
	python3 tests/run_measure_tests.py

# Run every configuration in signoff/, then print the open items. The drawn blocks' configurations
# run beside the converter's, each into its own log, so that they fill the cores that the
# converter's last long runs leave idle. A failed configuration still lets the others run, and
# fails the target at the end.
BLOCK_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

test: all backend-reference model-tests measure-tests lvs-klayout
	@status=0; \
	mkdir -p build/test; \
	for config in $(BLOCK_CONFIGS); do \
		log=build/test/$$(basename $$config .toml).log; \
		echo "== signoff run $$config, into $$log"; \
		(signoff run $$config > $$log 2>&1; echo $$? > $$log.status) & \
	done; \
	echo "== signoff run $(CONFIG)"; \
	signoff run $(CONFIG) || status=1; \
	wait; \
	for config in $(BLOCK_CONFIGS); do \
		log=build/test/$$(basename $$config .toml).log; \
		echo "== signoff run $$config"; \
		cat $$log; \
		[ "$$(cat $$log.status 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed"; status=1; }; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build/test build/cosim build/logic build/model build/signoff build/gds build/lvs_klayout build/flow build/typical
