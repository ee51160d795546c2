Layout primitives
=================

The library
-----------

lib/ holds the Tcl package ``primitives``, which Magic 8.3 loads with the kit's magicrc (``magic -dnull -noconsole``).
Each primitive is one proc that draws its cell from parameters through the kit's Magic device generators, saves it under build/mag, and writes its SPICE netlist to build/netlist with one instance per unit and no m=.
The same netlist writer checks every device record: a known model, the model's terminal count, sizes present and positive, net names, no repeated device and no port that reaches no device.

==================  =========================================================  ===================================================
proc                draws                                                      parameters
==================  =========================================================  ===================================================
device              one sg13_lv_nmos, sg13_lv_pmos, rppd or cap_cmim           type, name, position, w, l and the generator's keys
mirror              ratioed mirror, interdigitated, dummies at both ends       type, w, l, input, output, dummies, cascode
pair                common-centroid pair in ABBA rows, dummies at both ends    type, w, l, units per side, rows, dummies
resistors           rppd units in a row, series or parallel per resistor       w, l, dummies, a list of resistors
capacitors          square cap_cmim units inside a ring of dummy units         w, rows, columns, dummy
substrate_ring      closed p+ tap ring on Metal1                               inner box, width, net
nwell_ring          closed n+ tap ring in n-well                               inner box, width, net, fill
enclose             a primitive inside its ring, flattened, ports labelled     the primitive's result, clearance, ring width
row                 units of any of the four devices side by side, each        units, body net, gap
                    terminal on a Metal2 track of its net
block               rows in their rings, joined by Metal3 risers, flattened    rows, ports, ground, supply, clearance, ring width
assemble            blocks side by side, joined by Metal4 trunks, flattened    blocks with their nets, ports
==================  =========================================================  ===================================================

The kit's traps are handled once.
rppd gets bar 0 (CntB.h1) and no generator guard ring, and lib/extblock.py adds EXTBlock (111/0) over every rppd in the GDS after Magic writes it.
Via stacks get a Metal2 landing of 0.30 by 0.50 um (M2.d), and the resistor array draws its own vias on Metal2 tracks instead of the generator's.
cap_cmim refuses guard 1, which would make it a cap_rfcmim.

Accepted sizes
--------------

Each proc checks its arguments before it draws, and refuses a size it cannot draw clean with an error that names the limit.
The lower limits of w and l are the kit generators' own, except the MOS unit width, where the generator widens the diffusion around the contacts below 0.30 um and moves the gate pad, which the unit geometry does not follow.

==============  ===============  ===========================================  ==================================================
proc            parameter        accepted                                     refused with
==============  ===============  ===========================================  ==================================================
device          w (MOS)          0.15 um and up                               the kit's sg13_lv_nmos or sg13_lv_pmos limit
device          l (MOS)          0.13 um and up                               the kit's limit
device          w, l (rppd)      0.5 um and up                                the kit's rppd limit
device          w, l (cap_cmim)  2.0 to 30 um                                 the kit's cap_cmim limit
device          guard            0 for cap_cmim                               "becomes a cap_rfcmim"
mirror, pair    type             sg13_lv_nmos or sg13_lv_pmos                 the type named
mirror, pair    w                0.30 um and up                               the generator's contact width
mirror, pair    l                0.13 um and up                               the kit's limit
mirror, pair    dummies          a whole number from 0                        "non-negative integer"
mirror          input, output    whole numbers from 1                         "positive integer"
mirror          cascode          a Tcl boolean                                Tcl's own error
pair            units, rows      whole numbers from 1, units divisible by     the count that does not divide or pair
                                 rows, an even row count where units per
                                 row is odd
resistors       w, l             0.5 um and up, for the row and for each      the kit's rppd limit
                                 resistor of its own size
resistors       dummies          a whole number from 0, and a matched row     "dummies need a matched row"
                                 when it is above 0
resistors       resistors        a non-empty list of name, units (from 1),    the entry and the key at fault
                                 connect (series or parallel), and w with l
                                 or neither
capacitors      w, l             square, 2.3 to 30 um on a 0.01 um grid       the range or the grid
capacitors      rows, columns    whole numbers from 1                         "positive integer"
capacitors      dummy            2.04 um to w on a 0.01 um grid, default w    the limit or the grid
substrate_ring  inner box        four numbers, x2 above x1 and y2 above y1    "empty" or "non-number"
nwell_ring      width            0.30 um and up, a contact row                "below the 0.30 um a contact row needs"
==============  ===============  ===========================================  ==================================================

No upper limit is set on a MOS unit or an rppd unit.
The largest drawn in a signed-off sample is a MOS unit of w 4 and l 2 and an rppd of w 3.
Within these ranges the drawn spacing follows the rules at every size.
A dummy's drain, gate and source are tied by one Metal1 box over the whole unit.
Via squares on a drain or source stripe are lowered below w/2 where the unit is too narrow for them to clear the gate pad.
The pair's gate vias, and the cascode mirror's lower gate via, stand over the source stripe, where they clear the drain's via at every l, and a cascode input column takes its drain and gate on one Metal3 riser.
Dummy columns of a cascode mirror get no link vias.
Capacitor columns of units under 2.8 um stand further apart, so that their TopMetal2 strips keep 2.0 um.

