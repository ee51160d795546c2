Design review
=============

This table carries each finding of the plan's design review in our words, with the test or run that covers it, and one more case from a second reading of the plan (R1).
Where that test comes with a later part of the work, the last column says "not built yet".

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - With X open (current drive) at the tt budget, the terminal model has a real right-half-plane root at +20 to +30 MHz, and a kicked transient grows by e every 7 to 8 ns.
       The copy at Z has loop gain 2 alpha = 2.2 at DC and 1.1 above G/C, so any lag takes the loop through 1 on the positive real axis.
       None of over 8,000 parameter points with Rp > 0 was stable, and the AC rows still pass because they linearise about the unstable point.
     - serious
     - A stability study comes before any conveyor design (the plan's Stability section).
       The specified block is still built, its stability rows stay open under the out-of-reach rule if the pole is confirmed at transistor level, and stable cores with the same passives are compared.
     - Stability study in doc/stability.rst (analysis/stability.py): every bench termination at three corners has a real right-half-plane root, and a kicked behavioural deck agrees with the computed root within 10% (tests/test_stability.py).
       At transistor level, benches/miccii/ringdown.spice shows the root: every kicked case latches at every corner (rows ring_open, ring_tank, ring_lf and ring_op of signoff/miccii_inductor.toml), and tests/test_miccii_growth.py compares the growth with X open at tt with the root the study computes from the conveyor's measured figures (58 against 79 per us).
   * - 2
     - The first ring rows (late over early amplitude at X, at most 1) pass a block whose Z latched at 1.145 V while X stays at 0.601 V (figure 0), and a clipped 49 MHz limit cycle with a 10 pF tank (figure 0.95).
     - serious
     - The ring rows in the locked limits now take the residual departure of X, Y and Z from the operating point, the growth with 1 nF at X, and op_shift, which any latch fails.
     - The specified block's ringdown bench takes residuals and op_shift as the locked rows define them, and its own transient latches (ring_op 517 to 545 mV).
       The gyrator's ringdown bench starts from the held equilibrium, and its planted latching case (fault conveyor_b_sign_reversed of signoff/inductor.toml) fails ring_op.
   * - 3
     - With Rx = 50 Ohm, Zin(0) = -41.7 Ohm and Re(Zin) stays negative up to 437 kHz (phase 95 deg at 100 kHz).
       With 470 pF at X a disturbance grows from 0.47 mV to 0.43 V in 360 us, and the phase row sets only a minimum.
     - serious
     - A series rppd resistor of at least 2 Rx/(2 alpha - 1) at the pin.
       New rows passive (phase at most 90 deg) and ring_lf.
     - Zin row passive and ringdown row ring_lf of signoff/miccii_inductor.toml.
       On the schematic passive is met at every corner with a pin resistor of 205.6 Ohm at tt.
       The conveyor's Rx reaches 238 Ohm at ff_hot_rcmax, and twice Rx/(2 alpha - 1) would cost the phase row at the cold rcmin corners, so the resistor holds a smaller factor (doc/conveyor.rst, The specified block's pin resistor).
   * - 4
     - The Z output conductance Gz enters Lp = C alpha beta/(G (G (2 alpha - 1) - Gz)), so lp_over_model = 60/(60 - Gz in uS).
       Plain Z devices at 55 uA give 7 to 26 uS, which reads 1.13 to 1.7 and fails lp_model, and above about 19 uS Rp turns negative.
     - serious
     - A Gz budget of 3 uS with both Z devices cascoded.
       Gz is measured on the separate conveyor instance and printed.
     - The Lp/model column of the budget table in doc/analysis.rst (``python3 analysis/derive.py --budget``), with the closed form tested in tests/test_derive.py.
       Zin figure gz_us and row lp_model, not built yet.
   * - 5
     - A 10 uA peak triangle moves Z by ±0.37 V (±0.41 V at rcmax), down to 0.19 V, where the 5:11 mirror delivers 81 to 84% of its current, so lp_transient fails.
     - serious
     - Triangle at 2 uA peak.
       The linear current range of about ±3 uA goes in the headroom table and the datasheet.
     - Triangle row lp_transient and the datasheet, not built yet.
   * - 6
     - A Miller capacitor returns its current to X outside the copied device, so it counts as Cx.
       50 MHz needs 0.35 pF, more than the whole 0.25 pF budget, and the buffer as drawn in the plan gives 59.0 deg at tt and 44.8 deg at ss_hot_rcmax at 5 MHz.
     - serious
     - Route the compensation current through the copied path, or count it in a Cx budget now cut to 0.2 pF.
     - Budget table in doc/analysis.rst with Cx = 0.2 pF at every corner.
       Zin row phase, not built yet.
   * - 7
     - The Z mirror diode sits at 0.35 V and Z at 0.6 V, so a 1 um mirror reads 10 to 15% high and alpha is 1.23 to 1.28 in circuit.
       Holding ±0.03 needs L = 4 um, which cuts the mirror bandwidth to 15 to 20 MHz.
       The primitive mirror row cannot see this, because it holds the output at the input's gate voltage.
     - serious
     - Match the diode's VDS to Z with a cascoded or regulated copy, and measure alpha at Z's in-circuit voltage.
       The alpha bandwidth budget is 100 MHz together with the chosen L.
     - Mirror part: benches/mirror.spice prints, beside the mirror_ratio figure, the ratio with the output held 0.25 V above the diode's gate voltage, judged by the stretch row mirror_ratio_high of ``signoff run signoff/primitives.toml`` at five corners.
       Alpha part: the zin measurement of alpha feeding lp_model, not built yet.
   * - 8
     - The rppd tempco (tc1 170 ppm/K) makes Lp at ss 125 C and wcs 1.39 times nominal, not 1.33.
       The phase margin at 5 MHz there is about 1 deg at the budget edges, not 10 deg.
     - moderate
     - The budget is rebuilt at every corner with the kit's corner and temperature values, with a beta bandwidth of 45 MHz at ss 125 C and 0.1 pF each for Cy and Cz.
     - Budget table in doc/analysis.rst, with the kit's corner and temperature values checked against ngspice in tests/test_derive.py.
       ``python3 analysis/derive.py --budget`` gives Lp at ss_hot_rcmax of 1.26 to 1.37 times nominal and a smallest phase of 71.6 deg, which does not reproduce the margin of about 1 deg; that difference stays open until the zin row phase, not built yet, measures it.
   * - 9
     - The stretch row lp_nominal cannot be met at the four rcmin corners.
       There C/G^2 is 0.583 mH and the model gives 0.535 mH, 0.67 of nominal, while raising it needs alpha below 0.985, where Rp is negative.
     - moderate
     - None in this release, and the row stays printed as unmet at those corners.
       Tuning G with switched rppd segments in the next release addresses it.
     - Zin figure lp_over_nominal, not built yet.
   * - 10
     - The z_mirror_one_to_one patch left the PMOS Z source at 2.2 Ib, so Z rails, the run may not converge, and the model divides by 2 alpha - 1 near zero.
       A crash does not count as a catch.
     - moderate
     - The patch scales the PMOS source with the mirror, and the post script prints a finite failing figure for every alpha.
     - tests/model.test holds finite figures at alpha = 0.5 and just either side.
       Fault entries z_mirror_one_to_one and z_mirror_one_to_one_lp_model of signoff/miccii_inductor.toml fail phase and lp_model, and tests/test_zin_model.py holds benches/zin_model.py finite at alpha = 0.5, either side of it and at 0.
   * - 11
     - QL from the values in Section IV of "A Novel Grounded Inductor Realization Using a Minimum Number of Active and Passive Components" is 45.58 at 1.59 MHz, which fails a 0.1% test against the paper's 45.5.
       That figure holds at omega = 1e7 rad/s (45.53).
     - moderate
     - The model test evaluates QL at omega = 1e7 rad/s.
     - tests/model.test (published-ql) at omega = 1e7 rad/s.
   * - 12
     - The Rp sign boundary is alpha = (beta + 3)/(2 (1 + beta)), which is 1.0084 at beta = 0.967.
       A classifier fixed at alpha = 1 calls alpha = 1.001, beta = 0.967 (Rp = -66.6 kOhm) positive-loss.
     - moderate
     - The boundary is computed from beta, with cases either side of it at beta = 1 and beta = 0.967.
     - tests/model.test, cases either side of each boundary at beta = 1 and beta = 0.967, and alpha = 1.001 at beta = 0.967.
   * - 13
     - With 10 to 12.5 pF on X (ring_tank and the resonator bench), the buffer loop alone keeps only about 15 deg of phase margin.
     - moderate
     - The buffer loop is designed for the largest bench load at X, and the tank and resonator benches run at every corner.
     - The conveyor bench prints the inverting buffer's loop phase margin with 10 pF behind the pin resistor (stretch row conveyor_tank_phase_margin of signoff/miccii_inductor.toml), 12.6 to 22.2 deg over the 13 corners on the schematic and 12.9 to 20.3 deg on the extracted conveyor (doc/layout.rst).
       Ringdown row ring_tank of both blocks at 13 corners.
       The resonator bench, not built yet.
   * - R1
     - No bench checks that the inductor reaches its working state after EN rises.
       A replacement core that is stable at its operating point but also has a saturated state, as a two-amplifier converter can, may sit with EN low for milliseconds with X at high impedance and only a capacitor on it.
       It then leaks to a rail and stays saturated after EN rises, while settle, bursts and ringdown still pass.
     - serious
     - The enable and bursts benches precharge X to each rail (capacitive load) before EN rises, and fail unless X, Y and Z return to the checked operating point.
     - benches/miccii/enable.spice precharges 10 pF and 1 nF to each rail and has an X-open case, and settle reads the whole window unless X, Y and Z all return within 10 mV.
       The specified block fails it at all 13 corners, waking latched.
       benches/gyrator/enable.spice adds X-open cases with N pulled to each rail and a 10 pF case left at VREF, and the gyrator fails it at all 13 corners in its 10 pF rail cases, which end in a limit cycle (doc/inductor.rst).
       Both bursts benches, not built yet.

