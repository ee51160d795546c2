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

Each conveyor's buffer is the gyrator's own follower (doc/conveyor.rst, The gyrator's follower): an NMOS and a PMOS pair side by side on the error between X and Y, and a clamp on the output device's gate, so that the loop keeps its gain over X's whole start-up and overload swing (Large signals, below).
The two conveyors share one bias generator, so the block is built from the sub-cells (bias, two followers, copy_minus, copy_plus and the two cancelling capacitors) rather than from the conveyor cells, which the benches still use to measure alpha and beta apart.

=======  =========  ==================================================================================
pin      direction  function
=======  =========  ==================================================================================
x        inout      inductor terminal
vref     input      inductor ground, 0.6 V, from a source whose impedance up to 5 MHz is well below the
                    pin resistor's, because the figures hold with an ideal source and a series
                    resistance at VREF can turn Rp negative
en       input      enable, 1.2 V logic, high is on
vdd      supply     1.2 V
vss      supply     0 V, also the substrate
=======  =========  ==================================================================================

With gains alpha and beta in both conveyors, Cn and Gn at N and GL = 1/RL at xi, the admittance inside the pin resistor is GL + alphaA betaA alphaB betaB G^2/(s (C + Cn) + Gn), so Lp = (C + Cn)/(G^2 times the magnitude of alphaA betaA alphaB betaB).
analysis/model.tcl (``tclsh analysis/model.tcl gyrator ...``) evaluates it with the pin resistor, as analysis/cores.py does, and benches/gyrator_model.py hands it the zin bench's figures for lp_model.

Damping
~~~~~~~

The followers' lag gives the loop a negative conductance at the pin of about G^2 (tauA + tauB)/C, which grows at the hot corners where beta's bandwidth is lowest (doc/conveyor.rst).
With eight RL units (80 kOhm) the largest phase from 100 kHz to 5 MHz reached 90.5 deg at ff_hot_rcmin and 90.4 deg at ss_hot_rcmin in a run of ``signoff run signoff/inductor.toml`` that we stopped before its enable bench finished, so RL is seven units, 70 kOhm, about 0.29 G.

Operating point
---------------

At tt the zin bench's operating point has N at 0.594 V and xi at 0.601 V, the offsets of A and B being a few mV, with G = 50.0 uS, GL = 14.3 uS and a pin resistor of 95.8 Ohm (run log of the zin bench at tt in ``signoff run signoff/inductor.toml`` on this tree).
N carries the inductor current as a voltage of 1/G, 20 mV per uA, so over the datasheet's 2 uA it moves 40 mV either side of VREF, well inside the 0.1 V that the copy into N keeps in saturation at ff 125 C and the 0.15 V at the other corners (headroom tables of doc/conveyor.rst, Z being N for conveyor A).
X moves by omega Lp times the current, 10 mV at 1 MHz for 2 uA.

Results
-------

The figures are those of ``signoff run signoff/inductor.toml`` on the schematics of this tree, at all 13 corners and, for the mc rows, 30 fixed-seed samples at tt.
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
     - 189.6 uA at ff_hot_rcmin
     - 10.4 uA
   * - lp_model
     - 0.9 to 1.1
     - 1.028 at ss_hot_rcmax
     - 0.072
   * - rp
     - 0 kOhm or more
     - 46.5 kOhm at ff_cold_rcmin
     - 46.5 kOhm
   * - ql
     - 5 or more
     - 10.6 at ff_cold_rcmax
     - 5.6
   * - mc_rp
     - 0 kOhm or more, 30 samples
     - 67.0 kOhm, tt sample 10, samples at tt alone
     - 67.0 kOhm
   * - mc_ql
     - 5 or more, 30 samples
     - 12.4, tt sample 5, samples at tt alone
     - 7.4 at tt, missed at ff -40 C
   * - phase
     - 60 deg or more
     - 65.7 deg at ff_hot_rcmin
     - 5.7 deg
   * - passive
     - 90 deg or less
     - 86.53 deg at ss_hot_rcmin
     - 3.47 deg
   * - settle
     - 1 us or less
     - 0.866 us at ff_hot_rcmax
     - 0.134 us
   * - ring_open
     - 1 mV or less
     - 0.0021 mV at ff_hot_rcmax
     - 0.998 mV
   * - ring_tank
     - 1 mV or less
     - 0.0029 mV at ss_hot_rcmax
     - 0.997 mV
   * - ring_lf
     - 1 or less
     - 0.18 at ff_hot_rcmax
     - 0.82
   * - ring_op
     - 10 mV or less, overload cases included
     - 0.0052 mV at ss_cold_rcmax
     - 9.99 mV

Under mismatch at ff -40 C the ready line can toggle for as long as EN is high (doc/conveyor.rst, Start-up and start order), and the block is then no inductor.
The mc rows read AC at the operating point, which cannot show a line that toggles.

Every case of the enable bench returns at every corner, so idd_on is read in the last 2 us of the window with X back at its operating point.
The enable deck runs with a charge tolerance 100 times below ngspice's default, without which its transient stopped with "timestep too small" soon after EN rose at 8 corners of an earlier tree.
Its window is 152 us after EN: ten decay times of the 1 nF ring at its slowest corner, 10.9 us at ss_hot_rcmax in ``signoff sim signoff/inductor.toml decay --schematic --samples 0`` on this tree, after the 42 us that 1 nF precharged to VDD takes to come within 20 mV of VREF at ss_cold_rcmax (a probe deck of both rail precharges at 13 corners, not kept).
The ringdown bench's 1 nF windows follow the same rule after the overload's release.

ring_lf is the last over the first amplitude of the kicked 1 nF case within 152 us of the kick.
The ringdown bench's 10 fC kick puts only 10 uV on 1 nF, about the deck's voltage tolerance, so ring_lf compares what the solver leaves rather than a ring, while the decay bench's 1 pC kick shows the ring decaying at every corner, at 0.091 per us or faster.

The follower took margin from the high-frequency stretch figures and gave some to passive.
The smallest Re(Yin) from 5 to 500 MHz (design review G7, stretch row hf_re_yin) is negative at 11 of the 13 corners, down to -65.9 uS near 99 MHz at ff_cold_rcmin, where it was at least 0.25 uS with the buffer; the follower's own loop into 20 kOhm and 50 fF crosses at up to 107 MHz with 30 to 54 deg of phase margin (conveyor bench, stretch row conveyor_loop_phase_margin).
A load at the pin that resonates near 100 MHz, a bond wire into pad capacitance for example, could ring against it, so this is a listed weakness of the delivered follower, not a figure we accept.
Attempt 7 below, with degenerated pairs, brings the margin to 60 to 74 deg and Re(Yin) to -0.08 uS, but misses passive and settle, and a larger Miller capacitor gives the margin back only by letting the open pin cycle again after an overload.
passive, on the other hand, moved from 89.66 to 86.53 deg, which we put down to the follower's first stage having twice the buffer's transconductance around VREF, and so less lag at 5 MHz; we have not traced it further.

The planted latching case, tests/faults/conveyor_b_sign_reversed.patch, gives B the copy that pulls from X, so the loop turns positive.
A block latched this way is latched already at its DC operating point, where a kick shows no departure, so the ringdown bench holds N through 1 mS at the voltage that two secant steps find to carry no current, and releases it as the kick enters X.
It latched at all 13 corners in the sign-off runs of earlier trees, so its [[fault]] now runs the ringdown bench at tt alone through ``make latch-check``, which must report ring_op missed; in ``signoff run signoff/inductor.toml --only faults`` on this tree the patched copy missed it and the clean copy met it.

Start-up
--------

When EN rises the bias comes up first, and the loop is released only once a replica of the tails and both cascode lines are up and a delay of about 0.2 us has let the followers settle (doc/conveyor.rst, Start-up and start order).
The enable bench, benches/gyrator/enable.spice, written by tools/enable_bench.py, reads settle as the last time any bias branch current leaves its 1% band: the reference, the PMOS line, the four shared cascode lines and the two of B's copy, both devices of the constant-gm loop, in each follower both tails, both fold sinks, the PMOS tail line, the fold cascode line, the clamp line, the sink and the sink chain, and the constant parts of both copies, 32 branches in all.
It reads them in every case and prints each case's slowest branch.
The row's figure is taken over the four cases that start at the operating point: X open, X open with N pulled to either rail while EN is low, and 10 pF at X left at VREF (design review L1).
In the four rail cases the loop starts far from its operating point, the tails follow X's common mode and the cascode lines pick up the ring, so those cases print their time and are judged by their return at the window's end.
In this run the 10 pF rail cases settled 6.9 to 7.1 us after EN at their slowest corner, ss_hot_rcmax, and the 1 nF ones 54 to 75 us after it at ss_cold_rcmax, where X takes that long to slew back.
tools/settle_table.py writes the tables below from the enable bench's logs of ``signoff run signoff/inductor.toml`` on this tree.

=============  ============  ===================  =========  =================
corner         slowest (us)  branch (case)        settle_us  cases that return
=============  ============  ===================  =========  =================
ff_cold_rcmax  0.690         b_tail_n (tankvref)  0.69033    all
ff_cold_rcmin  0.533         b_tail_n (tankvref)  0.533096   all
ff_hot_rcmax   0.866         b_tail_n (tankvref)  0.866443   all
ff_hot_rcmin   0.421         b_tail_n (tankvref)  0.421072   all
fs_cold        0.658         b_tail_n (tankvref)  0.65767    all
fs_hot         0.349         pcas (nlo)           0.348519   all
sf_cold        0.344         ncas (nhi)           0.344191   all
sf_hot         0.339         pcas (nlo)           0.339008   all
ss_cold_rcmax  0.444         ncas (nhi)           0.444147   all
ss_cold_rcmin  0.477         ncas (nhi)           0.476632   all
ss_hot_rcmax   0.400         pcas (nlo)           0.399915   all
ss_hot_rcmin   0.678         b_tail_p (tankvref)  0.678138   all
tt             0.327         pcas (open)          0.32654    all
=============  ============  ===================  =========  =================

In every case that starts at the operating point the slowest branch settles within 0.866 us, at ff_hot_rcmax, where B's NMOS tail is last in the case with 10 pF at X left at VREF: when the hold on N opens, the tank's small ring moves B's inputs, both gates of each of its pairs with them, and the tail's drain follows their common mode.
Before the ready delay was doubled and the hold widened (doc/conveyor.rst, Start-up and start order), the same branch was still outside its band 4.1 us after EN at ss_cold_rcmax.

The branches at the three corners whose slowest branch is slowest, each the latest of the four cases that start at the operating point, in us after EN:

==============  ============  =============  ============
branch          ff_hot_rcmax  ff_cold_rcmax  ss_hot_rcmin
==============  ============  =============  ============
reference       0.278         0.249          0.252
pmos_line       0.292         0.258          0.262
ncas            0.321         0.318          0.286
pcas            0.386         0.304          0.357
ncas1           0.294         0.260          0.264
pcas1           0.335         0.283          0.314
loop            0.213         0.199          0.226
loop_diode      0.234         0.214          0.245
ncasr           0.287         0.262          0.260
pcasr           0.301         0.258          0.287
a_tail_n        0.327         0.287          0.305
a_tail_p        0.322         0.305          0.362
a_fold_1        0.272         0.256          0.260
a_fold_2        0.236         0.220          0.252
a_tail_p_line   0.232         0.213          0.244
a_fold_cascode  0.316         0.299          0.326
a_clamp_line    0.232         0.214          0.247
a_sink          0.379         0.304          0.345
a_chain_p       0.382         0.302          0.349
a_chain_n       0.383         0.302          0.350
b_tail_n        0.866         0.690          0.269
b_tail_p        0.291         0.235          0.678
b_fold_1        0.236         0.220          0.248
b_fold_2        0.236         0.220          0.251
b_tail_p_line   0.232         0.213          0.244
b_fold_cascode  0.251         0.238          0.292
b_clamp_line    0.232         0.214          0.246
b_sink          0.335         0.294          0.311
b_chain_p       0.336         0.288          0.313
b_chain_n       0.337         0.289          0.315
a_copy_source   0.297         0.258          0.281
b_copy_sink     0.279         0.248          0.254
==============  ============  =============  ============

The start-up of the constant-gm loop is still covered only by the documents.
The fault tests/faults/startup_removed.patch takes out the start-up and M26, so that the loop can rest at zero current.
In a probe deck on an earlier state of this design, not kept, the loop without them carried 1 nA for the whole 4 us after EN at ss_cold_rcmax with X open, and at tt its branches settled only 1.0 us after EN.
Now that every case returns it could be a [[fault]] of signoff/inductor.toml that must fail settle, but its enable runs at 13 corners would cost about 20 CPU-minutes against CI's budget, and the locked pending list has no row for it, so it is not one yet.

Large signals
-------------

The first gyrator (e4054cb) did not return from every state: with 10 pF at X precharged to either rail it settled into a 300 to 500 mV limit cycle at 12 of the 13 corners, and the tree before this one at all 13.
Each buffer then compared X with VREF in one input pair and Y with VREF in the other, so each pair carried the whole swing of X, both saturated once X moved about 0.1 V, and the first stage's output was the small difference of two saturated pairs.
The loop's gain and bandwidth fell with amplitude, and the lag they left was a negative conductance at X which at that amplitude outweighed GL, while a small kick still decayed.
In the wake bench's run on the first gyrator the pin swung at tt between 0.421 and 0.816 V and N between 0.12 and 1.04 V.

The gyrator's follower (doc/conveyor.rst, The gyrator's follower) takes the cause away in three steps.
Its pairs see only the error between X and Y, so they stay linear while X swings.
An NMOS and a PMOS pair side by side keep that gain with X anywhere from rail to rail, where an NMOS pair alone let the open pin cycle at ss_cold_rcmin (attempt 4).
And a clamp keeps the output device's gate from slewing to VDD while X sits below the class-A sink's floor of 0.37 to 0.40 V (design review L6), so the follower comes back at once when X does.
The hold on N and the ready delay were also made stronger, because a start that left N 0.1 V off VREF kicked the 10 pF tank into a ring that kept B's tails outside their band for microseconds (Start-up, above).

