The gyrator
===========

The design
----------

The delivered inductor is a gyrator of two conveyors of doc/conveyor.rst, drawn in ``xschem/source/inductor.cir``.
The pin x reaches the inner X node xi through the 100 Ohm rppd pin resistor (design review G4).
Conveyor A takes xi at its Y input, forces it across R1 = 1/G, two 10 kOhm rppd units, to VREF, and pulls the copy of that current from the inner node N.
C, the 2 pF array, sits from N to VREF.
Conveyor B takes N at its Y input, forces it across R2 = 1/G to VREF, and pushes its copy back into xi.
RL, seven 10 kOhm units in series, damps xi to VREF and tracks G.
With EN low a transmission gate holds N, and so both plates of C, at VREF (design review G1), and the conveyors' own switches park every inner gate.
When EN rises the hold stays closed, and B's copy stays off, until the bias's ready line says that the tails and cascode lines are up (doc/conveyor.rst, Start-up and start order), so the loop starts from its operating point.

The two conveyors share one bias generator, so the block is built from the sub-cells (bias, two buffers, copy_minus, copy_plus and the two cancelling capacitors) rather than from the conveyor cells, which the benches still use to measure alpha and beta apart.

=======  =========  ======================================
pin      direction  function
=======  =========  ======================================
x        inout      inductor terminal
vref     input      inductor ground, 0.6 V, low impedance
en       input      enable, 1.2 V logic, high is on
vdd      supply     1.2 V
vss      supply     0 V, also the substrate
=======  =========  ======================================

With gains alpha and beta in both conveyors, Cn and Gn at N and GL = 1/RL at xi, the admittance inside the pin resistor is GL + alphaA betaA alphaB betaB G^2/(s (C + Cn) + Gn), so Lp = (C + Cn)/(G^2 times the magnitude of alphaA betaA alphaB betaB).
analysis/model.tcl (``tclsh analysis/model.tcl gyrator ...``) evaluates it with the pin resistor, as analysis/cores.py does, and benches/gyrator_model.py hands it the zin bench's figures for lp_model.

Damping
~~~~~~~

The buffers' lag gives the loop a negative conductance at the pin of about G^2 (tauA + tauB)/C, which grows at the hot corners where beta's bandwidth is lowest (doc/conveyor.rst).
With eight RL units (80 kOhm) the largest phase from 100 kHz to 5 MHz reached 90.5 deg at ff_hot_rcmin and 90.4 deg at ss_hot_rcmin in a run of ``signoff run signoff/inductor.toml`` that we stopped before its enable bench finished, so RL is seven units, 70 kOhm, about 0.29 G.

Operating point
---------------

At tt the zin bench's operating point has N at 0.594 V and xi at 0.602 V, the offsets of A and B being a few mV, with G = 50.0 uS, GL = 14.3 uS and a pin resistor of 95.8 Ohm (run log of the zin bench at tt in ``signoff run signoff/inductor.toml``).
N carries the inductor current as a voltage of 1/G, 20 mV per uA, so over the datasheet's 2 uA it moves 40 mV either side of VREF, well inside the 0.1 V that the copy into N keeps in saturation at ff 125 C and the 0.15 V at the other corners (headroom tables of doc/conveyor.rst, Z being N for conveyor A).
X moves by omega Lp times the current, 10 mV at 1 MHz for 2 uA.

Results
-------

The figures are those of ``signoff run signoff/inductor.toml`` on the schematics in the clean-clone run of .ci/run on commit b4a2cd6, at all 13 corners and, for the mc rows, 30 fixed-seed samples at tt.
No layout exists yet, so each row's layout item stays pending.

.. list-table::
   :header-rows: 1
   :widths: 14 22 40 24

   * - row
     - limit
     - worst on the schematic
     - margin
   * - idd_on
     - 200 uA or less
     - 166.5 uA at ff_hot_rcmin
     - 33.5 uA, but see the limit cycle below
   * - lp_model
     - 0.9 to 1.1
     - 1.026 at ss_hot_rcmax
     - 0.074
   * - rp
     - 0 kOhm or more
     - 57.9 kOhm at ff_cold_rcmin
     - 57.9 kOhm
   * - ql
     - 5 or more
     - 14.4 at ff_cold_rcmax
     - 9.4
   * - mc_rp
     - 0 kOhm or more, 30 samples
     - 91.3 kOhm, tt sample 10
     - 91.3 kOhm
   * - mc_ql
     - 5 or more, 30 samples
     - 16.6, tt sample 10
     - 11.6
   * - phase
     - 60 deg or more
     - 65.7 deg at ff_hot_rcmin
     - 5.7 deg
   * - passive
     - 90 deg or less
     - 89.66 deg at ss_hot_rcmin
     - 0.34 deg
   * - settle
     - 1 us or less
     - 200 us, the whole window, at all 13 corners
     - missed
   * - ring_open
     - 1 mV or less
     - 0.0080 mV at ff_hot_rcmax
     - 0.992 mV
   * - ring_tank
     - 1 mV or less
     - 0.179 mV at ss_hot_rcmin
     - 0.821 mV
   * - ring_lf
     - 1 or less
     - 0.36 at ff_hot_rcmax
     - 0.64
   * - ring_op
     - 10 mV or less
     - 0.0080 mV at ff_hot_rcmax
     - 9.99 mV