Second round: the gyrator
-------------------------

The second round of the plan's review covered the gyrator and two quick transistor-level probes.
Each row gives the case in our words, the fix we made, and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - G1
     - With X open and N started 0.2 V or more from VREF, for example parked at a rail while EN is low, the gyrator falls into a sustained 5.8 MHz oscillation through slewing, while a 1 uA kick decays and ring_open, ring_op, enable and bursts all pass.
     - serious
     - N and the plate of C are held at VREF while EN is low, never at a rail.
       In the conveyor cells every inner gate is parked at a rail by a switch, and X and Z are left at high impedance, so the holding switches belong to the gyrator block.
     - benches/gyrator/enable.spice, X open with N pulled to each rail through 100 Ohm against the hold switch while EN is low: both cases return at all 13 corners.
       The conveyor bench prints the supply current with EN low (stretch rows conveyor_a_idd_off and conveyor_b_idd_off).
   * - G2
     - With 10 pF or 1 nF at X and X precharged to a rail, a correct block has not returned within a 5 us burst, and a supply current read during recovery fails idd_on.
     - serious
     - The return is judged after at least ten decay times of the load, settle is read on every bias branch current in the cases that start at the operating point (L1), and idd_on after X has returned.
     - The enable benches, over 400 us for the specified block and 200 us for the gyrator, whose slowest 1 nF decay time is 11 us by its decay bench.
       The bursts benches, not built yet.
   * - G3
     - Measured as -Iz/(2 Ix), the gyrator's copies read 0.5 with opposite signs, and lp_over_model reads about -0.25 on a correct block.
     - moderate
     - Each gyrator copy's gain is Iout/I(R) with its designed sign, 1.00 +- 0.03, and the model takes the magnitude of the loop's product.
     - benches/conveyor.spice prints a_alpha (copy pulled from N) and b_alpha (copy pushed into X) with their signs, held by the stretch rows conveyor_a_alpha and conveyor_b_alpha at 13 corners.
       tests/test_conveyor.py compares both with the drawn 1:1 ratio.
       The gyrator's zin bench measures both on separate instances and its lp_model row holds at 13 corners, and tests/test_gyrator_model.py covers the model's magnitude.
   * - G4
     - The first draft of the gyrator left out the study's 100 Ohm pin resistor, which halves the 1 nF root and slows G2.
     - moderate
     - The gyrator keeps the 100 Ohm rppd pin resistor.
     - xschem/source/resistors.cir, whose pin unit the zin bench measures as rs_ohm, and analysis/model.tcl, which takes it.
   * - G5
     - A follower compensated by a capacitor from its first-stage output to VDD has no value that is clean at both ss 125 C and ff -40 C.
     - serious
     - The buffer is a telescopic two-pair first stage with Miller compensation and a nulling resistor in rppd.
       Its input pair tails come from a constant-gm reference whose current is set by an rppd resistor, so the pair's gm and with it the loop's crossing follow 1/R across temperature.
       The buffer's loop phase margin into 20 kOhm and 50 fF at X is 62.1 to 77.4 deg over the 13 corners.
       The gyrator's follower, with twice the first-stage current and no more Miller capacitance, has only 30 to 54 deg, a listed weakness (doc/inductor.rst, Results).
     - Stretch row conveyor_loop_phase_margin of both block configurations, from benches/miccii/conveyor.spice for the buffer and benches/conveyor.spice for the follower.
   * - G6
     - Miller compensation returns its current to X outside the copied device, so Z leads Ix by 3.5 deg at 1 MHz, and in the gyrator QL fell to 6.0 and the smallest phase to 56.5 deg.
     - serious
     - The copy is made exact by cancelling the capacitive current in the output stage's sink.
       A capacitor from Y into the sink's bias chain takes the sink current down by the current that the Miller capacitor and the X node draw, so the output device carries only the load current and the replica copies it.
       In the follower the chain is entered at its PMOS diode and in the inverting form at its NMOS diode, because Y moves against X there.
       The phase of alpha at 1 MHz is within 0.75 deg of zero at all 13 corners in the gyrator's two forms, and from -1.08 to 0.63 deg in the MICCII- (doc/conveyor.rst).
     - Stretch rows conveyor_a_alpha_phase_1m, conveyor_b_alpha_phase_1m and conveyor_miccii_alpha_phase_1m, and the 5 MHz rows beside them.
       Zin rows phase and ql of both blocks at 13 corners.
   * - G7
     - Re(Yin) turns negative above about 70 MHz, down to -3.4 mS near 150 to 170 MHz at the cold corners, which an inductive load at the pin could excite.
     - moderate
     - The zin bench prints the smallest Re(Yin) from 5 to 500 MHz and where it turns negative, and the datasheet states the pin's high-frequency limit.
     - Stretch row hf_re_yin of the gyrator's zin bench at 13 corners.
       With the buffer it held at least 0.25 uS; with the gyrator's follower it is negative again at 11 corners, down to -65.9 uS near 99 MHz at ff_cold_rcmin (doc/inductor.rst, Results).
       The datasheet, not built yet.