Enable and overload
~~~~~~~~~~~~~~~~~~~

In the sign-off run every case of the enable bench returns at every corner, the two 10 pF rail cases included: the pin, X and N end within 0.0072 mV of the reference instance, the largest at ss_cold_rcmax in the case of 1 nF from VDD.

The ringdown bench drives X to each rail while the block is on, through a switched 100 Ohm from 2 us to 3 us, with X open, 10 pF and 1 nF, each block starting from the held equilibrium of the kick cases (design review L5).
A case whose X is not within 50 mV of its rail at the release leaves op_shift_mv unprinted, so ring_op fails.
At the release X was between 1.1976 and 1.1982 V in the cases pulled to VDD and between 3.9 and 7.0 mV in those pulled to VSS.
The largest final shift of any node in any of the nine cases was 0.0052 mV, at ss_cold_rcmax after 1 nF was released from VDD, so ring_op now covers recovery from overload with its margin nearly whole.
Each load runs as a circuit of its own in the one deck, the open pin over 21 us, 10 pF over 30 us after the release and 1 nF over 152 us, so no instance pays for another's window.

Recorded attempts
~~~~~~~~~~~~~~~~~

Each attempt is a patch in analysis/wake/, and ``make wake-attempts`` applies each to a copy of the tree and runs the wake bench at every corner: the enable bench's X-open case and its two 10 pF rail cases over 41 us, and two blocks on from the start whose open pin is driven to each rail through 100 Ohm from 2 to 6 us and released.
Attempts 1 to 4 were made on the buffer; their patches now put back the buffer-based gyrator of commit 92c9bf9 as well, and were not run again, so their figures are those of the first gyrator's run, before the bench had its overload cases.
Figures are the pin's peak-to-peak over the bench's last 5 us.

