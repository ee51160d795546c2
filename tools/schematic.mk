# Schematics from cell descriptions, and their xschem netlists

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
SCHEMATIC_TOOL ?= tools/schematic.py
XSCHEM_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

SCHEMATIC_SOURCES = $(wildcard xschem/source/*.cir)
SCHEMATIC_CELLS = $(notdir $(basename $(SCHEMATIC_SOURCES)))
SCHEMATIC_FILES = $(SCHEMATIC_CELLS:%=xschem/%.sch) $(SCHEMATIC_CELLS:%=xschem/%.sym)
SCHEMATIC_NETLISTS = $(SCHEMATIC_CELLS:%=build/xschem/%.spice)

# The kit's xschemrc builds paths from $PDK when it is set, so pin it to this
# kit. Our folder goes first in the library path: appended after the xschem
# devices, a cell named res or nmos would netlist as that device.
XSCHEM = PDK=ihp-sg13g2 xschem --pipe -n -s -q -x \
	--tcl 'set undo_type memory; set top_is_subckt 1; set XSCHEM_LIBRARY_PATH xschem:$$XSCHEM_LIBRARY_PATH' \
	--rcfile $(XSCHEM_RC) -o build/xschem

.PHONY: schematics netlists

schematics: $(SCHEMATIC_FILES)

netlists: $(SCHEMATIC_NETLISTS)

# All cells at once, so every X line finds its cell's pins

ifneq ($(SCHEMATIC_CELLS),)
$(SCHEMATIC_FILES) &: $(SCHEMATIC_SOURCES) $(SCHEMATIC_TOOL)
	$(PYTHON_EXE) $(SCHEMATIC_TOOL) -o xschem $(SCHEMATIC_SOURCES)
endif

# A missing symbol or schematic still exits 0, so the log and netlist are read too

build/xschem/%.spice: xschem/%.sch $(SCHEMATIC_FILES)
	mkdir -p build/xschem ~/.xschem
	rm -f $@
	$(XSCHEM) -N $*.spice $< < /dev/null > build/xschem/$*.out 2>&1 || { cat build/xschem/$*.out; exit 1; }
	if grep -E 'not found|unable to open|IS MISSING' build/xschem/$*.out $@; then rm -f $@; exit 1; fi
	grep -Eq '^\.subckt $*( |$$)' $@ || { echo "$@ holds no .subckt $*"; rm -f $@; exit 1; }