The enable bench returns in six of its eight cases at every corner: X open, X open with N pulled to either rail against the hold switch (design review G1), 10 pF at X left at VREF, and 1 nF precharged to either rail.
The two cases with 10 pF precharged to a rail end in the limit cycle below at all 13 corners, so settle reads the whole window and idd_on is read during the oscillation.
Start-up, above, gives the bias branches' settle times.
The enable deck runs with a charge tolerance 100 times below ngspice's default, without which its transient stopped with "timestep too small" soon after EN rose at 8 corners, and over a 200 us window, ten times the slowest 1 nF decay time of the decay bench with room for the slew.

ring_lf is the last over the first amplitude of the 1 nF case within 200 us.
The ringdown bench's 10 fC kick puts only 10 uV on 1 nF, about the deck's voltage tolerance, so at ff_hot_rcmax ring_lf compares what the solver leaves rather than a ring, while the decay bench's 1 pC kick shows the ring decaying at 0.092 per us at that corner.

The stretch figure of design review G7, the smallest Re(Yin) from 5 to 500 MHz, is printed as re_yin_min_us and held by the stretch row hf_re_yin.
It is at least 0.25 uS at every corner, the least at ss_hot_rcmin, so re_yin_negative_hz, the frequency where it would turn negative, has no value; with eight RL units it had reached -0.53 uS at ff_hot_rcmin.

Against the first gyrator (e4054cb) this tree's bias took margin from two high-frequency figures: passive from 1.9 to 0.34 deg, its worst corner moving from ff_hot_rcmin to ss_hot_rcmin, and the least Re(Yin) above the band from 1.41 to 0.25 uS.
We have not traced which part of the change takes it, and the 10 fF wiring budget of design review B3 now has less room.

The planted latching case, tests/faults/conveyor_b_sign_reversed.patch, gives B the copy that pulls from X, so the loop turns positive, and it is a [[fault]] of signoff/inductor.toml that must fail ring_op on the schematic.
A block latched this way is latched already at its DC operating point, where a kick shows no departure, so the ringdown bench holds N through 1 mS at the voltage that two secant steps find to carry no current, and releases it as the kick enters X.
With the fault planted, ``signoff sim signoff/inductor.toml ringdown --schematic --corner tt`` in a patched copy of the tree gave a residual and op_shift of 530 mV.

Start-up
--------

When EN rises the bias comes up first, and the loop is released only once a replica of the tails and both cascode lines are up (doc/conveyor.rst, Start-up and start order).
The enable bench, benches/gyrator/enable.spice, written by tools/enable_bench.py, reads settle as the last time any bias branch current leaves its 1% band: the reference, the PMOS line, the four shared cascode lines and the two of B's copy, both devices of the constant-gm loop, each buffer's two tails, sink and sink chain, and the constant parts of both copies, 22 branches in all.
It reads them in every case and prints each case's slowest branch.
The row's figure is taken over the four cases that start at the operating point: X open, X open with N pulled to either rail while EN is low, and 10 pF at X left at VREF (design review L1).
In the four rail cases the loop starts far from its operating point, the tails follow X's common mode and the cascode lines pick up the ring, so those cases print their time and are judged by their return at the window's end.
tools/settle_table.py writes the tables below from a run's logs; these come from ``signoff sim signoff/inductor.toml enable --schematic --samples 0`` on this tree, whose circuits are those of the clean-clone run of commit b4a2cd6 and whose bench reads B's two cascode lines as well.

=============  ============  =============  =========  ======================
corner         slowest (us)  branch (case)  settle_us  cases that return
=============  ============  =============  =========  ======================
ff_cold_rcmax  0.337         ncas (nhi)     200        all but tankhi, tanklo
ff_cold_rcmin  0.277         ncas (nhi)     200        all but tankhi, tanklo
ff_hot_rcmax   0.458         pcas (nhi)     200        all but tankhi, tanklo
ff_hot_rcmin   0.439         pcas (nhi)     200        all but tankhi, tanklo
fs_cold        0.310         ncas (nhi)     200        all but tankhi, tanklo
fs_hot         0.334         pcas (nhi)     200        all but tankhi, tanklo
sf_cold        0.340         ncas (nhi)     200        all but tankhi, tanklo
sf_hot         0.345         pcas (nhi)     200        all but tankhi, tanklo
ss_cold_rcmax  0.388         ncas (nhi)     200        all but tankhi, tanklo
ss_cold_rcmin  0.319         ncas (open)    200        all but tankhi, tanklo
ss_hot_rcmax   0.398         pcas (nhi)     200        all but tankhi, tanklo
ss_hot_rcmin   0.495         pcas (nhi)     200        all but tankhi, tanklo
tt             0.325         pcas (nhi)     200        all but tankhi, tanklo
=============  ============  =============  =========  ======================