=======================  ============================================  ===========================================================
attempt                  change                                        result
=======================  ============================================  ===========================================================
1 rl_five_units          RL of five units, 50 kOhm                     10 pF returns at the six hot corners and keeps 333 to
                                                                       363 mV at tt and the six cold corners
2 degenerated_pairs      each input device of both buffers             10 pF keeps 297 to 420 mV at all 13 corners, and X open
                         degenerated by one 10 kOhm unit               cycles at ss_hot_rcmin and ff_hot_rcmin, 494 to 531 mV
3 output_w2_l1           output and copy mirror devices at W/L 2 in    10 pF keeps 120 mV at ff_cold_rcmax and returns elsewhere,
                         place of 16                                   but the reference sits at a second DC state with N 344
                                                                       to 463 mV above VREF at ss_hot_rcmax, ss_hot_rcmin,
                                                                       ff_hot_rcmin and fs_hot
4 follower_error_pair    each buffer compares X with Y in its first    10 pF returns at all 13 corners, but X open cycles at
                         pair and rests the second at VREF             ss_cold_rcmin between 0.222 and 0.952 V
5 follower_half_tails    the follower with each pair on half its       10 pF keeps 473 to 539 mV at ss_cold_rcmax, ss_cold_rcmin,
                         tail, and no clamp                            sf_cold and fs_cold, and 1 to 10 mV at three hot
                                                                       corners; X open cycles at four corners; both overloads
                                                                       cycle at all 13, 732 to 1053 mV; the reference latches
                                                                       with N 169 mV high at ss_hot_rcmin
