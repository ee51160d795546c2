# Grounded simulated inductor and its layout primitives, SG13G2.

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)

export OMP_NUM_THREADS = 1

.PHONY: all layout cells pictures benches draw attempts wake-attempts wake-study latch-check check-rings signoff signoff-primitives signoff-inductor signoff-miccii test test-own clean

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

# Cells of the specified block, drawn from the primitive library against
# their cell descriptions

MICCII_CELLS = capacitor miccii_resistors bias buffer copy_miccii conveyor_miccii

cells: build/miccii.done

build/miccii.done: lib/*.tcl lib/extblock.py layout/miccii.tcl $(wildcard xschem/source/*.cir)
	mkdir -p build/mag build/gds build/netlist
	$(MAGIC) layout/miccii.tcl > build/miccii.out 2>&1 || { tail -40 build/miccii.out; exit 1; }
	for cell in $(MICCII_CELLS); do $(PYTHON_EXE) lib/extblock.py build/gds/$$cell.gds build/gds/$$cell.gds || exit 1; done
	touch $@

# Pictures of the cells for doc/layout.rst

pictures: cells
	mkdir -p doc/pictures
	for cell in $(MICCII_CELLS); do $(PYTHON_EXE) tools/picture.py build/gds/$$cell.gds doc/pictures/$$cell.png || exit 1; done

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
# its ringdown bench; wake-attempts the seven against the gyrator's limit
# cycle with 10 pF at X and after an overload, with the wake bench. A
# corner whose transient does not converge is printed as not measured.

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

# Wake study of the gyrator on the schematic at every corner: EN rising with
# X precharged to 0, 0.3, 0.9 and 1.2 V with each load at X, and EN dropped
# and raised again in a ring, a deck for each load. A study, not part of the
# sign-off: a case that does not return is listed with its figures in
# build/wake_study.rst, and the target fails only where a run failed or a
# figure is missing.

WAKE_BENCHES = wake_open wake_10p wake_100p wake_1n
WAKE_DECKS = $(WAKE_BENCHES:%=benches/gyrator/%.spice)

$(WAKE_DECKS) &: tools/wake_bench.py
	$(PYTHON_EXE) tools/wake_bench.py -o benches/gyrator

wake-study: netlists $(WAKE_DECKS)
	mkdir -p build
	signoff sim signoff/inductor.toml $(WAKE_BENCHES) --schematic --samples 0 --out build/wake_study > build/wake_study.out 2>&1; \
	status=$$?; \
	$(PYTHON_EXE) tools/wake_table.py build/wake_study/spec > build/wake_study.rst || status=1; \
	cat build/wake_study.rst; \
	if [ $$status -ne 0 ]; then tail -n 30 build/wake_study.out; echo "wake study: a run failed or a figure is missing"; exit 1; fi

# The gyrator's ringdown bench at tt alone, for the planted latching fault:
# prints "ring_op missed at tt" and fails when the row is missed, and fails
# with another message when the row was not judged at all.

latch-check: netlists
	mkdir -p build
	signoff sim signoff/inductor.toml ringdown --schematic --corner tt --samples 0 --out build/latch_check > build/latch_check.out 2>&1; \
	if grep -q '^row ring_op, met on the schematic' build/latch_check.out; then echo "ring_op met at tt"; \
	elif grep -q '^row ring_op, missed on the schematic' build/latch_check.out; then echo "ring_op missed at tt"; exit 1; \
	else tail -n 20 build/latch_check.out; echo "latch check: ring_op was not judged"; exit 2; fi

# Our ring enclosure check on every sample cell and every cell of the
# specified block

SAMPLE_GDS = $(filter-out %_ring.gds %_core.gds %_hierarchy.gds build/gds/draw_% $(MICCII_CELLS:%=build/gds/%.gds),$(wildcard build/gds/*.gds))

check-rings: layout cells
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) tools/check_rings.py $(SAMPLE_GDS) $(MICCII_CELLS:%=build/gds/%.gds)

# Sign-off

signoff: signoff-primitives signoff-inductor signoff-miccii

signoff-primitives: layout
	signoff run signoff/primitives.toml

signoff-inductor: layout netlists
	signoff run signoff/inductor.toml

signoff-miccii: layout cells netlists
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
