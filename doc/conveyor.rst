The conveyor
============

The design
----------

One conveyor design serves both blocks.
It has four parts: a bias generator, a buffer, a current copy and the enable switches, all in sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim.
The specified MICCII- uses the buffer, a differential-difference amplifier wired as an inverting buffer (Vx + Vy = 2 VREF).
The gyrator's two conveyors use a follower of their own (Vx = Vy), whose first stage sees only the error between X and Y over the whole supply (The gyrator's follower, below).
The copy takes the buffer's output current to Z, and its three versions differ in sign and ratio.

The schematics are written as cell descriptions in ``xschem/source/*.cir``, from which tools/schematic.py writes the xschem schematics and symbols in xschem/.
``make netlists`` has xschem netlist them into build/xschem/.

==================  =======================================================================
cell                contents
==================  =======================================================================
bias                enable inverter, the (VDD - VGS)/Rb reference, a constant-gm reference
                    for the input pairs with its start-up, PMOS and cascode bias lines, and
                    the ready lines that release the gyrator's loop once the bias is up
buffer              two NMOS pairs with a telescopic cascode and PMOS load, class-A PMOS
                    output with a cascoded NMOS sink, Miller capacitor with a nulling
                    resistor, and the sink's bias chain
follower            NMOS and PMOS pairs side by side on the error between X and Y, folded
                    into NMOS cascodes and the buffer's cascoded PMOS load, the buffer's
                    output stage, compensation and sink chain, and a clamp on the output
                    device's gate
copy_minus          PMOS replica into a cascoded NMOS mirror that pulls the copy from Z,
                    and a cascoded PMOS source that puts back the sink current
copy_plus           PMOS replica that pushes the copy into Z, and a cascoded NMOS sink,
                    its cascodes on lines that stay off until the ready line rises
copy_miccii         as copy_minus with a 5:11 NMOS mirror and a PMOS source of 2.2 Ib
conveyor_minus      bias, follower, copy_minus: gyrator conveyor A, into N
conveyor_plus       bias, follower, copy_plus: gyrator conveyor B, back into X
conveyor_miccii     bias, inverting buffer, copy_miccii: the MICCII- with Iz = -2.2 Ix
==================  =======================================================================

Every conveyor has the ports y, x, z, vref, en, vdd and vss.
The gyrator takes the copy of A with the minus sign and the copy of B with the plus sign, so its loop is negative.

Signs of the copies
~~~~~~~~~~~~~~~~~~~

With every current taken into its terminal, "A Novel Grounded Inductor Realization Using a Minimum Number of Active and Passive Components" (Section II, equation 1) has Iz = -2 alpha Ix for the MICCII-.
The output device carries Ib - Ix, so the 5:11 NMOS mirror pulls 2.2 (Ib - Ix) from Z and a PMOS source puts back 2.2 Ib, and the current into the Z terminal is -2.2 Ix.
The gyrator's copies are counted as Iout/I(R), the current the copy drives into its node over the current X drives into R1, with the designed sign (design review G3): conveyor A pulls it from N and conveyor B pushes it into X.

The buffer
~~~~~~~~~~

The first stage compares Y with VREF and X with VREF in two NMOS pairs, each with its own tail, whose drains meet in NMOS cascodes and a low-voltage cascode PMOS mirror.
Wired as a follower, each pair would carry the whole swing of X rather than the error, and the gain falls once X moves more than about 0.1 V from VREF, which let the first gyrator keep a limit cycle with 10 pF at X (doc/inductor.rst), so the gyrator has its own follower.
The output stage is a PMOS common-source device with a PMOS cascode, driving X against a cascoded NMOS sink.
In a trial deck that is not kept, the buffer without these cascodes had a loop gain of 29 dB into 20 kOhm and an alpha 16% high, because the sink's own output conductance took signal current from X that the replica copied.

A capacitor from the first-stage output to a rail is clean at no single value over the corners (design review G5), so the buffer uses Miller compensation, 9 um square of cap_cmim with a 20 kOhm rppd nulling resistor.
The input pairs work in weak inversion, where gm is the tail current over n kT/q.
With tails from the (VDD - VGS)/Rb reference the loop's crossing fell by a factor of three from ff -40 C to ss 125 C in a trial that is not kept, so the tails come from a constant-gm reference instead: 1:4 NMOS devices with two 10 kOhm rppd units under the wide one, started by a 0.5/4 um PMOS from the main reference so it cannot rest at zero.
Its current rises with temperature, and the loop's crossing now spans 28 MHz (ff_hot_rcmax) to 58 MHz (ff_cold_rcmin) in the run logs of the conveyor bench.

The gyrator's follower
~~~~~~~~~~~~~~~~~~~~~~

The follower compares its feedback input, tied to X, with Y in both of its pairs, so the pairs carry only the error.
An NMOS pair alone leaves its common-mode range below about 0.45 V at ss -40 C, where X's start-up and overload swings reach, so a PMOS pair with the same inputs sits beside it.
The NMOS pair's drains go into the top of a folded cascode, the sources of the PMOS cascodes M9 and M10 over the mirror M11 and M12, and the PMOS pair's drains into the bottom, the NMOS fold sinks M25 and M26 under the cascodes M7 and M8.
The fold sinks carry 1.25 times the PMOS tail, so a cascode never runs dry while the PMOS pair steers its whole tail to one side.
The bottom cascodes take their gate from a low-voltage cascode bias of their own (M30 over M33, fed by M31), which holds the fold nodes 0.08 to 0.27 V above VSS over the corners (operating-point probes at six corners, not kept), so the PMOS pair still works with X at VSS.
M33 works in triode by design, and it is the one device that tools/headroom.py marks.

Each pair has a tail of the buffer's size, the NMOS one from the constant-gm line and the PMOS one mirrored from it through M27 and M28.
Around VREF both pairs conduct, so the first stage has twice the buffer's transconductance and twice its current to slew the Miller capacitor, and one pair's worth near either rail.
The output stage, the Miller capacitor with its nulling resistor, the sink chain and the cancelling capacitor are the buffer's.

The class-A sink sets a floor on X of 0.37 to 0.40 V into R1 (design review L6).
Below it the error grows without bound, and the first stage's output, the output device's gate, would slew to VDD and come back only as fast as the first stage's current charges it.
A clamp stops it about 0.2 V above its resting level instead: M34, a PMOS diode of one 4 um finger, and M35, a diode of the clamp device's type, set ch two diode drops below VDD on about 0.3 uA from M36, and M38, a PMOS from the gate to VSS with its gate on ch, takes the first stage's current once the gate rises past M34's voltage.
At rest M38 leaks 2.7 nA into the gate at tt and 22 nA at ff_hot_rcmin (operating-point probes, the one at tt kept as tests/cases/conveyor_op.spice), which the first stage's transconductance turns into an offset well under a millivolt.
With EN low, M29, M32 and M37 park the PMOS tail line, the fold cascode line and the clamp line at their rails.

The follower is fast because it must be: with X open, the gyrator's inductance and the few hundred fF at X form a ring that we estimate near 10 MHz, and after an overload the follower has to keep up with it.
Slowing it for the phase margin's sake let the open pin cycle after an overload at ss_hot_rcmin, with half tails (attempt 5 of doc/inductor.rst), with a Miller capacitor of 11 or 13 um square and the cancelling capacitors resized, and with degenerated pairs (probe decks, not kept).
Degenerated pairs with a clamp that takes hold closer to rest (attempt 7) do return, but miss passive and settle.
So the follower's own loop into 20 kOhm and 50 fF keeps only 30 to 54 deg of margin, crossing at up to 107 MHz at ff_cold_rcmin, and the gyrator's Re(Yin) is negative near 100 MHz, which doc/inductor.rst lists as a weakness.

Cancelling the compensation current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Miller capacitor and the capacitance at X draw current from X that does not flow in R1, and a replica of the output device copies it as if it did.
That current is about s (Cc + Cx) Vx, a lead of 1.3 deg at 1 MHz in conveyor_plus without correction in a trial that is not kept, and in the gyrator it adds a loss of G (Cx_A + Cx_B)/C at the pin (design review G6).
We take it out of the sink instead.
The sink's gate comes from a chain, an NMOS line into a PMOS diode (qp), a PMOS mirror into an NMOS diode (qn) and the sink, at a quarter of the sink current.
A capacitor from Y into qp takes the chain's current down by s C Vy, and the sink, four times larger, falls by the current that leaves X through the capacitors.
The output device then carries only the load current and the bias, which the replica copies exactly.
In the inverting form Y moves against X, so there the capacitor goes into qn.
The capacitor is 6.5 um square in conveyor_plus, 4.7 um in conveyor_minus and 2.5 um in conveyor_miccii, each sized so that the phase of alpha at 1 MHz is near zero at tt with the NMOS mirror's own lag in the two that have one.
The copy's own constant sink or source comes from a separate branch of the bias, because a constant current taken from the modulated chain would put the error back.

The enable
~~~~~~~~~~

EN drives an inverter in the bias cell.
With EN low the PMOS switch above Rb opens, so no reference current flows, and switches park every bias line, the first-stage output, the mirror gate, both chain nodes and the copy's diode at their rail.
X and Z are then at high impedance.
The gyrator's N and the plate of C are held at VREF by switches in the gyrator block (design review G1).

Start-up and start order
~~~~~~~~~~~~~~~~~~~~~~~~

The constant-gm loop has a second state in which it carries no current.
M26, a 0.5/4 PMOS from the PMOS line, lifts it out of that state, but slowly: at ss -40 C wcs the tails carried under 1% of their current for the first 0.4 us after EN and settled only 0.84 to 0.97 us after it (design review L1).
So the loop has a start-up of its own.
M29 sources about 0.25 uA from the PMOS line into node s against M30, a replica of the loop's diode at a quarter of its size.
While the loop carries less than about a fifth of its current, s rises and M32 pulls the loop's PMOS gate down, which drives the PMOS mirror's current into the diode.
Once the loop is up, M30 holds s within 20 mV of VSS and M32 is off.
With EN low, M31 holds s at VSS while the PMOS line sits at VDD and the loop's diode at VSS, so the start-up carries no current, and with EN high it carries M29's 0.25 uA.
M26 stays as a second way out of the zero state.

A ready detector tells the gyrator when the bias is up.
M33 sources about 0.25 uA into node r against a stack of three NMOS devices: M34, a replica of a tail, M35 on the NMOS cascode line, and M36, mirrored from a branch (M37 to M39) that carries current only once the PMOS line and the PMOS cascode line are up.
So r falls only when the tails and both cascode lines are up.
A current-starved inverter (M41 to M43) then charges C3, 5 um square, for about 0.2 us while the followers settle, and two inverters drive the ready lines rdy and rdyb.
With C3 at 3.5 um square, about 0.1 us, A's output stage had not settled when rdy rose at ss -40 C: the copy's constant source pushed 9.5 uA into N against a copy that had not started yet, the released N jumped 0.06 V, and the tank's ring kept B's tails outside their 1% band for 4 us (enable bench of this tree at ss_cold_rcmax, before the change).
With EN low, M40 holds r at VDD, so rdy falls as soon as EN does.

The ready lines set the start order of the gyrator.
The hold on N opens only when rdy rises.
Conveyor B's copy, the one that drives X, has both its cascodes on lines of their own, ncasr and pcasr, each a branch of the bias (M48 to M55) with a switch in series that closes on rdy and a switch that parks the line at its rail before that.
So neither half of B's copy reaches X until the bias is up, and then both come on together as their lines charge.
A's copy, constant source included, flows into the held N meanwhile, through a hold of 8/0.13 NMOS and 16/0.13 PMOS, four times the former width, which at ss -40 C kept N 0.075 V above VREF before the change and 0.019 V after.

We tried three other ways of holding B's copy in probe decks that are not kept, each at 13 corners with X open, N pulled to either rail and 10 pF at X left at VREF.
Switching the gate lines of the copies' constant parts released B's sink well before its replica, and the open pin fell to 0.25 V at tt.
Steering B's whole copy into VREF through a transmission gate at its output put the gate's resistance in series with the copy, which at ss -40 C, where neither device of the gate is well on, moved B's alpha by 1% and its high-frequency response.
Transmission gates from the shared lines to B's sink and cascode, with parking switches, settled within 0.37 us, but with rdy half way the gate and its parking switch both conduct and pull the shared line.
While the detector also watched the shared PMOS cascode line this gave the operating point a second solution with rdy low, which ngspice found in the zin bench at tt with B's copy off, and without that check ngspice still reached the operating point at ss_cold_rcmin only through its transient fallback.
The lines of B's own carry no current from the shared lines, but one loop remains: the detector has no hysteresis, and under mismatch at ff -40 C r can settle at the inverter's threshold, where the charging of B's own lines as rdy rises lifts r back over it, so rdy toggles for as long as EN is high.

The specified block's copy is not held: its loop has a real right-half-plane pole whatever its start (doc/stability.rst), and the ready lines of its bias are left unconnected.

The start-up and the ready logic make the operating point harder for ngspice to find.
At ss_cold_rcmin the zin and conveyor benches, which solve many bias generators at once, failed gmin and source stepping and reached the operating point only through ngspice's transient fallback, or not at all, so both block configurations give every node 1 pS to ground (rshunt), as tools/headroom.py does.
Even so, signoff noted that one zin run of the clean-clone run of commit b4a2cd6 converged only through the fallback.
A bias whose operating point ngspice finds without help is still open.

The cascode lines carry twice (NMOS) and three times (PMOS) the current they carried at first, as repeated fingers of the former devices so that their voltages stay the same.
At the former current, with 10 pF at X started at VREF, the tank's ring moved the PMOS cascode line's diode current out of its 1% band for 6.7 us after EN at ff_hot_rcmin, and the NMOS line's for 2.6 us, in probe decks that are not kept.
The ring reaches the lines through the gate capacitance of the large cascodes, whose sources move with the output current.

Devices
-------

Sizes are width over length in um, with the finger count where it is above one.
The buffer's output device and every replica have 1.6 um fingers, and the two halves of the 5:11 mirror have fingers of one size, so every copy ratio is a finger count.
In a trial that is not kept, an 8 um single finger carried 8% less current per width than five of 1.6 um, so ratios of unlike fingers would be off.

.. list-table::
   :header-rows: 1
   :widths: 22 14 28 36

   * - device
     - type
     - W/L (um)
     - role
   * - bias M4
     - nmos
     - 2/1
     - reference diode under Rb, four rppd segments of 0.5/78.75
   * - bias M22, M23
     - nmos
     - 8/2, 32/2
     - constant-gm pair over two 10 kOhm rppd units
   * - bias M24, M25
     - pmos
     - 4/1
     - constant-gm mirror
   * - bias M26
     - pmos
     - 0.5/4
     - constant-gm start-up from the PMOS line
   * - bias C1, C2
     - cap_cmim
     - 6 by 6
     - constant-gm mirror gate to VDD and reference gate to VSS, which keep its start-up smooth
   * - bias M1, M2
     - pmos, nmos
     - 4/0.13, 2/0.13
     - enable inverter
   * - bias M6, M7
     - nmos, pmos
     - 2/1, 4/1
     - PMOS bias line
   * - bias M9, M10
     - pmos, nmos
     - 2/1 and 1/8, two fingers each
     - NMOS cascode line, 3.3 uA
   * - bias M12, M13
     - nmos, pmos
     - 1.5/1 and 1.8/4, three fingers each
     - PMOS cascode line, 3.8 uA
   * - bias M15 to M21
     - both
     - 0.5 to 1.5 wide, 1 to 4 long
     - first-stage cascode lines at a quarter of the reference current
   * - bias M29 to M32
     - both
     - 0.5/4, 2/2, 0.5/0.13, 0.5/1
     - constant-gm start-up
   * - bias M33 to M39
     - both
     - 0.5/4, 2/2, 2/2, 2/1, 0.5/4, 0.5/1, 0.5/1
     - ready detector: threshold, tail replica, cascode-line checks
   * - bias M40 to M47, C3
     - both, cap_cmim
     - 0.5 to 1 wide, 0.13 to 4 long; 5 by 5
     - ready delay and the rdy and rdyb inverters
   * - bias M48 to M51
     - both
     - 3/1 and 1.5/8, three fingers each; 1/0.13, 0.5/0.13
     - B's NMOS cascode line ncasr, its switch and park
   * - bias M52 to M55
     - both
     - 1.5/1 and 1.8/4, three fingers each; 1/0.13, 0.5/0.13
     - B's PMOS cascode line pcasr, its switch and park
   * - follower M1, M2 and M3, M4
     - nmos, pmos
     - 8/1
     - NMOS and PMOS pairs, feedback input and Y
   * - follower M5, M6
     - nmos, pmos
     - 6/2, 8/2
     - tails, the PMOS one mirrored from the constant-gm line by M27, M28 (1.5/2, 2/2)
   * - follower M25, M26
     - nmos
     - 7.5/2
     - fold sinks
   * - follower M7, M8 and M9 to M12
     - nmos, pmos
     - as the buffer's
     - fold cascodes, PMOS cascodes and mirror
   * - follower M30, M33, M31
     - nmos, nmos, pmos
     - 0.5/2, 0.5/8, 1/2
     - low-voltage bias of the fold cascodes
   * - follower M34, M35, M36
     - pmos, pmos, nmos
     - 4/0.5, 1/0.5, 0.5/2
     - clamp line ch
   * - follower M38
     - pmos
     - 4/0.5
     - clamp on the output device's gate
   * - follower M15 to M24, R1, C1
     - both
     - as the buffer's
     - output stage, compensation, sink chain, enable switches
   * - buffer M1 to M4
     - nmos
     - 8/1
     - input pairs
   * - buffer M5, M6
     - nmos
     - 6/2
     - tails from the constant-gm reference
   * - buffer M7, M8
     - nmos
     - 4/0.5
     - first-stage NMOS cascodes
   * - buffer M9, M10
     - pmos
     - 8/0.5
     - first-stage PMOS cascodes
   * - buffer M11, M12
     - pmos
     - 6/1
     - first-stage mirror
   * - buffer M15, M16
     - pmos
     - 8/0.5, 8/1, 5 fingers
     - output device and cascode
   * - buffer M17, M18
     - nmos
     - 4/1, 4/2
     - sink and cascode
   * - buffer R1, C1
     - rppd, cap_cmim
     - 0.5/40, 9 by 9
     - nulling resistor and Miller capacitor
   * - buffer M19 to M22
     - both
     - 1.2/1, 2.4/1
     - sink chain, qp and qn
   * - copy_minus M1, M2
     - pmos
     - 8/0.5, 8/1, 5 fingers
     - replica and cascode
   * - copy_minus M3 to M6
     - nmos
     - 12/3 over 8/2
     - cascoded 1:1 mirror
   * - copy_minus M7, M8
     - pmos
     - 18.32/2, 9.16/1
     - constant source and cascode
   * - copy_plus M1, M2
     - pmos
     - 8/0.5, 8/1, 5 fingers
     - replica and cascode
   * - copy_plus M3, M4
     - nmos
     - 4.36/1, 4.36/2
     - constant sink and cascode
   * - buffer M25, M26
     - pmos
     - 8/0.5, 8/1, 5 fingers
     - the copy's replica and cascode, drawn in one mirror with the output device (doc/layout.rst)
   * - copy_miccii M3, M4
     - nmos
     - 12/3 over 8/2, 5 fingers
     - 5:11 mirror, diode side
   * - copy_miccii M5, M6
     - nmos
     - 26.4/3 over 17.6/2, 11 fingers
     - 5:11 mirror, output side
   * - copy_miccii M7, M8
     - pmos
     - 36.8/2, 18.4/1, 5 fingers
     - constant source of 2.2 Ib and cascode
   * - conveyor C1
     - cap_cmim
     - 6.5, 4.7 or 2.5 square
     - cancelling capacitor from Y into the sink chain

The constant sources and sinks of the copies are sized so that the copy's DC current into Z at 0.6 V is near zero at tt.

Operating point
---------------

At tt, 27 C, with Y and Z at 0.6 V and X into 20 kOhm to VREF, from ngspice on tests/cases/conveyor_op.spice (conveyor_minus, so the follower) with the kit's .spiceinit:

=======================================  ==========
quantity                                 value
=======================================  ==========
reference current (bias M4)              5.2 uA
constant-gm current (bias M22)           5.5 uA
NMOS pair tail, PMOS pair tail           3.9 uA, 2.9 uA
each fold sink                           4.6 uA
output device and sink                   12.1 uA
sink chain, each branch                  3.4 uA
clamp M38, leakage into the gate         2.7 nA
first-stage output (gate of M15)         0.713 V
NMOS tail node, PMOS tail node           0.357 V, 1.016 V
fold node                                0.152 V
NMOS cascode gate, PMOS cascode gate     0.868 V, 0.578 V
output cascode gate, sink cascode gate   0.441 V, 0.599 V
=======================================  ==========

The PMOS tail carries less than its mirror ratio gives because at a common mode of 0.6 V it has only 0.18 V across it.

Supply currents are in the characterisation table.

Headroom
--------

``python3 tools/headroom.py`` (``make headroom``) solves each form at the four corners with Y at 0.6 V, X into 20 kOhm of rppd and Z held at each end of its swing, 0.45 V and 0.75 V.
It prints VDS - VDSAT of every device in mV, taking the PSP model's vdss as VDSAT and magnitudes for PMOS, and marks the smallest of each column.
The enable switches and the inverter are left out, and so are the PMOS above Rb, which works in triode by design, and the start-up, the ready detector and its logic, which are switches or held in triode.
The tables below are its output.

Most devices work in weak or moderate inversion, where a few kT/q of VDS is enough, so a small positive margin is normal here.
The negative entries are these:

- The copy mirrors' diode-side cascode (copy_minus and copy_miccii M3) is in triode at the hot corners, down to -249 mV at ff_hot_rcmin, and at tt it has VDS of 93 mV against 173 mV of VDSAT.
  Its cascode gate and the bottom devices' VGS leave it too little room, so the diode's drain sits a few mV off the output's.
  Alpha stays within its rows at every corner, and a bias that tracks VGS would free it.
- The output cascodes at Z (copy_minus M5, copy_miccii M5) leave saturation at Z = 0.45 V at the hot corners, down to -113 mV, and copy_plus M2 at Z = 0.75 V at ff_hot_rcmin by -69 mV.
  So Z's linear swing at ff 125 C is less than the 0.15 V either side that the plan assumes, about 0.1 V.
- The buffer's input pairs are at -35 mV at ff_hot_rcmin, its first-stage PMOS cascodes at -7 mV there and its PMOS mirror at -8 mV at ss_hot_rcmax.
  The telescopic stack has about 0.1 V to spare over the corners, and beta stays at 0.989 or more.
- In the gyrator's follower the PMOS tail M6 is at -10 mV and the mirror M11 and M12 at -15 mV at ss_hot_rcmax, the fold sinks M25 and M26 at -15 mV at ss_cold_rcmin, and the output PMOS cascode M10 at -14 mV at ff_hot_rcmin.
  Doubling the mirror's width moved its margin to 15 mV but took the PMOS cascodes M9 to -47 mV at ff_hot_rcmin, so we kept the buffer's mirror.
  M33 of the fold cascode bias works in triode by design.

**conveyor_miccii**, VDS - VDSAT in mV

==============  ========  ========  ========  ========  ========  ========  ========  ========
device             ss_hot_rcmax       ss_cold_rcmin        ff_hot_rcmin       ff_cold_rcmax
--------------  ------------------  ------------------  ------------------  ------------------
Z (V)               0.45      0.75      0.45      0.75      0.45      0.75      0.45      0.75
==============  ========  ========  ========  ========  ========  ========  ========  ========
bias M4              163       163       310       310        85        85       216       216
bias M6              474       474       486       486       526       526       582       582
bias M7              305       305       428       428       224       224       334       334
bias M9              314       314       425       425       305       305       508       508
bias M10             245       245       342       342       183       183       255       255
bias M12             224       224       327       327       190       190       369       369
bias M13             399       399       479       479       332       332       391       391
bias M15              84        84        74        74       145       145       234       234
bias M16             221       221       349       349       152       152       260       260
bias M17             168       168       297       297       106       106       217       217
bias M19             379       379       437       437       376       376       490       490
bias M20             342       342       443       443       275       275       358       358
bias M22              88        88       237       237        24        24       156       156
bias M23             382       382       449       449       444       444       564       564
bias M24             310       310       422       422       226       226       320       320
bias M25             699       699       703       703       742       742       798       798
bias M26             702       702       691       691       734       734       768       768
bias M48             268       268       317       317       272       272       417       417
bias M50             245       245       341       341       182       182       255       255
bias M52             216       216       315       315       181       181       357       357
bias M54             398       398       479       479       332       332       391       391
buffer M1             25        25       166       166       -35       -35        39        39
buffer M2             24        24       164       164       -35       -35        38        38
buffer M3             25        25       166       166       -35       -35        39        39
buffer M4             24        24       164       164       -35       -35        38        38
buffer M5            185       185       161       161       234       234       238       238
buffer M6            185       185       161       161       234       234       238       238
buffer M7             29        29        59        59        90        90       209       209
buffer M8             28        28        27        27        93        93       175       175
buffer M9            119       119       284       284        -4        -4       154       154
buffer M10           121       121       317       317        -7        -7       189       189
buffer M11            -8        -8        14        14        24        24        46        46
buffer M12            -8        -8        14        14        24        24        46        46
buffer M15            17        17         5         5        70        70        47        47
buffer M16           161       161       298       298        77        77       257       257
buffer M17             4         4         8         8        18        18     **7**     **7**
buffer M18           137       137       300       300        86        86       303       303
buffer M19           486       486       500       500       532       532       589       589
buffer M20           300       300       423       423       221       221       330       330
buffer M21           607       607       604       604       649       649       691       691
buffer M22           173       173       316       316        94        94       222       222
buffer M25            19        19         6         6        73        73        48        48
buffer M26           402       402       471       471       373       373       517       517
copy_miccii M3  **-122**  **-122**       109       109  **-208**  **-208**        29        29
copy_miccii M4        45        45        53        53         7         7        47        47
copy_miccii M5       -39       256       132       429       -85       208       138       435
copy_miccii M6        68        80        53        60        78        97        50        57
copy_miccii M7       -12       -16   **-19**   **-22**        35        23        17        14
copy_miccii M8       310        11       448       149       228       -68       410       111
==============  ========  ========  ========  ========  ========  ========  ========  ========

smallest margin -208 mV: copy_miccii M3 at ff_hot_rcmin, Z 0.75 V
left out, enable switches and start-up logic: bias M1, bias M2, bias M3, bias M5, bias M8, bias M11, bias M14, bias M18, bias M21, bias M27, bias M28, bias M29, bias M30, bias M31, bias M32, bias M33, bias M34, bias M35, bias M36, bias M37, bias M38, bias M39, bias M40, bias M41, bias M42, bias M43, bias M44, bias M45, bias M46, bias M47, bias M49, bias M51, bias M53, bias M55, buffer M13, buffer M14, buffer M23, buffer M24, copy_miccii M9

**conveyor_minus**, VDS - VDSAT in mV

=============  ========  ========  ========  ========  ========  ========  ========  ========
device            ss_hot_rcmax       ss_cold_rcmin        ff_hot_rcmin       ff_cold_rcmax
-------------  ------------------  ------------------  ------------------  ------------------
Z (V)              0.45      0.75      0.45      0.75      0.45      0.75      0.45      0.75
=============  ========  ========  ========  ========  ========  ========  ========  ========
bias M4             163       163       310       310        85        85       216       216
bias M6             474       474       486       486       526       526       582       582
bias M7             305       305       428       428       224       224       334       334
bias M9             314       314       425       425       305       305       508       508
bias M10            245       245       342       342       183       183       255       255
bias M12            224       224       327       327       190       190       369       369
bias M13            399       399       479       479       332       332       391       391
bias M15             84        84        74        74       145       145       234       234
bias M16            221       221       349       349       152       152       260       260
bias M17            168       168       297       297       106       106       217       217
bias M19            379       379       437       437       376       376       490       490
bias M20            342       342       443       443       275       275       358       358
bias M22             88        88       237       237        24        24       156       156
bias M23            382       382       449       449       444       444       564       564
bias M24            310       310       422       422       226       226       320       320
bias M25            699       699       703       703       742       742       798       798
bias M26            702       702       691       691       734       734       768       768
bias M48            268       268       317       317       272       272       417       417
bias M50            245       245       341       341       182       182       255       255
bias M52            216       216       315       315       181       181       357       357
bias M54            398       398       479       479       332       332       391       391
follower M1         473       473       691       691       362       362       580       580
follower M2         473       473       691       691       364       364       580       580
follower M3         633       633       886       886       513       513       789       789
follower M4         632       632       886       886       511       511       789       789
follower M5         204       204       174       174       254       254       254       254
follower M6         -10       -10         8         8        32        32        85        85
follower M7         323       323       471       471       336       336       558       558
follower M8         353       353       460       460       370       370       540       540
follower M9         147       147       304       304        20        20       166       166
follower M10        116       116       315       315       -14       -14       184       184
follower M11        -15       -15         6         6        21        21        46        46
follower M12        -16       -16         7         7        19        19        46        46
follower M15         17        17         5         5        70        70        46        46
follower M16        160       160       298       298        77        77       257       257
follower M17          4         4         8         8        18        18         7         7
follower M18        137       137       300       300        86        86       304       304
follower M19        486       486       500       500       532       532       589       589
follower M20        300       300       423       423       221       221       330       330
follower M21        607       607       604       604       649       649       691       691
follower M22        173       173       316       316        94        94       222       222
follower M25         37        37       -15       -15        81        81         5         5
follower M26         38        38       -15       -15        82        82         5         5
follower M27        548       548       589       589       596       596       680       680
follower M28        279       279       392       392       201       201       298       298
follower M30        159       159       285       285        81        81       187       187
follower M31        493       493       611       611       496       496       693       693
follower M33       -158      -158  **-101**  **-101**      -164      -164   **-93**   **-93**
follower M34        141       141       314       314        70        70       233       233
follower M35        251       251       409       409       165       165       312       312
follower M36        347       347       211       211       468       468       371       371
follower M38        588       588       563       563       661       661       660       660
copy_minus M1        19        19         6         6        73        73        48        48
copy_minus M2       433       433       503       503       394       394       541       541
copy_minus M3  **-175**  **-175**        44        44  **-249**  **-249**       -22       -22
copy_minus M4        45        45        87        87        -2        -2        74        74
copy_minus M5       -72       221        99       396      -111       178       111       408
copy_minus M6        97       113        88        95        97       124        79        86
copy_minus M7        -5       -10       -13       -16        41        29        23        20
copy_minus M8       309        11       448       148       229       -67       410       111
=============  ========  ========  ========  ========  ========  ========  ========  ========

smallest margin -249 mV: copy_minus M3 at ff_hot_rcmin, Z 0.75 V
left out, enable switches and start-up logic: bias M1, bias M2, bias M3, bias M5, bias M8, bias M11, bias M14, bias M18, bias M21, bias M27, bias M28, bias M29, bias M30, bias M31, bias M32, bias M33, bias M34, bias M35, bias M36, bias M37, bias M38, bias M39, bias M40, bias M41, bias M42, bias M43, bias M44, bias M45, bias M46, bias M47, bias M49, bias M51, bias M53, bias M55, follower M13, follower M14, follower M23, follower M24, follower M29, follower M32, follower M37, copy_minus M9

**conveyor_plus**, VDS - VDSAT in mV

============  ========  ========  ========  ========  ========  ========  ========  ========
device           ss_hot_rcmax       ss_cold_rcmin        ff_hot_rcmin       ff_cold_rcmax
------------  ------------------  ------------------  ------------------  ------------------
Z (V)             0.45      0.75      0.45      0.75      0.45      0.75      0.45      0.75
============  ========  ========  ========  ========  ========  ========  ========  ========
bias M4            163       163       310       310        85        85       216       216
bias M6            474       474       486       486       526       526       582       582
bias M7            305       305       428       428       224       224       334       334
bias M9            314       314       425       425       305       305       508       508
bias M10           245       245       342       342       183       183       255       255
bias M12           224       224       327       327       190       190       369       369
bias M13           399       399       479       479       332       332       391       391
bias M15            84        84        74        74       145       145       234       234
bias M16           221       221       349       349       152       152       260       260
bias M17           168       168       297       297       106       106       217       217
bias M19           379       379       437       437       376       376       490       490
bias M20           342       342       443       443       275       275       358       358
bias M22            88        88       237       237        24        24       156       156
bias M23           382       382       449       449       444       444       564       564
bias M24           310       310       422       422       226       226       320       320
bias M25           699       699       703       703       742       742       798       798
bias M26           702       702       691       691       734       734       768       768
bias M48           268       268       317       317       272       272       417       417
bias M50           245       245       341       341       182       182       255       255
bias M52           216       216       315       315       181       181       357       357
bias M54           398       398       479       479       332       332       391       391
follower M1        473       473       691       691       362       362       580       580
follower M2        473       473       691       691       364       364       580       580
follower M3        633       633       886       886       513       513       789       789
follower M4        632       632       886       886       511       511       789       789
follower M5        204       204       174       174       254       254       254       254
follower M6        -10       -10         8         8        32        32        85        85
follower M7        323       323       471       471       336       336       558       558
follower M8        353       353       460       460       370       370       540       540
follower M9        147       147       304       304        20        20       166       166
follower M10       116       116       315       315       -14       -14       184       184
follower M11       -15       -15         6         6        21        21        46        46
follower M12       -16       -16         7         7        19        19        46        46
follower M15        17        17         5         5        70        70        46        46
follower M16       160       160       298       298        77        77       257       257
follower M17         4         4         8         8        18        18         7         7
follower M18       137       137       300       300        86        86       304       304
follower M19       486       486       500       500       532       532       589       589
follower M20       300       300       423       423       221       221       330       330
follower M21       607       607       604       604       649       649       691       691
follower M22       173       173       316       316        94        94       222       222
follower M25        37        37       -15       -15        81        81         5         5
follower M26        38        38       -15       -15        82        82         5         5
follower M27       548       548       589       589       596       596       680       680
follower M28       279       279       392       392       201       201       298       298
follower M30       159       159       285       285        81        81       187       187
follower M31       493       493       611       611       496       496       693       693
follower M33  **-158**  **-158**  **-101**  **-101**  **-164**  **-164**   **-93**   **-93**
follower M34       141       141       314       314        70        70       233       233
follower M35       251       251       409       409       165       165       312       312
follower M36       347       347       211       211       468       468       371       371
follower M38       588       588       563       563       661       661       660       660
copy_plus M1        18        13         5         3        71        59        47        44
copy_plus M2       311        12       449       149       227       -69       408       108
copy_plus M3        16        26        11        18        33        49        20        27
copy_plus M4       -16       280       149       447       -67       228       151       448
============  ========  ========  ========  ========  ========  ========  ========  ========

smallest margin -164 mV: follower M33 at ff_hot_rcmin, Z 0.75 V
left out, enable switches and start-up logic: bias M1, bias M2, bias M3, bias M5, bias M8, bias M11, bias M14, bias M18, bias M21, bias M27, bias M28, bias M29, bias M30, bias M31, bias M32, bias M33, bias M34, bias M35, bias M36, bias M37, bias M38, bias M39, bias M40, bias M41, bias M42, bias M43, bias M44, bias M45, bias M46, bias M47, bias M49, bias M51, bias M53, bias M55, follower M13, follower M14, follower M23, follower M24, follower M29, follower M32, follower M37

Characterisation
----------------

benches/conveyor.spice measures the gyrator's forms A and B and benches/miccii/conveyor.spice the MICCII-, each on instances of the conveyor cells biased as in the block, so that each block's configuration simulates only its own forms (design review L3).
X drives two 10 kOhm rppd units in series to VREF with 50 fF of wiring beside them, Z is held by a source, and alpha is measured at 10 kHz.
Each deck also sweeps Y from 0 to 1.2 V in 10 mV steps with X into R1 and prints the range of X over which it follows Y within 10 mV of its offset at VREF, the output range of design review L6; tests/test_conveyor_range.py runs the same lines on followers whose answer is known.
The stretch rows of signoff/inductor.toml (forms A and B) and signoff/miccii_inductor.toml (the MICCII-) hold the figures against the plan's budget at all 13 corners.
The figures below are those of ``signoff run signoff/inductor.toml`` and ``signoff run signoff/miccii_inductor.toml`` on this tree, on the schematics, the gyrator's taken while one deck still held all three forms and swept in 5 mV steps, which moved the range ends by under 0.3 mV at tt.
conveyor_loop_phase_margin is the buffer's loop in the MICCII-'s configuration and the follower's in the gyrator's.

=====================================  ============  =========================  ======================  ====  ========
row                                    budget        least (corner)             greatest (corner)       unit  missed
=====================================  ============  =========================  ======================  ====  ========
conveyor_loop_phase_margin             60 or more    63.12 (ss_hot_rcmin)       78.31 (ff_hot_rcmax)    deg   0 of 13
conveyor_loop_phase_margin (follower)  60 or more    30.25 (ff_cold_rcmin)      54.41 (ss_cold_rcmax)   deg   13 of 13
conveyor_tank_phase_margin             45 or more    11.26 (ss_cold_rcmin)      21.54 (ff_hot_rcmax)    deg   13 of 13
conveyor_miccii_alpha                  1.07 to 1.13  1.096 (sf_hot)             1.114 (ss_cold_rcmax)         0 of 13
conveyor_miccii_alpha_low              1.07 to 1.13  1.094 (ss_hot_rcmin)       1.112 (ss_cold_rcmax)         0 of 13
conveyor_miccii_alpha_high             1.07 to 1.13  1.097 (sf_hot)             1.115 (ss_cold_rcmax)         0 of 13
conveyor_miccii_alpha_phase_1m         -1 to 1       -1.08 (ff_hot_rcmin)       0.6306 (ss_cold_rcmax)  deg   2 of 13
conveyor_miccii_alpha_phase_5m         -3 to 3       -5.166 (ff_hot_rcmin)      3.517 (ss_cold_rcmax)   deg   7 of 13
conveyor_miccii_alpha_bandwidth        100 or more   28.15 (ss_cold_rcmax)      152.1 (ff_hot_rcmin)    MHz   7 of 13
conveyor_miccii_beta                   0.97 to 1     0.9893 (ff_hot_rcmax)      0.9989 (ff_cold_rcmax)        0 of 13
conveyor_miccii_beta_bandwidth         45 or more    38.37 (ff_hot_rcmax)       113.8 (ff_cold_rcmin)   MHz   2 of 13
conveyor_miccii_gz                     3 or less     0.4555 (ff_cold_rcmax)     0.6124 (ss_cold_rcmin)  uS    0 of 13
conveyor_miccii_rx                     50 or less    23.2 (ff_cold_rcmin)       238.1 (ff_hot_rcmax)    Ohm   6 of 13
conveyor_miccii_cy                     100 or less   31.92 (ss_cold_rcmin)      41.06 (ff_hot_rcmax)    fF    0 of 13
conveyor_miccii_idd_off                1 or less     0.0004391 (ss_cold_rcmax)  1.867 (ff_hot_rcmin)    uA    3 of 13
conveyor_miccii_idd_on                 140 or less   83.31 (ss_cold_rcmax)      136.7 (ff_hot_rcmin)    uA    0 of 13
conveyor_a_alpha                       0.97 to 1.03  0.9941 (ss_hot_rcmin)      1.013 (ss_cold_rcmax)         0 of 13
conveyor_a_alpha_low                   0.97 to 1.03  0.9921 (ss_hot_rcmin)      1.012 (ss_cold_rcmax)         0 of 13
conveyor_a_alpha_high                  0.97 to 1.03  0.9952 (ss_hot_rcmin)      1.015 (ss_cold_rcmax)         0 of 13
conveyor_a_alpha_phase_1m              -1 to 1       -0.7059 (ff_hot_rcmin)     0.583 (ss_cold_rcmax)   deg   0 of 13
conveyor_a_alpha_phase_5m              -3 to 3       -3.492 (ff_hot_rcmin)      3.011 (ss_cold_rcmax)   deg   4 of 13
conveyor_a_alpha_bandwidth             100 or more   34.02 (ss_cold_rcmax)      165.2 (ff_hot_rcmin)    MHz   7 of 13
conveyor_a_beta                        0.97 to 1     0.9959 (ff_hot_rcmin)      0.9993 (ff_cold_rcmax)        0 of 13
conveyor_a_beta_bandwidth              45 or more    81.57 (ss_hot_rcmax)       129.2 (ff_cold_rcmin)   MHz   0 of 13
conveyor_a_gz                          0.15 or less  0.201 (ff_cold_rcmax)      0.274 (ff_hot_rcmin)    uS    13 of 13
conveyor_a_rx                          50 or less    13.84 (ff_cold_rcmin)      80.85 (ff_hot_rcmax)    Ohm   6 of 13
conveyor_a_cy                          100 or less   63.41 (ss_cold_rcmin)      72.39 (ff_hot_rcmax)    fF    0 of 13
conveyor_a_idd_off                     1 or less     0.000464 (ss_cold_rcmax)   1.989 (ff_hot_rcmin)    uA    3 of 13
conveyor_a_x_low                       0.2 or less   0.3554 (ff_cold_rcmax)     0.395 (ss_cold_rcmin)   V     13 of 13
conveyor_a_x_high                      1 or more     0.9725 (ss_hot_rcmin)      1.056 (ff_cold_rcmax)   V     5 of 13
conveyor_b_alpha                       0.97 to 1.03  1.003 (sf_cold)            1.007 (ff_hot_rcmax)          0 of 13
conveyor_b_alpha_low                   0.97 to 1.03  1.006 (sf_cold)            1.008 (ff_hot_rcmax)          0 of 13
conveyor_b_alpha_high                  0.97 to 1.03  0.9984 (ss_cold_rcmax)     1.004 (ff_cold_rcmax)         0 of 13
conveyor_b_alpha_phase_1m              -1 to 1       0.4692 (sf_cold)           0.6882 (ss_hot_rcmax)   deg   0 of 13
conveyor_b_alpha_phase_5m              -3 to 3       2.341 (sf_cold)            3.471 (ss_hot_rcmax)    deg   6 of 13
conveyor_b_alpha_bandwidth             100 or more   46.45 (ss_hot_rcmax)       68.19 (ff_cold_rcmin)   MHz   13 of 13
conveyor_b_beta                        0.97 to 1     0.9959 (ff_hot_rcmin)      0.9993 (ff_cold_rcmax)        0 of 13
conveyor_b_beta_bandwidth              45 or more    86.6 (ss_hot_rcmax)        124.8 (ff_cold_rcmin)   MHz   0 of 13
conveyor_b_gz                          3 or less     0.2785 (ff_cold_rcmax)     0.3556 (ff_hot_rcmin)   uS    0 of 13
conveyor_b_rx                          50 or less    13.84 (ff_cold_rcmin)      80.85 (ff_hot_rcmax)    Ohm   6 of 13
conveyor_b_cy                          100 or less   90.9 (ss_cold_rcmin)       105.9 (ff_hot_rcmax)    fF    4 of 13
conveyor_b_idd_off                     1 or less     0.0004564 (ss_cold_rcmax)  1.985 (ff_hot_rcmin)    uA    3 of 13
conveyor_b_x_low                       0.2 or less   0.3554 (ff_cold_rcmax)     0.395 (ss_cold_rcmin)   V     13 of 13
conveyor_b_x_high                      1 or more     0.9725 (ss_hot_rcmin)      1.056 (ff_cold_rcmax)   V     5 of 13
conveyor_gyrator_idd_on                140 or less   142.4 (ss_cold_rcmax)      246.8 (ff_hot_rcmin)    uA    13 of 13
=====================================  ============  =========================  ======================  ====  ========

Missed budgets
~~~~~~~~~~~~~~

Budgets of the plan missed at some corners are listed here.
They are stretch rows and gate nothing, and the blocks' own rows show what each costs.

- Loop phase margin, 60 deg, in the gyrator's follower.
  It is 30 to 54 deg, the price of the speed that brings the open pin back from an overload (The gyrator's follower, above).
  The buffer keeps 63 to 78 deg.
  With the buffer the gyrator met this budget at every corner, so the follower lost it.
- Alpha bandwidth, 100 MHz.
  The figure is the first frequency where Iout/I(R) departs 3 dB from its 10 kHz value, and above the buffer's closed-loop bandwidth I(R) falls with Vx while the cancelling current keeps rising with frequency, so alpha rises.
  The lowest values are 28 MHz in the MICCII- and 34 MHz in A at ss_cold_rcmax, and 46 MHz in B at ss_hot_rcmax.
  What the zin rows see is the phase of alpha in the band, below.
- Phase of alpha at 1 MHz, 1 deg, and at 5 MHz, 3 deg.
  Forms A and B hold 0.71 deg at 1 MHz at every corner, while at 5 MHz A reaches -3.49 deg at ff_hot_rcmin and B 3.47 deg at ss_hot_rcmax.
  B met the 5 MHz budget with the buffer, at 2.97 deg, so the follower lost it too.
  The MICCII- spreads from -1.08 to 0.63 deg at 1 MHz and from -5.2 to 3.5 deg at 5 MHz, because its cancelling capacitor is small and its 5:11 mirror's lag moves with temperature.
- Beta bandwidth, 45 MHz.
  The follower now meets it, 81.6 MHz or more, and the MICCII- reaches 38 MHz at ff_hot_rcmax.
- Output conductance of A's copy into N, 0.15 uS.
  It is 0.20 to 0.27 uS.
  Its NMOS cascode works in weak inversion at 12 uA, where gm/gds of these devices is about 20, and the PMOS source adds a third.
  At tt this adds about 80 Ohm in series with Lp, against 500 Ohm of omega Lp at 100 kHz.
- Rx, 50 Ohm.
  In the follower it is 14 Ohm at ff_cold_rcmin and up to 81 Ohm at ff_hot_rcmax, where the loop gain with X unloaded is lowest, and in the buffer up to 238 Ohm there.
  In the gyrator it adds at most 0.4% to R1 and R2.
  In the specified block it sets the pin resistor (The specified block's pin resistor, below).
- Input capacitance at Y, 100 fF.
  Form B reaches 106 fF at ff_hot_rcmax, most of it its 6.5 um cancelling capacitor, with the follower's PMOS pair adding a few fF.
- Supply with EN low, 1 uA.
  It reaches 1.87 uA in the MICCII- and 1.99 uA in A at ff 125 C, all leakage, most of it in the constant-gm loop's wide device, whose drain the enable switch parks at VDD.
- Supply of both gyrator conveyors, 140 uA.
  It is 186 uA at tt and 247 uA at ff_hot_rcmin, with each conveyor carrying its own bias generator and the follower's PMOS pair, fold sinks and bias lines adding about 7 uA to each conveyor at tt.
  The gyrator shares one generator between its conveyors, and its own supply row is met (doc/inductor.rst).
- Output range at X, from 0.2 to 1.0 V, a target of this issue rather than a budget of the plan.
  The low end is 0.355 to 0.395 V, the class-A sink's floor into R1, and the high end 0.97 to 1.06 V, below 1.0 V at five hot corners.
  The gyrator returns from every state all the same (doc/inductor.rst, Large signals).

The inverting buffer into 10 pF behind the block's pin resistor keeps only 12.6 to 22.2 deg of phase margin (design review finding 13, ``signoff sim signoff/miccii_inductor.toml conveyor --schematic``).
That load belongs to the specified block, whose stability study expects it unstable, and we have not tried to widen it here.

The specified block's pin resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The buffer's Rx gives Zin(0) = Rpin - Rx/(2 alpha - 1), so the pin resistor Rpin must exceed Rx/(2 alpha - 1) at every corner, and passive is lost where it does not.
Where passive is missed, the zin bench finds its largest phase at the 100 kHz end of the band.
Rx is largest at ff_hot_rcmax, 238 Ohm (``signoff sim signoff/miccii_inductor.toml conveyor --schematic``), where Rx/(2 alpha - 1) is 199 Ohm with the zin bench's alpha of 1.098.
At the cold rcmin corners the same resistor sets the phase row at 100 kHz, where omega Lp is only about 320 Ohm.
So the design review's factor of 2 over Rx/(2 alpha - 1) is out of reach, and we draw R6 near the middle of the window between passive and phase, one rppd 2 um wide and 1.32 um long, 205.6 Ohm at tt.
The table gives the tries, each from ``signoff sim signoff/miccii_inductor.toml zin --schematic --samples 0`` with R6 of that length and 2 um wide.

==========  ============  ==========================  ==========================  ===========================
R6 length   R6 at tt      passive, worst (corner)     phase, worst (corner)       ql, worst (corner)
==========  ============  ==========================  ==========================  ===========================
0.84 um     95.8 Ohm      98.90 deg (ff_hot_rcmax)    71.52 deg (ss_cold_rcmax)   11.96 (ss_cold_rcmax)
1.0 um      164.2 Ohm     92.10 deg (ff_hot_rcmax)    67.75 deg (ff_cold_rcmin)   10.35 (ss_cold_rcmax)
1.32 um     205.6 Ohm     88.47 deg (ff_hot_rcmax)    62.46 deg (ff_cold_rcmin)   9.57 (ss_cold_rcmax)
1.6 um      241.8 Ohm     87.35 deg (ff_hot_rcmax)    58.21 deg (ff_cold_rcmin)   8.98 (ss_cold_rcmax)
2.55 um     364.5 Ohm     85.20 deg (ff_hot_rcmin)    46.37 deg (ff_cold_rcmin)   7.07 (ss_cold_rcmin)
==========  ============  ==========================  ==========================  ===========================

The first row is the resistor drawn before, 3 um wide, and the last gives twice Rx/(2 alpha - 1) at ff_hot_rcmax.
R6 at tt is read from a one-line ngspice deck, 1 mA into the rppd alone.
With R6 1.30 um or 1.35 um long, the ringdown bench stopped with "timestep too small" at tt (``signoff sim signoff/miccii_inductor.toml ringdown --schematic --corner tt``), and at 1.32 um it runs at all 13 corners.

Hand checks
-----------

tests/test_conveyor.py compares three kinds of figure with a hand calculation at tt.

Each comparison is also fed the measured value times 2, over 2 and with its sign turned, and must refuse all three, and a garbled or missing print must raise.
The figures are those of ``python3 -m pytest -s tests/test_conveyor.py``.

============================================  ==================  ==================  ==================
comparison                                    conveyor_miccii     conveyor_minus      conveyor_plus
============================================  ==================  ==================  ==================
alpha, measured against the drawn ratio       1.1083 against 1.1  0.9999 against 1    1.0057 against 1
(within 3%)
1 - beta against 1/(1 + T0)                   0.00216, 0.00221    0.00119, 0.00124    0.00119, 0.00124
(within a factor 1.3)                         T0 = 451            T0 = 809            T0 = 809
copy output conductance against the cascodes  481 against 500 nS  210 against 217 nS  296 against 314 nS
(within a factor 1.5)
============================================  ==================  ==================  ==================

The drawn ratio is the replica's fingers over the output device's, times the Z mirror's finger ratio where there is one, over 2 for the MICCII-.
T0 is the DC gain of the form's buffer loop broken at its feedback input, the buffer's for the MICCII- and the follower's for A and B, whose phase near 0 deg at low frequency also shows that the feedback is negative.
The cascode formula sums gds_bottom gds_cascode/(gm + gmb + gds of the cascode) over the NMOS and PMOS stacks at Z, with the devices' operating points from the same run.