6 follower_no_clamp      the follower without the clamp                10 pF returns at all 13 corners, but X open cycles
                                                                       at ss_cold_rcmin, 849 mV, and both overloads at
                                                                       ss_hot_rcmin and ss_cold_rcmin, 779 to 849 mV
7 follower_degenerated   each pair on split tails with 36 kOhm         X open and both overloads return at all 13 corners,
                         between its sources, and the clamp's diode    and 10 pF still rings at 1.2 and 2.0 mV at the two
                         at 1 um                                       ss_hot corners; in its sign-off run passive reached
                                                                       90.08 deg and settle 2.85 us at ss_hot_rcmin
this tree                the follower: both pairs on full tails,       every case returns at every corner, the largest
                         undegenerated, with the clamp                 peak-to-peak 0.0006 mV
=======================  ============================================  ===========================================================

Attempt 4 showed that the error-only connection ends the 10 pF cycle, and that X's start-up swing leaves an NMOS pair's common-mode range at ss -40 C.
Attempts 5 to 7 are this issue's three, each a step back from the delivered follower.
Attempt 5 matched the buffer's transconductance, and so its slew, and left the loop too slow at large signals almost everywhere.
Attempt 6, full tails and no clamp, returned from 10 pF at every corner, which the first gyrator did at none, but at ss_cold_rcmin and ss_hot_rcmin the open pin cycled from EN or after an overload: X dips below the sink's floor, the first stage's output runs to VDD, and the ring outruns its return.
The clamp ends that, and the tree's follower returns in every case of the bench at every corner.
Attempt 7 answers the follower's one weakness, its high-frequency margin: degeneration halves each pair's transconductance at the same current, so the crossing falls to the buffer's and the margin rises to 60 to 74 deg, while the slew stays.
But in ``signoff run signoff/inductor.toml`` on that design passive missed at ss_hot_rcmin, which we read as the lower bandwidth's lag at 5 MHz, settle missed at five corners, up to 2.85 us at ss_hot_rcmin, and beta fell to 0.971 at ff_hot_rcmin, which we put down to the closer clamp's leakage, 0.14 uA into the gate there in an operating-point probe.
With the three attempts of this issue recorded, we keep the undegenerated follower, which meets every binding row on the schematic but mc_ql at ff -40 C and returns from every state we tried, and list that miss and its high-frequency margin as open (Results, above).

