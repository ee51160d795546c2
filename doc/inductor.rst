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

The figures are those of ``signoff run signoff/inductor.toml`` on the schematics, at all 13 corners and, for the mc rows, 30 fixed-seed samples at tt, and for the ring rows those of ``signoff sim signoff/inductor.toml ringdown --schematic --samples 0`` after the bench took its hold of N.
No layout exists yet, so each row's layout item stays pending.

.. list-table::
   :header-rows: 1
   :widths: 16 24 60

   * - row
     - limit
     - worst on the schematic
   * - idd_on
     - 200 uA or less
     - 125 to 149 uA at the 5 hot corners, no value at 8 corners
   * - lp_model
     - 0.9 to 1.1
     - 1.050 at ss_cold_rcmin
   * - rp
     - 0 kOhm or more
     - 57.8 kOhm at ss_cold_rcmin
   * - ql
     - 5 or more
     - 14.2 at ss_cold_rcmax
   * - mc_rp
     - 0 kOhm or more, 30 samples
     - 91.0 kOhm, tt sample 27
   * - mc_ql
     - 5 or more, 30 samples
     - 15.8, tt sample 27
   * - phase
     - 60 deg or more
     - 66.1 deg at ff_hot_rcmin
   * - passive
     - 90 deg or less
     - 88.1 deg at ff_hot_rcmin
   * - settle
     - 1 us or less
     - 0.056 to 0.062 us at the 5 hot corners, no value at 8 corners
   * - ring_open
     - 1 mV or less
     - 0.0069 mV at ff_hot_rcmax
   * - ring_tank
     - 1 mV or less
     - 0.058 mV at ff_hot_rcmax
   * - ring_lf
     - 1 or less
     - 0.34 at ff_hot_rcmax
   * - ring_op
     - 10 mV or less
     - 0.0069 mV at ff_hot_rcmax

The enable bench's transient stops with "timestep too small" shortly after EN rises at 8 of the 13 corners, tt and every cold corner among them.
Where it ran, every case, N pulled to either rail and the pin precharged to either rail with 10 pF or 1 nF, ended within 0.1 uV of the operating point, so G1 did not occur there.
At ss_hot_rcmin one enable run took about 10 minutes.
The stretch figure of design review G7, the smallest Re(Yin) from 5 to 500 MHz, is printed as re_yin_min_us and held by the stretch row hf_re_yin.
It is at least 1.41 uS at every corner, the least at ff_hot_rcmin, in the clean run of the fault trial named below, and it reached -0.53 uS there with eight RL units.
The planted latching case, tests/faults/conveyor_b_sign_reversed.patch, gives B the copy that pulls from X, so the loop turns positive, and it is a [[fault]] of signoff/inductor.toml that must fail ring_op on the schematic.
A block latched this way is latched already at its DC operating point, where a kick shows no departure, so the ringdown bench holds N through 1 mS at the voltage that two secant steps find to carry no current, and releases it as the kick enters X.
With the fault planted, ``signoff sim signoff/inductor.toml ringdown --schematic --corner tt`` in a patched copy of the tree gave a residual and op_shift of 530 mV.

Not done yet
------------

- The second simulation of issue 12, Lp, QL and the slowest ringdown decay at tt against analysis/cores.py with the conveyors' measured figures.
- A converging enable transient at every corner.
- The layout, and with it every row's layout item.
