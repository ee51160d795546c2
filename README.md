# Grounded simulated inductor on SG13G2

A grounded inductor of 0.8 mH for 1.2 V sensor front ends on the open IHP SG13G2 kit, L = C/G^2 with G in rppd and C in cap_cmim. Two blocks are built to one specification: inductor, the delivered gyrator of two conveyors, and miccii_inductor, the specified single MICCII-. The layout is drawn from our own Magic Tcl library of parameterised primitives in lib/.

## Commands

| command | does |
|---|---|
| `make` | builds every layout, netlist and view from source and signs off every block |
| `make test` | runs our own tests and then `make` |
| `make cells` | draws the specified block's cells from layout/miccii.tcl into build/gds |
| `make pictures` | renders those cells from their GDS into doc/pictures |
| `make headroom` | prints VDS - VDSAT of every conveyor device at the extreme corners |
| `make benches` | writes both enable benches from the case and branch tables in tools/enable_bench.py |
| `make attempts` | applies each recorded attempt to stabilise the specified block to a copy of the tree and runs its ringdown bench |
| `make wake-attempts` | the same for the recorded attempts against the gyrator's limit cycle with 10 pF at X and after an overload, with its wake bench |
| `make wake-study` | runs the gyrator's wake study at every corner, EN rising from four precharges of X and EN dropped in a ring with each load, and prints which cases return |
| `make latch-check` | runs the gyrator's ringdown bench at tt alone and fails when ring_op is missed, the check of the planted latching fault |
| `make draw SEED=N` | draws random accepted primitive sizes and runs drc, lvs and pex on them, a score only |

CI runs `.ci/run`, which installs what the build uses and calls `make test`.

## Tools

The build needs Magic 8.3, ngspice, xschem 3.4, KLayout with its Python module (`$PYTHON_EXE`), tclsh with tcltest, Python 3 with the packages in requirements.txt, and the sign-off command `signoff`, which the project uses and does not contain. The kit is found under `$PDK_ROOT`.

`signoff run signoff/primitives.toml`, `signoff run signoff/inductor.toml` and `signoff run signoff/miccii_inductor.toml` judge the three configurations. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the one list of what is not met or not built yet.

## Layout

| folder | holds |
|---|---|
| lib/ | the primitive library, a Tcl package for Magic, and the EXTBlock pass for rppd |
| layout/ | scripts that build the primitive samples and the block cells from the library |
| xschem/ | schematics and symbols, written by tools/schematic.py from the cell descriptions in xschem/source/ |
| benches/ | ngspice decks for sign-off and their post script |
| analysis/ | the hand analysis, the stability study and the Tcl model |
| tools/ | our own layout checks, the wiring and run time readers, the cell pictures, the schematic writer, the enable bench writer and the settle tables |
| signoff/ | configurations, the copied limits and the pending list |
| doc/ | the primitives, the conveyor, the block layout, the analysis, the stability study and the design review table |
| tests/ | own tests, with cases/ for inputs we write and fixtures/ for files taken from elsewhere |

Everything under build/ is made by `make`. The files signoff/*.limits.toml are copies of the specification and are never edited.