Wake study
~~~~~~~~~~

``make wake-study`` runs a study outside the sign-off at every corner: EN rising with X precharged through 100 Ohm to 0, 0.3, 0.9 and 1.2 V, with X open, 10 pF, 100 pF and 1 nF, and with 10 pF, 100 pF and 1 nF EN dropped for 0.5 us in the middle of a ring started from 0.9 V and raised again, 19 cases in all.
tools/wake_bench.py writes its four decks, one for each load, and tools/wake_table.py the table below from their logs.
A case returns when the pin's peak-to-peak over the last part of its window is at most 10 mV and the middle of that range is within 10 mV of a reference instance's, whose EN rises over the first 0.1 us.
In its run on this tree every case returned at every corner.

==================  ========================  =========================  ====================
case                corners where it returns  largest peak-to-peak (mV)  largest offset (mV)
==================  ========================  =========================  ====================
X open from 0 V     13 of 13                  0.00 (ff_cold_rcmax)       0.00 (fs_cold)
X open from 0.3 V   13 of 13                  0.00 (fs_cold)             0.00 (ff_cold_rcmax)
X open from 0.9 V   13 of 13                  0.00 (fs_cold)             0.00 (ff_cold_rcmax)
X open from 1.2 V   13 of 13                  0.00 (fs_cold)             0.00 (ff_cold_rcmax)
10 pF from 0 V      13 of 13                  0.01 (ss_hot_rcmax)        -0.00 (ss_hot_rcmax)
10 pF from 0.3 V    13 of 13                  0.00 (ss_hot_rcmax)        -0.00 (ss_hot_rcmax)
10 pF from 0.9 V    13 of 13                  0.00 (ss_hot_rcmax)        0.00 (ss_hot_rcmax)
10 pF from 1.2 V    13 of 13                  0.00 (ss_hot_rcmax)        0.00 (sf_hot)
10 pF, EN dropped   13 of 13                  0.00 (sf_hot)              0.00 (fs_hot)
100 pF from 0 V     13 of 13                  0.00 (fs_cold)             0.00 (fs_cold)
100 pF from 0.3 V   13 of 13                  0.00 (fs_cold)             0.00 (fs_cold)
100 pF from 0.9 V   13 of 13                  0.00 (fs_cold)             0.00 (fs_cold)
100 pF from 1.2 V   13 of 13                  0.00 (fs_cold)             0.00 (fs_cold)
100 pF, EN dropped  13 of 13                  0.00 (fs_cold)             0.00 (fs_cold)
1 nF from 0 V       13 of 13                  0.00 (ff_cold_rcmax)       -0.00 (ff_hot_rcmax)
1 nF from 0.3 V     13 of 13                  0.00 (ff_cold_rcmax)       0.00 (ff_cold_rcmax)
1 nF from 0.9 V     13 of 13                  0.00 (ss_hot_rcmax)        -0.00 (ff_hot_rcmax)
1 nF from 1.2 V     13 of 13                  0.00 (ss_hot_rcmax)        0.00 (fs_cold)
1 nF, EN dropped    13 of 13                  0.00 (ss_hot_rcmax)        -0.00 (ff_hot_rcmax)
==================  ========================  =========================  ====================

