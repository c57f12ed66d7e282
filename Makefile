# ==============================================================================
# Makefile          build, test and sign-off of cuttap
# ==============================================================================

PYTHON ?= python3
CUTTAP := $(PYTHON) -m cuttap

.PHONY: all size mux netlist tile layout-check test signoff update crossings resistor-tc clean

all: netlist tile

# ------------------------------------------------------------------------------
# Sizing from the specification
# ------------------------------------------------------------------------------

# Rewrites the committed sizing file and netlist. The tests check that the
# committed sizing file is what this writes.
size:
	$(CUTTAP) size specs/ref3tap.toml

mux:
	$(CUTTAP) mux --inputs 3 --vin 0.2:2.0 --vdd 2.5:5.5 --tmax 125

# ------------------------------------------------------------------------------
# Views built from the sizing file
# ------------------------------------------------------------------------------

netlist:
	$(CUTTAP) netlist ref3tap --out build/netlist/ref3tap.spice
	$(CUTTAP) netlist tapmux3 --out build/netlist/tapmux3.spice

tile:
	$(CUTTAP) tile ref3tap
	$(CUTTAP) tile tapmux3

# The committed netlist is the hand-over copy. Sign-off checks that it equals
# the one built from the sizing file.
update:
	$(CUTTAP) netlist ref3tap
	$(CUTTAP) netlist tapmux3

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

layout-check:
	$(CUTTAP) layout-check ref3tap

test:
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q pytest
	$(PYTHON) -m pytest -q

signoff:
	$(MAKE) size
	$(MAKE) mux
	$(MAKE) all
	signoff run signoff/ref3tap.toml

# ------------------------------------------------------------------------------
# Studies outside CI
# ------------------------------------------------------------------------------
# Both read the extracted netlists that sign-off leaves behind; a run of
# signoff sim on dcop and mux_ron leaves both cells' in its own folder.

NETLISTS ?= build/signoff/ref3tap/netlists
JOBS     ?= 4

crossings:
	$(PYTHON) studies/crossings.py --netlists $(NETLISTS) -j $(JOBS)

resistor-tc:
	$(PYTHON) studies/resistor_tc.py --netlists $(NETLISTS) -j $(JOBS)

clean:
	rm -rf build
