# ==============================================================================
# Makefile          build, test and sign-off of cuttap
# ==============================================================================

PYTHON ?= python3
CUTTAP := $(PYTHON) -m cuttap

.PHONY: all size mux top netlist tile symbols layout-check test signoff update crossings resistor-tc clean

all: netlist tile symbols

# ------------------------------------------------------------------------------
# Sizing from the specification
# ------------------------------------------------------------------------------

# Rewrites the committed sizing file and netlist. The tests check that the
# committed sizing file is what this writes.
size:
	$(CUTTAP) size specs/ref3tap.toml

mux:
	$(CUTTAP) mux --inputs 3 --vin 0.2:2.0 --vdd 2.5:5.5 --tmax 125

top:
	$(CUTTAP) top

# ------------------------------------------------------------------------------
# Views built from the sizing file
# ------------------------------------------------------------------------------

netlist:
	$(CUTTAP) netlist ref3tap --out build/netlist/ref3tap.spice
	$(CUTTAP) netlist tapmux3 --out build/netlist/tapmux3.spice
	$(CUTTAP) netlist cuttap_top --out build/netlist/cuttap_top.spice

tile:
	$(CUTTAP) tile ref3tap
	$(CUTTAP) tile tapmux3

symbols:
	$(CUTTAP) symbol ref3tap --out build/views/ref3tap.sym
	$(CUTTAP) symbol tapmux3 --out build/views/tapmux3.sym
	$(CUTTAP) symbol cuttap_top --out build/views/cuttap_top.sym

# The committed netlists and symbols are the hand-over copies. Sign-off
# checks that they equal the ones built from the sizing files.
update:
	$(CUTTAP) netlist ref3tap
	$(CUTTAP) netlist tapmux3
	$(CUTTAP) netlist cuttap_top
	$(CUTTAP) symbol ref3tap
	$(CUTTAP) symbol tapmux3
	$(CUTTAP) symbol cuttap_top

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
	$(MAKE) top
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
