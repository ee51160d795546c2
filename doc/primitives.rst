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
capacitors          square cap_cmim units inside a ring of dummy units         w, rows, columns
substrate_ring      closed p+ tap ring on Metal1                               inner box, width, net
nwell_ring          closed n+ tap ring in n-well                               inner box, width, net, fill
enclose             a primitive inside its ring, flattened, ports labelled     the primitive's result, clearance, ring width
==================  =========================================================  ===================================================

The kit's traps are handled once.
rppd gets bar 0 (CntB.h1) and no generator guard ring, and lib/extblock.py adds EXTBlock (111/0) over every rppd in the GDS after Magic writes it.
Via stacks get a Metal2 landing of 0.30 by 0.50 um (M2.d), and the resistor array draws its own vias on Metal2 tracks instead of the generator's.
cap_cmim refuses guard 1, which would make it a cap_rfcmim.

The mirror and pair orders
--------------------------

The mirror places the smaller group in mirrored pairs spread over the row and an odd unit in the middle, so the two centroids coincide when the smaller group is even and lie within one pitch otherwise.
The pair repeats ABBA along each row and swaps A and B on odd rows, so an odd count of units per row still has a common centroid over two rows.
tests/primitives.test checks both orders over every count up to 12 and 24.

Sample cells
------------

Each sample is a primitive inside its ring, NMOS, resistors and capacitors in a substrate ring and PMOS in an n-well ring.
``make layout`` builds them with layout/samples.tcl, layout/pair.tcl, layout/resistors.tcl and layout/capacitors.tcl.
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
