# Grounded simulated inductor and its layout primitives, SG13G2.

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)

export OMP_NUM_THREADS = 1

.PHONY: all layout benches draw attempts wake-attempts check-rings signoff signoff-primitives signoff-inductor signoff-miccii test test-own clean

all: signoff

include tools/schematic.mk tools/headroom.mk

# Layout of the primitive sample cells

layout: build/samples.done

LAYOUT_SCRIPTS = layout/samples.tcl layout/pair.tcl layout/resistors.tcl layout/capacitors.tcl layout/sweep.tcl

build/samples.done: lib/*.tcl lib/extblock.py $(LAYOUT_SCRIPTS)
	mkdir -p build/mag build/gds build/netlist
	for script in $(LAYOUT_SCRIPTS); do \
	    $(MAGIC) $$script > build/$$(basename $$script .tcl).out 2>&1 || { tail -40 build/$$(basename $$script .tcl).out; exit 1; }; \
	done
	for gds in build/gds/*.gds; do $(PYTHON_EXE) lib/extblock.py $$gds $$gds || exit 1; done
	touch $@

# Enable benches, written from the tables in tools/enable_bench.py

benches: benches/gyrator/enable.spice benches/miccii/enable.spice

benches/gyrator/enable.spice benches/miccii/enable.spice &: tools/enable_bench.py
	$(PYTHON_EXE) tools/enable_bench.py -o benches

# Random draw of accepted sizes, judged in drc, lvs and pex: a score, not
# part of the sign-off. SEED picks the draw.

SEED ?= 1

draw: layout
	SEED=$(SEED) $(MAGIC) layout/draw.tcl > build/draw.out 2>&1 || { tail -40 build/draw.out; exit 1; }
	for gds in build/gds/draw_*.gds; do $(PYTHON_EXE) lib/extblock.py $$gds $$gds || exit 1; done
	signoff run build/draw.toml --only drc,lvs,pex

# Recorded attempts, each a patch applied to a copy of the tree with one
# bench at every corner on the schematic: a study, not part of the
# sign-off. attempts holds the three to stabilise the specified block, with
# its ringdown bench; wake-attempts the four against the gyrator's limit
# cycle with 10 pF at X, with the wake bench. A corner whose transient does
# not converge is printed as not measured.

attempts: ATTEMPTS = $(wildcard analysis/attempts/*.patch)
attempts: ATTEMPT_CONFIG = signoff/miccii_inductor.toml
attempts: ATTEMPT_BENCH = ringdown
wake-attempts: ATTEMPTS = $(wildcard analysis/wake/*.patch)
wake-attempts: ATTEMPT_CONFIG = signoff/inductor.toml
wake-attempts: ATTEMPT_BENCH = wake

attempts wake-attempts: netlists
	for patch in $(ATTEMPTS); do \
	    name=$$(basename $$patch .patch); copy=build/attempts/$$name; \
	    rm -rf $$copy; mkdir -p $$copy; \
	    git ls-files --cached --others --exclude-standard | grep -v '^build/' | tar -cf - -T - | tar -xf - -C $$copy; \
	    ( cd $$copy && patch -p1 -s < ../../../$$patch && $(MAKE) -s netlists > netlists.out 2>&1 ) \
	      || { echo "attempt $$name: the patch or its netlists failed"; exit 1; }; \
	    ( cd $$copy && signoff sim $(ATTEMPT_CONFIG) $(ATTEMPT_BENCH) --schematic --samples 0 > bench.out 2>&1 ) \
	      || echo "attempt $$name: some runs gave no value"; \
	    echo "attempt $$name:"; grep -E '^(row|$(ATTEMPT_BENCH) )' $$copy/bench.out; \
	done

# Our ring enclosure check on every sample cell

SAMPLE_GDS = $(filter-out %_ring.gds %_core.gds %_hierarchy.gds build/gds/draw_%,$(wildcard build/gds/*.gds))

check-rings: layout
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) tools/check_rings.py $(SAMPLE_GDS)

# Sign-off

signoff: signoff-primitives signoff-inductor signoff-miccii

signoff-primitives: layout
	signoff run signoff/primitives.toml

signoff-inductor: layout netlists
	signoff run signoff/inductor.toml

signoff-miccii: layout netlists
	signoff run signoff/miccii_inductor.toml

# Own tests, then everything

test-own: layout check-rings netlists
	tclsh tests/primitives.test
	tclsh tests/model.test
	python3 -m pytest -q tests

test: test-own
	$(MAKE) all

clean:
	rm -rf build
