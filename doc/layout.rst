Layout of the specified block
=============================

The cells
---------

Every cell of the specified block is drawn by one proc of layout/miccii.tcl from the primitive library, against its cell description in xschem/source, which the schematic is drawn from too.
``make cells`` builds them into build/gds, and ``signoff run signoff/miccii_inductor.toml`` judges each alone in drc, lvs and pex.

==================  ====================================================================================
cell                drawn as
==================  ====================================================================================
capacitor           the 2 pF array, 4 by 4 units of 9.08 um inside a ring of 20 dummy units, in its ring
miccii_resistors    R1 (two units in series), R2 and the pin resistor in one array with a dummy at each end
bias                eleven rows: the reference mirror, the constant-gm loop, its replicas, the cascode
                    lines, the switches, the PMOS mirror and sources, the resistors and the capacitors
buffer              nine rows: both input pairs, tails, sink, nulling resistor, cascodes, load, the output
                    device with the copy's replica, their cascodes and the compensation capacitor
copy_miccii         the 5:11 Z mirror, its cascodes, the Z source and the enable switch
conveyor_miccii     bias, buffer and copy side by side with the cancelling capacitor in a ring of its own
==================  ====================================================================================

A cell is a stack of rows (doc/primitives.rst, Rows and blocks), each in its own ring, NMOS, resistors and capacitors in substrate rings and PMOS in n-well rings.
The rows come from the cell description: each device keeps its fingers, the groups of a row take the mirror's interleaved order or the pair's ABBA order, and every matched row has a dummy at each end.
The input devices of the buffer are each drawn as two units of 4 um so that both pairs take the ABBA order.
The copy's replica of the output device moved from copy_miccii into the buffer, so that the output device and the replica form one interdigitated 5:5 mirror with their cascodes in the row above, and the first-stage output stays in one cell.
This is a move in the hierarchy alone: the conveyor's flat netlist is the same device for device.

Every other device keeps the fingers of its description.
The constant-gm loop's devices, one finger of 8 um and one of 32 um, stand in the resistors' row, which the folded resistors make about as tall.
Drawn in units of 4 um they carried 4.6% less supply at ff_hot_rcmin, and the same fingers on the schematic made the gyrator, which shares the bias, miss ring_op by 281 mV at ss_hot_rcmin and lose its operating point at fs_cold (``signoff run signoff/inductor.toml`` on a copy of the tree), so the loop stays as described.
A first layout of this change drew the bias's ratioed mirrors in units of one width, 0.5 um for the reference mirror and 0.4 um for the sink, and the conveyor bench on its extracted netlist read 120 uA of supply at ff_hot_rcmin against 137 uA on the schematic, because narrow fingers carry a different current per um.
The ratioed mirrors whose described fingers differ in width, such as the bias's reference mirror, are therefore interleaved device by device rather than unit by unit, which matches less well; sizing them in units of one width is a change of the circuit, left to the gyrator's area work (issue 24).

Cells and pictures
------------------