In every case that starts at the operating point the slowest branch settles within 0.495 us, at ss_hot_rcmin, where the PMOS cascode line is last after N was pulled to VDD.
The 1 nF rail cases return at every corner, but their tails and sinks leave their band until X has come back, 29 to 72 us after EN, B's tails last.
The two 10 pF rail cases end in the limit cycle below at all 13 corners, so settle reads the whole window.

The branches at the three corners whose slowest branch is slowest, each the latest of the four cases that start at the operating point, in us after EN:

=============  ============  ============  ============
branch         ss_hot_rcmin  ff_hot_rcmax  ff_hot_rcmin
=============  ============  ============  ============
reference      0.203         0.225         0.199
pmos_line      0.212         0.236         0.210
ncas           0.316         0.327         0.315
pcas           0.495         0.458         0.439
ncas1          0.219         0.245         0.221
pcas1          0.310         0.301         0.255
loop           0.140         0.148         0.146
loop_diode     0.153         0.164         0.160
ncasr          0.219         0.232         0.207
pcasr          0.280         0.255         0.249
a_tail_1       0.231         0.239         0.205
a_tail_2       0.235         0.243         0.208
a_sink         0.389         0.408         0.363
a_chain_p      0.423         0.450         0.397
a_chain_n      0.424         0.451         0.398
b_tail_1       0.154         0.157         0.155
b_tail_2       0.153         0.158         0.156
b_sink         0.309         0.344         0.317
b_chain_p      0.345         0.348         0.318
b_chain_n      0.345         0.349         0.319
a_copy_source  0.213         0.236         0.212
b_copy_sink    0.204         0.225         0.199
=============  ============  ============  ============

The start order alone does not end the limit cycle in any case.
It does end the start-up kick of design review L1: with 10 pF at X left at VREF the block now returns at every corner, where the review found the first gyrator falling into the limit cycle from that start, 395 mV peak to peak at tt and 408 mV at ss_cold_rcmax.
The fault tests/faults/startup_removed.patch takes out the start-up and M26, so that the loop can rest at zero current.
In a probe deck on an earlier state of this design, not kept, the loop without them carried 1 nA for the whole 4 us after EN at ss_cold_rcmax with X open, and at tt its branches settled only 1.0 us after EN.
It is not yet a [[fault]] of signoff/inductor.toml, and the locked pending list has no row for it, so this document and doc/design_review.rst carry it: while the 10 pF rail cases keep settle at the whole window at every corner, a fault of settle proves nothing, and its enable runs would cost about 100 CPU-minutes.

Limit cycle with 10 pF at X
---------------------------

With 10 pF at X precharged to either rail, the gyrator does not return when EN rises but settles into a steady oscillation.
The first gyrator did so at 12 of the 13 corners and returned at ff_hot_rcmin; this tree cycles at all 13.
The NMOS cascode line at twice its former current (doc/conveyor.rst) took that corner's return away: in probe decks at ff_hot_rcmin, not kept, the block returned from either rail with the former line and with the PMOS line alone at two or three times its current, and cycled once the NMOS line carried twice its current.
We kept the stiffer line, because the start-up needs it and the return at that one corner rested on a loop that cycles at the other twelve.
The figures below, and the recorded attempts, are those of the first gyrator (e4054cb); the attempts' patches were carried over to this tree so that ``make wake-attempts`` still applies them, but were not run again.
The study bench benches/gyrator/wake.spice runs these two cases and the X-open case alone over 41 us, beside a reference block that is on from the start.
In ``signoff sim signoff/inductor.toml wake --schematic --samples 0`` the pin's peak-to-peak over the last 5 us was 295 mV at ff_hot_rcmax to 411 mV at ff_cold_rcmax, and 0.28 mV at ff_hot_rcmin, the one corner that returns.
The 1 nF cases and the X-open cases of the enable bench return at every corner, and so does the 10 pF case of the ringdown bench, whose kick moves X by 1 mV.

