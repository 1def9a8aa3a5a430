# Livquad build and verification

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: test unit signoff sim bench lock clean layout rules extracted

test: unit rules signoff

# MEASUREMENT SCRIPTS
unit:
	tclsh tests/measure_test.tcl
	tclsh tests/trim_test.tcl
	tclsh tests/range_test.tcl
	tclsh tests/merge_test.tcl

# SIGN-OFF ON EVERY CONFIGURATION
# The pending list is printed whatever the verdict, and the verdict sets the exit code.
signoff: extracted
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

rules: layout
	$(PYTHON_EXE) layout/rules.py build/gds/vdiba.gds
	$(PYTHON_EXE) tests/rules_test.py

clean:
	rm -rf build