``make pictures`` renders each cell from its GDS with tools/picture.py (KLayout, the kit's layer colours) into doc/pictures, whose PNG files are generated and committed with that script.
Areas are those of ``signoff run signoff/miccii_inductor.toml`` on the final tree of this change, and units count each finger and dummy of the extracted netlist.

==================  ==========  =====  ===========================================
cell                area (um2)  units  picture
==================  ==========  =====  ===========================================
capacitor           2,783.6     36     doc/pictures/capacitor.png
miccii_resistors    563.63      6      doc/pictures/miccii_resistors.png
bias                6,271.8     112    doc/pictures/bias.png
buffer              3,473.7     75     doc/pictures/buffer.png
copy_miccii         2,745.3     49     doc/pictures/copy_miccii.png
conveyor_miccii     23,259      237    doc/pictures/conveyor_miccii.png
==================  ==========  =====  ===========================================

.. image:: pictures/conveyor_miccii.png

The conveyor is 190.6 by 122.0 um, and about half of it is empty: the bias is nearly twice as tall as the buffer and three times as tall as the copy, and every row of a cell is as wide as the cell's widest.
The parts sum to 12,491 um2.
Stacking the copy above the buffer, where its Z mirror would meet the replica's row, was tried with a placement above the previous cell in ``assemble`` and left out, because no one Metal4 trunk can then join the rails of both cells: neither cell's riser may pass through the other. The placement went with it.
The capacitor's dummy ring is 2.04 um deep, the least the primitive draws clean, which saved 1,684 um2 against dummies of the active units' size.

The placement of the top cell and its 15,000 um2 row are issue 18.
With the parts as they are, the block would hold the conveyor's 12,491 um2, the capacitor's 2,784 and the resistors' 564, which already exceeds the row before any packing or routing, so the cells must shrink first.

Layout budgets
--------------

The plan budgets 10 fF of wiring on each first-stage output and each inner node of the copy (design review B3).
tools/wiring.py sums a net's extracted capacitance to every other net and the substrate from the conveyor's extracted netlist (``signoff run signoff/miccii_inductor.toml``, build/signoff/miccii_inductor/netlists/conveyor_miccii.spice).

====================================  ==============  ==========
node                                  wiring (fF)     budget
====================================  ==============  ==========
a, first-stage output                 23.30           missed
m, first-stage mirror node            16.65           missed
r, the copy's diode and mirror gate   69.60           missed
ro, replica's cascode source          18.07           missed
xo, output's cascode source           15.42           missed
dn, diode's cascode source            27.26           missed
zn, Z mirror's cascode source         45.83           missed
ps, Z source's cascode source         14.91           missed
====================================  ==============  ==========

Every budget is missed.
Each terminal reaches its net's track through a stub, and each net of more than one row through a riser, so a net's wiring grows with the length of its row: the Z mirror and its cascodes are 18 units of 2.68 and 3.68 um, so r, dn and zn run the length of a 60 to 77 um row.
r also carries the 16 gates of the Z mirror, 51 um2 of gate, whose capacitance is several times its wiring, while a and m have no such load, so the misses on a and m count most.
Putting the devices on a and m at the start of each buffer row took a from 27.2 to 23.2 fF and m from 19.6 to 16.7 fF, on the row arrangement before the bias's last change, which moved neither by more than 0.1 fF.
A probe with tracks 0.6 um apart instead of 0.3 um, on an earlier row arrangement of this change, took a from 21.0 to 19.0 fF, r from 79.9 to 66.6 fF and zn from 45.8 to 30.5 fF for 11% more area, and was not kept.
Meeting 10 fF needs shorter rows for these nets, which the two-column packing that the area needs anyway would give.
What the misses cost is measured where it counts, on the block's rows with its cells extracted (below) and, with the top cell, in issue 18.

Extraction
----------

signoff extracts the cells with capacitance alone (parasitics "c").
With resistance too, the conveyor bench took 585 CPU-s at tt instead of 39, and its figures moved by at most 2%: supply 100.31 against 101.37 uA, Rx 45.35 against 44.52 Ohm, beta's bandwidth 64.46 against 65.69 MHz, Gz 0.4718 against 0.4775 uS, and the loop margins by 0.2 deg (``signoff sim`` at tt with each setting, on the final layout).
The wiring resistance of these cells, tens of Ohm, sits in series with gates and cascode nodes of kOhm and more.
The pin path of issue 18 needs its resistance, and is measured there.

The extraction factor is the CPU time of a bench with the cells extracted over the same bench on the schematic, each at tt (``signoff sim signoff/miccii_inductor.toml BENCH --corner tt`` with and without ``--schematic``).

==========  ==============  ================  ========
bench       schematic (s)   cells extracted   factor
==========  ==============  ================  ========
conveyor    15.2            39.2              2.6
zin         3.7             12.0              3.2
ringdown    28.7            28.6              1.0
enable      10.9            11.8              1.1
==========  ==============  ================  ========

ringdown and enable run the top cell, which has no layout yet, and its cells' extraction costs them little; zin also runs three conveyors of its own.
In the clean-clone CI run of this change the block's benches took 20.8 CPU-minutes, conveyor 7.5, zin 5.9, ringdown 5.4 and enable 2.0 (run folder times, tools/run_times.py).
Against the 31 CPU-minutes of the last landing, the enable bench's window fell from 400 to 30 us: the block latches in every case at every corner, which shows within 20 us (plan, CI time, step 3).

The conveyor after extraction
-----------------------------

The conveyor bench runs on conveyor_miccii's extracted netlist at all 13 corners in ``signoff run signoff/miccii_inductor.toml``, and only in that configuration; the figures are those of the clean-clone CI run of this change.
The schematic figures come from ``signoff sim signoff/miccii_inductor.toml conveyor --schematic``.
Each figure is the row's worst over the corners.

==============================  ============  =====================  =====================  ======
row                             limit         schematic              extracted              moved
==============================  ============  =====================  =====================  ======
conveyor_loop_phase_margin      >= 60 deg     59.11 ss_cold_rcmin    58.64 ff_cold_rcmin    -0.8%
conveyor_tank_phase_margin      >= 45 deg     12.55 ss_cold_rcmin    12.91 ss_cold_rcmin    +2.9%
conveyor_miccii_alpha           1.07 to 1.13  1.114 ss_cold_rcmax    1.114 ss_cold_rcmax    0.0%
conveyor_miccii_alpha_low       1.07 to 1.13  1.112 ss_cold_rcmax    1.112 ss_cold_rcmax    0.0%
conveyor_miccii_alpha_high      1.07 to 1.13  1.115 ss_cold_rcmax    1.115 ss_cold_rcmax    0.0%
alpha_phase_1m                  +-1 deg       -1.08 ff_hot_rcmin     -1.235 ff_hot_rcmin    -14.3%
alpha_phase_5m                  +-3 deg       -5.166 ff_hot_rcmin    -5.85 ff_hot_rcmin     -13.2%
alpha_bandwidth                 >= 100 MHz    28.15 ss_cold_rcmax    27.85 ss_cold_rcmax    -1.1%
beta                            0.97 to 1.00  0.9989 ff_cold_rcmax   0.9989 ff_cold_rcmax   0.0%
beta_bandwidth                  >= 45 MHz     38.37 ff_hot_rcmax     45.48 ff_hot_rcmax     +18.5%
gz                              <= 3 uS       0.6124 ss_cold_rcmin   0.6096 ss_cold_rcmin   -0.5%
rx                              <= 50 Ohm     238.1 ff_hot_rcmax     186.6 ff_hot_rcmax     -21.7%
cy                              <= 100 fF     41.06 ff_hot_rcmax     50.54 ff_hot_rcmax     +23.1%
idd_off                         <= 1 uA       1.867 ff_hot_rcmin     1.863 ff_hot_rcmin     -0.2%
idd_on                          <= 140 uA     136.7 ff_hot_rcmin     135.8 ff_hot_rcmin     -0.6%
==============================  ============  =====================  =====================  ======

No figure that the schematic meets is missed after extraction, and beta's bandwidth, missed on the schematic, is met.
Y's capacitance grew by the input pair's wiring and Rx fell, both within their budgets or further from them, and the phase of alpha, already outside its budget at ff_hot_rcmin, moved 0.15 and 0.7 deg further.

The block with its cells extracted
----------------------------------

Until the top cell has a layout, signoff runs the block's rows on its schematic with the laid-out cells extracted.
The zin bench holds Z at VREF for the operating point (doc/stability.rst, The operating point), so these figures are linearised about an equilibrium held at Z that the block leaves at every corner.
In the latched state that the block keeps, lp_model, ql and phase are missed at every corner and passive at some, so every row below stays pending.
The zin bench now reads C as the current out of the capacitor cell's bottom plate: read at the driven top plate, as before, it took in the top plate's 23.6 fF to the substrate, which in the block lands on Z and not between Z and Y, and lp_model read 0.8976 at ss_hot_rcmin against the 0.9 limit.
Each figure is the row's worst over 13 corners or 30 samples, from ``signoff sim signoff/miccii_inductor.toml zin --schematic`` and from ``signoff run signoff/miccii_inductor.toml`` in the clean-clone CI run of this change.

========  ============  ==========================  ==========================
row       limit         schematic, Z held           cells extracted, Z held
========  ============  ==========================  ==========================
lp_model  0.9 to 1.1    0.9258 ff_hot_rcmax         0.9168 ss_hot_rcmin
rp        >= 0          32.99 kOhm ss_cold_rcmin    33.30 kOhm ss_cold_rcmin
ql        >= 5          9.575 ss_cold_rcmax         9.706 ss_cold_rcmax
mc_rp     >= 0          44.67 kOhm sample 20        44.24 kOhm sample 15
mc_ql     >= 5          9.841 sample 20             9.995 sample 18
phase     >= 60 deg     62.46 ff_cold_rcmin         62.61 ff_cold_rcmin
passive   <= 90 deg     88.47 ff_hot_rcmax          87.42 ff_hot_rcmax
========  ============  ==========================  ==========================

About the held equilibrium lp_model comes closest to its limit, 0.017 from it at ss_hot_rcmin, where the cells' wiring lowers the block's Lp by about 1% against the model.
The mismatch samples draw one deviation a device, so once the cells are extracted each finger and dummy takes its own draw, and a change in a cell's device list reorders them: adding the two dummies of the bias's resistor array moved single samples of mc_rp by up to 36%, while the worst moved from 45.2 to 44.2 kOhm.

What is left
------------

The top cell, its area row, the rows after its extraction and the four layout faults are issue 18.
The cells above miss every wiring budget and pack into twice their parts' area.
The bias's resistors stay in the bias cell, in an array of their own with a dummy at each end, rather than in the block's resistor array, because the conveyor is a cell of its own that the benches instantiate seven times, and the block's array sits outside it.
The ratioed mirrors whose described fingers differ in width are interleaved device by device.