At tt in that run the pin swings from 0.421 to 0.816 V and N from 0.12 to 1.04 V, nearly rail to rail.
A copy of the bench with probes on the inner nodes, run at tt and not kept, put the period near 0.91 us and showed the cause.
Each follower compares X with VREF in one input pair and Y with VREF in the other, so each pair carries the whole swing rather than the error.
At the pin's lowest point, 0.422 V, A's output was at 0.453 V, so its pairs saw 178 mV and 147 mV, both past the 0.1 V or so where a weak-inversion pair saturates, and the first stage's output current was the small difference of two saturated pairs.
The loop's gain and bandwidth thus fall with amplitude, and the lag they leave is a negative conductance at X which at this amplitude outweighs GL, while a small kick still decays.

Four attempts are recorded as patches in analysis/wake/, and ``make wake-attempts`` applies each to a copy of the tree and runs the wake bench at every corner.
The table gives that target's run in this tree, as peak-to-peak at the pin over the bench's last 5 us.

===================  ============================================  ===========================================================
attempt              change                                        result
===================  ============================================  ===========================================================
rl_five_units        RL of five units, 50 kOhm                     10 pF returns at the six hot corners and keeps 333 to
                                                                   363 mV at tt and the six cold corners
degenerated_pairs    each input device of both buffers             10 pF keeps 297 to 420 mV at all 13 corners, and X open
                     degenerated by one 10 kOhm unit               cycles at ss_hot_rcmin and ff_hot_rcmin, 494 to 531 mV
output_w2_l1         output and copy mirror devices at W/L 2 in    10 pF keeps 120 mV at ff_cold_rcmax and returns elsewhere,
                     place of 16                                   but the reference sits at a second DC state with N 344
                                                                   to 463 mV above VREF at ss_hot_rcmax, ss_hot_rcmin,
                                                                   ff_hot_rcmin and fs_hot
follower_error_pair  each follower compares X with Y in its first  10 pF returns at all 13 corners, but X open cycles at
                     pair and rests the second at VREF             ss_cold_rcmin between 0.222 and 0.952 V
===================  ============================================  ===========================================================

The first three treat symptoms: more damping helps only where the ring is already weakest, 10 kOhm of degeneration widens a pair's range by only 19 mV at its 1.9 uA, and a smaller output device trades the cycle for a latched operating point.
The fourth removes the cause, and the 10 pF cases then return everywhere with the operating point unchanged.
In a copy of the enable deck run to 12 us at ss_cold_rcmin, not kept, the open pin swung between 0.08 and 1.06 V in the first microsecond after EN rose, with either connection, and only the new one never settled.
With X and Y on one pair both of that pair's gates follow X, so we read the cycle as X leaving the pair's common-mode range at its low end, which is highest at ss -40 C, and A's first stage losing its drive there.
The next attempt keeps the error-only connection and gives the first pair a common-mode range that covers X's excursion, with a PMOS pair beside the NMOS one.

Against the model
-----------------

tests/test_gyrator_cores.py runs the gyrator at tt on the schematic and analysis/cores.py with the conveyors' measured figures in place of the budget's, and compares Lp and QL at 1 MHz with X open and the decay rate of the slowest mode, the ring with 1 nF at X.
The schematic's Lp and QL come from the zin bench.
The decay comes from the study bench benches/gyrator/decay.spice, which holds N as the ringdown bench does, kicks X with 1 pC, and reads the ring's half peak-to-peak 30 us apart.
Each measured figure goes where its bench measured it.
alpha and beta are taken against the current in the conveyor's own resistor, so the model's E nodes carry no capacitance of their own: with Cn and Cy there as well, cores.py copied that capacitive current a second time and read QL as 8.5.
The copy of B leads and that of A lags at 1 MHz, by 0.49 and 0.08 deg at tt in the conveyor bench of the clean-clone run of b4a2cd6, which no pole stands for, so the model's copies have none.

The figures of ``python3 -m pytest -s tests/test_gyrator_cores.py`` on this tree:

=======================  =========  ===========  ==========
figure at tt             schematic  cores.py     accepted
=======================  =========  ===========  ==========
Lp at 1 MHz, uH          857.5      849.5        within 10%
QL at 1 MHz              18.4       14.2         within 40%
decay with 1 nF, 1/us    0.104      0.109        within 40%
=======================  =========  ===========  ==========

QL is the least exact because it is the small difference of the losses and the negative conductance that the loop's lag gives, about 1/(omega Lp) per radian of lag, 181 uS per radian at 1 MHz.
At every corner, ``signoff sim signoff/inductor.toml decay --schematic --samples 0`` on the first gyrator (e4054cb) gave decay rates from 0.089 per us at ss_hot_rcmax, a decay time of 11 us, to 0.147 per us at ff_hot_rcmin; we did not run it again on this tree.

Not done yet
------------

- A block that returns from a rail with 10 pF at X, which the enable and bursts rows need.
- The fault startup_removed as a [[fault]] of signoff/inductor.toml, once the block returns.
- A bias whose operating point ngspice finds without the 1 pS node shunt that both configurations now set.
- The layout, and with it every row's layout item.