The capacitor array's dummy sets the side of its dummy units across the ring and defaults to w.
A side dummy is then dummy by w and a corner dummy is dummy by dummy, so each outer unit still has a dummy along its whole edge.
The floor of 2.04 um keeps the corner dummies' TopMetal1 strips at the 1.64 um of TM1.a.
With dummies of 2.04 um the block's 4 by 4 units of 9.08 um (doc/layout.rst) keep their extracted capacitance at tt within 0.05 fF of capacitors_block's, by a short ngspice deck on both extracted netlists that is not in the repository.

``make draw SEED=N`` draws 34 random sizes over these ranges (layout/draw.tcl) and runs drc, lvs and pex on them.
It is a score and gates nothing.
With seeds 1, 2 and 3 all 102 cells passed.

The mirror and pair orders
--------------------------

The mirror places the smaller group in mirrored pairs spread over the row and an odd unit in the middle, so the two centroids coincide when the smaller group is even and lie within one pitch otherwise.
The pair repeats ABBA along each row and swaps A and B on odd rows, so an odd count of units per row still has a common centroid over two rows.
tests/primitives.test checks both orders over every count up to 12 and 24.

Rows and blocks
---------------

The block cells (doc/layout.rst) are drawn from rows.
A row takes a list of units, each one device of its own size, and places them side by side 0.6 um apart on a common lower edge.
Every drain, source and lower resistor head continues in a Metal1 stub down to a Metal2 track of its net below the row, and every gate and upper head up to a track above it.
A net gets one track on each side where it has a terminal, and tracks that do not overlap share a level, so a row is as tall as its busiest side needs.
The units come from the cell description (xschem/source/CELL.cir) through ``row_units``, which splits each device into its ng units, or into a count given as ``NAME:COUNT``, and orders the groups as a mirror (the resistor array's order, the smaller groups spread symmetrically), a pair (ABBA) or in sequence, with dummies of the first group's size at both ends.
An rppd split into units runs them in series, each a share of the drawn length, so that LVS, which sums the lengths, sees the described resistor.
Each unit adds its own heads, 70 ohm um / w, which the description's value does not hold.
A cap_cmim unit takes a row of its own and brings both plates down to Metal1 in via stacks, the top plate through a TopMetal1 strap and TopVia1 to a Metal5 island above the unit.

A block stacks its rows bottom up, each in a closed ring, a substrate ring around NMOS, resistors and capacitors and an n-well ring around PMOS, and rings of one type share their edge.
Every net on more than one track, and every port, gets one Metal3 riser at its own x, the free slot nearest the mean of its terminals, and its tracks reach the riser.
Rail tracks run out to their ring and take a Via1 there, so the rings carry ground and supply.
Risers keep clear of the capacitors' via stacks.
The block is flattened, so that lib/extblock.py merges the EXTBlock of neighbouring resistors.
``assemble`` places blocks side by side and joins each net with one Metal4 trunk across its port risers, lengthening the risers to the trunk, which no other riser can meet since each has its own x in its block.

Sample cells
------------

Each sample is a primitive inside its ring, NMOS, resistors and capacitors in a substrate ring and PMOS in an n-well ring.
``make layout`` builds them with layout/samples.tcl, layout/pair.tcl, layout/resistors.tcl, layout/capacitors.tcl and layout/sweep.tcl.
The areas are those of ``signoff run signoff/primitives.toml``.

===================  ======================================================  ============
cell                 contents                                                area (um2)
===================  ======================================================  ============
nmos_1to1_small      NMOS mirror 2:2, w 2 l 1                                102.11
nmos_1to1_large      NMOS mirror 2:2, w 4 l 2                                184.91
nmos_5to11_small     NMOS mirror 5:11, w 2 l 1                               287.61
nmos_5to11_large     NMOS mirror 5:11, w 4 l 2                               530.49
nmos_5to11_cascode   NMOS mirror 5:11 with a cascode row, w 2 l 1            440.32
pmos_1to2_small      PMOS mirror 2:4, w 2 l 1                                152.67
pmos_1to2_large      PMOS mirror 2:4, w 4 l 2                                268.99
pair_nmos_small      NMOS pair, 2 units per side in one row, w 2 l 1         118.67
pair_nmos_large      NMOS pair, 4 units per side in two rows, w 4 l 2        446.98
pair_pmos_small      PMOS pair, 2 units per side in one row, w 2 l 1         147.13
resistors_small      rppd w 0.5 l 5, R1 one unit, R2 two in parallel         81.223
resistors_large      rppd w 2 l 10, R1 three in series, R2 two in parallel   316.21
resistors_block      R1 two 10 kOhm units in series, R2 one, the pin         607.12
capacitors_small     2 by 3 units of 6 um                                    1386.2
capacitors_block     4 by 4 units of 9.08 um, the block's 2 pF               4467.6
===================  ======================================================  ============

layout/sweep.tcl adds one sample just inside each limit that a random draw of 24 accepted sizes once found drawn with errors.

========================  ======================================================  ============
cell                      contents                                                area (um2)
========================  ======================================================  ============
sweep_mirror_short        NMOS mirror 1:2, w 1 l 0.13: dummy and diode ties       48.725
sweep_mirror_narrow       PMOS mirror 1:1, w 0.30 l 0.13: the smallest unit       46.248
sweep_cascode_short       NMOS cascode mirror 1:2, w 2 l 0.13                     87.503
sweep_cascode_middle      PMOS cascode mirror 2:1, w 1 l 0.40                     97.982
sweep_cascode_narrow      NMOS cascode mirror 2:1, w 0.30 l 1                     89.204
sweep_pair_shorted        PMOS pair, w 0.45 l 0.19, which once shorted db to gb   85.464
sweep_pair_smallest       NMOS pair over two rows, w 0.30 l 0.13                  114.48
sweep_capacitors_small    1 by 2 units of 2.3 um                                  297.37
sweep_capacitors_dummy    1 by 2 units of 2.3 um, dummies 2.04 um deep            279.59
sweep_resistors_smallest  rppd w 0.5 l 0.5, R1 two in series, R2 one              41.545
========================  ======================================================  ============

The block's 10 kOhm unit is 1 um wide and 38.65 um long, from the kit's rppd model.
Its pin resistor is one rppd of its own, 3 um wide and 0.84 um long.
The capacitor dummies' plates go to b, so that the plates' capacitance to the substrate lands on the ring and not on a floating node, and the top plates connect in TopMetal2.

Results
-------

Every sample passes drc, lvs and pex with parasitics "rc", and the four binding rows hold at all five corners.
The figures are those of ``signoff run signoff/primitives.toml`` in ``make test``, whose last line was SIGNOFF PASS.

=================  =============  ==================  ==============  ============
row                limit          worst               at              unit
=================  =============  ==================  ==============  ============
mirror_ratio       -2 to 2        -0.034              ff_cold_rcmax   %
pair_offset        -1 to 1        -0.0066             ff_hot_rcmin    mV
resistor_ratio     -0.5 to 0.5    -0.120              ss_cold_rcmin   %
capacitor_value    -12 to 12      11.05               ss_hot_rcmax    %
=================  =============  ==================  ==============  ============

Each bench prints one figure per sample and benches/worst.py takes the largest magnitude over the samples as the row's figure.
The capacitor array has little margin at ss_hot_rcmax, because the kit's wcs raises only the area term by 10% and the extracted wiring capacitance of about 1% does not scale with the corner.

The stretch rows take mismatch over 30 fixed-seed samples at tt, and most of them are missed.
Each limit applies to the worst sample cell, which is always the smallest, so we add one own stretch row per cell.

============================  ===========  =========  =========
stretch row                   sigma        limit      status
============================  ===========  =========  =========
mc_mirror_spread              4.14 %       1 %        missed
mc_pair_spread                2.93 mV      2 mV       missed
mc_resistor_spread            1.71 %       0.2 %      missed
nmos_5to11_large alone        1.07 %       1 %        missed
pmos_1to2_large alone         0.49 %       1 %        met
pair_nmos_large alone         0.99 mV      2 mV       met
resistors_block alone         0.33 %       0.2 %      missed
============================  ===========  =========  =========

The mirror with its output 0.25 V above the diode's gate voltage reads 10.1 to 13.4% high in plain NMOS mirrors and 0.5 to 2.8% in the cascoded one (stretch rows mirror_ratio_high and mirror_ratio_high_cascode), which is design review finding 7.
A wider 10 kOhm unit would narrow the block's R1 to R2 spread at the cost of resistor area, and no run in the repository has tried one yet.
In the inductor an error of 0.33% in R2 against R1, the block array's sigma above, adds a conductance of -G times 0.33%, about -0.17 uS,, which is small beside the 9 uS of the designed Rp.

Own checks
----------

tools/check_rings.py reads each sample's GDS in KLayout and confirms that every device lies inside a closed tap ring of the right type, and ``make check-rings`` runs it in ``make test``.
It takes a ring as tap diffusion and Metal1 that merge into a polygon with a hole and hold contacts, so a gap in either removes the ring.
The planted fault tests/faults/sample_ring_removed.patch leaves every ring out, and signoff's fault check confirms that ``make check-rings`` then fails.

The check does not judge how the contacts are spread along a ring, does not see poly crossing an inner ring inside an outer ring of the same type, and counts an NMOS whose source runs onto the ring's p+ as inside.
