# Livquad build and verification

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: test unit signoff sim bench lock clean layout rules extracted model rtl flow

test: model unit rules signoff

# MEASUREMENT SCRIPTS
unit: model
	tclsh tests/measure_test.tcl
	tclsh tests/trim_test.tcl
	tclsh tests/range_test.tcl
	tclsh tests/merge_test.tcl
	tclsh tests/model_test.tcl
	tclsh tests/meter/meter_test.tcl
	tclsh tests/testmode_test.tcl
	tclsh tests/records_test.tcl

# SIGN-OFF ON EVERY CONFIGURATION
# The pending list is printed whatever the verdict, and the verdict sets the exit code.
signoff: extracted rtl model
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "Pending (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# WHOLE CIRCUIT AT ONE CORNER
sim:
	signoff sim signoff/livquad.toml osc --corner $(CORNER)
	@cat build/signoff/livquad.sim.osc/spec/table.md

bench:
	signoff sim signoff/livquad.toml $(BENCH) --corner $(CORNER)

lock:
	signoff lock

# DRAWN CORE
layout:
	$(PYTHON_EXE) layout/vdiba.py

# Magic's netlist has one transistor for every finger, which tripled the cost of a
# whole-circuit run. This copy merges parallel fingers and keeps every extracted capacitor,
# and the whole-circuit runs use it.
extracted: layout
	signoff extract signoff/vdiba.toml vdiba
	tclsh scripts/merge_fingers.tcl build/extracted/vdiba.spice build/extracted/vdiba_merged.spice

# BEHAVIOURAL MODEL
model:
	mkdir -p build/model
	openvaf model/livquad.va -o build/model/livquad.osdi

rules: layout
	$(PYTHON_EXE) layout/rules.py build/gds/vdiba.gds
	$(PYTHON_EXE) tests/rules_test.py

# METER LOGIC
# The benches compile the RTL in their own run folders, so this only lints it.
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/livquad_meter.vvp rtl/livquad_meter.sv
	yosys -q -p "read_slang rtl/livquad_meter.sv; hierarchy -check -top livquad_meter; proc; check -assert"

flow:
	tclsh scripts/flow.tcl

# PLOTS
# The plots run their own simulations through signoff into build/plots, and are not part
# of make test.
.PHONY: plots
plots: extracted model
	@command -v gnuplot > /dev/null || \
		{ apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; } || \
		{ echo "make plots: gnuplot is missing and apt-get could not install gnuplot-nox" >&2; exit 1; }
	tclsh tests/plots_test.tcl
	tclsh scripts/plots.tcl
	$(PYTHON_EXE) layout/picture.py build/gds/vdiba.gds doc/vdiba_layout.png

# RECORDS
# Runs too long for CI, at RECORD_CORNER. Each run is written to doc/records whether it
# passed or not, and the target fails after the last record if any run failed.
RECORD_CORNER ?= tt
RECORDS := sweep spectrum

.PHONY: records
records: extracted model
	@mkdir -p build/records; status=0; \
	for bench in $(RECORDS); do \
		run=build/records/$${bench}_$(RECORD_CORNER); \
		{ signoff sim benches/records.toml $$bench --corner $(RECORD_CORNER) --out $$run; \
			echo "exit $$?"; } 2>&1 | tee $$run.log; \
		tclsh scripts/records.tcl record $$bench $$run $(RECORD_CORNER) || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