The run took 45.9 CPU-minutes, 6 minutes on this machine's eight cores, with the 100 pF and 1 nF windows at 152 us after the last rise of EN, as the enable bench's.

Against the model
-----------------

tests/test_gyrator_cores.py runs the gyrator at tt on the schematic and analysis/cores.py with the conveyors' measured figures in place of the budget's, and compares Lp and QL at 1 MHz with X open and the decay rate of the slowest mode, the ring with 1 nF at X.
The schematic's Lp and QL come from the zin bench.
The decay comes from the study bench benches/gyrator/decay.spice, which holds N as the ringdown bench does, kicks X with 1 pC, and reads the ring's half peak-to-peak 30 us apart.
Each measured figure goes where its bench measured it.
alpha and beta are taken against the current in the conveyor's own resistor, so the model's E nodes carry no capacitance of their own: with Cn and Cy there as well, cores.py copied that capacitive current a second time and read QL as 8.5.
The copy of B leads and that of A lags at 1 MHz, by 0.56 and 0.01 deg at tt in the conveyor bench of the sign-off run on this tree, which no pole stands for, so the model's copies have none.

The figures of ``python3 -m pytest -s tests/test_gyrator_cores.py`` on this tree:

=======================  =========  ===========  ==========
figure at tt             schematic  cores.py     accepted
=======================  =========  ===========  ==========
Lp at 1 MHz, uH          862.8      848.8        within 10%
QL at 1 MHz              12.9       10.8         within 40%
decay with 1 nF, 1/us    0.106      0.111        within 40%
=======================  =========  ===========  ==========

QL is the least exact because it is the small difference of the losses and the negative conductance that the loop's lag gives, about 1/(omega Lp) per radian of lag, 181 uS per radian at 1 MHz.
At every corner, ``signoff sim signoff/inductor.toml decay --schematic --samples 0`` on this tree gave decay rates from 0.091 per us at ss_hot_rcmax, a decay time of 10.9 us, to 0.150 per us at ff_hot_rcmin.

Not done yet
------------

- A follower whose loop keeps 60 deg of phase margin and whose gyrator keeps Re(Yin) positive above the band while it still returns from every overload (Results, above).
- The fault startup_removed as a [[fault]] of signoff/inductor.toml, within CI's time.
- A ready detector that cannot toggle while EN is high, under mismatch at ff -40 C too (Results, above).
- A bias whose operating point ngspice finds without the 1 pS node shunt that both configurations now set.
- The layout, and with it every row's layout item.
