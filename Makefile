# Grounded simulated inductor and its layout primitives, SG13G2.

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)

export OMP_NUM_THREADS = 1

.PHONY: all layout check-rings signoff signoff-primitives signoff-inductor test test-own clean

all: signoff

# Layout of the primitive sample cells

layout: build/samples.done

LAYOUT_SCRIPTS = layout/samples.tcl layout/pair.tcl layout/resistors.tcl layout/capacitors.tcl

build/samples.done: lib/*.tcl lib/extblock.py $(LAYOUT_SCRIPTS)
	mkdir -p build/mag build/gds build/netlist
	for script in $(LAYOUT_SCRIPTS); do \
	    $(MAGIC) $$script > build/$$(basename $$script .tcl).out 2>&1 || { tail -40 build/$$(basename $$script .tcl).out; exit 1; }; \
	done
	for gds in build/gds/*.gds; do $(PYTHON_EXE) lib/extblock.py $$gds $$gds || exit 1; done
	touch $@

# Our ring enclosure check on every sample cell

SAMPLE_GDS = $(filter-out %_ring.gds %_core.gds %_hierarchy.gds,$(wildcard build/gds/*.gds))

check-rings: layout
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) tools/check_rings.py $(SAMPLE_GDS)

# Sign-off

signoff: signoff-primitives signoff-inductor

signoff-primitives: layout
	signoff run signoff/primitives.toml

signoff-inductor: layout
	signoff run signoff/inductor.toml

# Own tests, then everything

test-own: layout check-rings
	tclsh tests/primitives.test
	tclsh tests/model.test
	python3 -m pytest -q tests

test: test-own
	$(MAKE) all

clean:
	rm -rf build