Third round: large signals, layout and budgets
----------------------------------------------

The third round covered large signals in the gyrator, the block layout and the CI time.
Rows L1 to L6 concern limits and mode changes, L7, from issue 31, the ready detector, and B1 to B3 the budgets.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - L1
     - When EN rises, the constant-gm reference that feeds every tail carries under 1% of its current for about 0.4 us, and at ss -40 C wcs the tails, sinks and cascode lines settle 0.84 to 0.97 us after EN, while settle, read on Rb alone, reports 0.06 us.
       The hold on N is already released, so A's copy drives N to 1.199 V and B's sink pulls an open pin to 0.078 V, and 10 pF at X left at VREF still ends in the limit cycle.
     - serious
     - The constant-gm loop has a start-up, and a ready detector releases the hold on N and B's copy only once a tail replica and both cascode lines are up (doc/conveyor.rst, Start-up and start order).
       settle is the last time any bias branch current leaves its 1% band.
     - The enable benches, written by tools/enable_bench.py, read settle on every bias branch in every case and print each case's slowest branch (doc/inductor.rst, Start-up).
       Their measurement is tested on waveforms with known answers in tests/test_enable_settle.py.
       Both benches have a case with 10 pF at X left at VREF.
       The fault tests/faults/startup_removed.patch removes the start-up; it becomes a [[fault]] that must fail settle once the block returns from every state, since until then settle reads the whole window anyway (doc/inductor.rst, Start-up).
   * - L2
     - tools/check_rings.py passes an NMOS whose own ring was deleted when an outer ring of the block encloses it, so guard_ring_removed planted in a block with rings of its own would be caught by nothing.
     - serious
     - Each device is tied to its primitive's own ring: the nearest enclosing ring of the right type must lie within the gap that the primitive draws.
     - A nested case of the ring check and the block's guard_ring_removed fault, not built yet.
   * - L3
     - On the schematic at one corner the gyrator's enable bench takes 47 CPU-s, and after extraction the two blocks need about 107 CPU-minutes before the overload cases, the acceptance benches and the fault reruns, against the 100 that keep a 2-core machine within 60 minutes.
       A corner still in the limit cycle would take 6 minutes on the schematic.
     - serious
     - Each bench gets a CPU budget from its time per corner and the extraction factor, the enable cases become the first burst of the bursts deck, every 1 nF window is ten decay times of the slowest corner, and the conveyor bench runs in one configuration.
     - Each closing note gives every bench's CPU time per corner.
       The 1 nF windows of the gyrator's enable and ringdown benches are ten decay times at the slowest corner plus the slew, each ringdown load runs as a circuit of its own, the conveyor bench is split so that each configuration simulates only its own forms, and the latching fault runs its bench at tt alone.
       The specified block's enable bench runs 30 us, as long as its latch takes to show, and the extraction factor of each bench with the specified block's cells extracted is in doc/layout.rst.
       The budgets per bench and the bursts deck, not built yet.
   * - L4
     - A conductance of 0.1, 0.2 and 0.5 uS from N to VREF takes the phase at ff_hot_rcmin from 65.9 to 62.2, 58.8 and 49.8 deg, so no clamp at N can meet the phase row.
     - serious
     - No clamp at N; the start order of L1 answers G1.
       The hold switch on N is off in operation.
     - Zin row phase at ff_hot_rcmin, on the schematic: 65.7 deg (doc/inductor.rst).
   * - L5
     - A current pulse cannot put X at a rail at every corner: -30 uA reaches only 0.155 V at ff_hot_rcmin.
     - moderate
     - The overload cases drive X through a switched 100 Ohm to each rail, hold it until X is within 50 mV of the rail, and release it.
     - Six overload cases of the ringdown bench, X open, 10 pF and 1 nF from each rail, held by ring_op at 13 corners, which prints no figure if X missed its rail (doc/inductor.rst, Large signals).
       Their measurement is tested on known waveforms in tests/test_ringdown_overload.py.
   * - L6
     - The follower's class-A sink into R1 puts a floor of 0.37 to 0.40 V on X, below which the error saturates any first stage.
     - moderate
     - The gyrator's follower compares X with Y in an NMOS and a PMOS pair side by side, and a clamp keeps its first-stage output from slewing to VDD while X sits below the floor; the floor itself stays.
     - The conveyor bench prints the output range (stretch rows conveyor_a_x_low and conveyor_a_x_high and B's), 0.355 to 0.395 V at the low end over the corners.
       The enable and overload cases with X at each rail return at 13 corners, and so does the wake study from 0, 0.3, 0.9 and 1.2 V (doc/inductor.rst, Large signals).
   * - L7
     - Under mismatch at ff -40 C the gyrator's ready detector, which has no hysteresis, can toggle rdy while EN is high, which AC at tt cannot show.
     - serious
     - None yet.
     - Pending row inductor:spec:mc_ql (doc/inductor.rst, Results).
   * - B1
     - The gyrator's parts drawn with the primitives sum to 12,478 um2 and pack into 14,394 um2 before routing, which leaves about 600 um2 against the 15,000 um2 row.
     - serious
     - Shared ring edges, the bias and nulling resistors in the block's resistor array, a 2 pF array with a ring sized for one capacitor, and a placement-only top cell measured before routing.
     - The capacitor cell's dummy ring is 2.04 um deep, 2,783.6 um2 against 4,467.6, and the cells' areas are in doc/layout.rst.
       inductor.area_um2 on a placed top cell, not built yet.
   * - B2
     - At ff_hot_rcmin the phase row allows 244 Ohm of series loss at 100 kHz and 187 Ohm is used, and single via cuts with 150 um of narrow Metal4 would take the row to about 58 deg.
     - serious
     - The path from the x pin to A's Y tap is budgeted at 20 Ohm extracted, with the pin resistor at the pin, multi-cut vias and wide metal.
     - Phase row after extraction and the extracted pin-path resistance in doc/layout.rst, not built yet.
   * - B3
     - 25 fF on every inner node of the buffers and copies takes the passive row to 90.17 deg at ff_hot_rcmin.
     - moderate
     - Wiring on the first-stage outputs and the copies' inner nodes is budgeted at 10 fF each.
     - The specified block's budgeted nodes after extraction in doc/layout.rst, where every one is missed (a 23.2 fF, m 16.7 fF) with the reasons; the passive row after extraction of the top cell, not built yet.
