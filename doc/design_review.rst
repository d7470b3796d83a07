Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it (headroom, range,
stability and start-up at the worst corner, the sequencer's order of events, the CPU time of the longest run).
Each fault below was shown by such a case, and the plan was changed before design work started. The last
column names the bench or run that now covers it, or says plainly that it is not run yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Reference CM 0.1 V off the input CM moves OTA1's gate CM to 0.72 to 1.08 V. At ss_cold an NMOS pair
       is then left with under 0.1 V across its tail, and gain and settling collapse.
     - high
     - Input CM within 50 mV of the reference CM. OTA1 (lvt pair) works with its gate CM from 0.8 to 1.0 V
       at ss_cold.
     - The integrator1 bench prints the gate CM (gate_cm) and OTA1's tail voltage (tail_vds) at every
       corner. ``make review`` ran it at ss_cold with the input CM at 0.85 and 0.95 V (2026-12-23): gate CM
       0.910 and 0.895 V in the held φ2 (0.899 and 0.903 V in φ1), tail voltage 0.234 and 0.221 V,
       settling error 0.00002% and 0.0000%. VCM itself moved to 0.889 and 0.911 V.
   * - 2
     - In φ2, C_CDS is in series with OTA1's input capacitance, so β is 0.61 to 0.71, settling is slower and
       the static error 1/(A0 β) larger than planned.
     - medium
     - β of the real φ2 network. Settling judged against a held φ2, static error printed beside it. The noise
       bench uses the measured input capacitance.
     - ota1 bench (beta_int, the φ2 network's β); integrator1 bench (settle_error_pct, static_error_pct);
       noise bench (cin_ff, beta).
   * - 3
     - OTA2's lowest phase margin is in φ1 and in reset, which a PM taken in the integrating phase misses.
     - low
     - PM rows take the worst of the hold, integrate and reset networks with real loads.
     - ota1 and ota2 benches print the PM of each network and the worst as pm_deg.
   * - 4
     - VDDA at 1.98 V with VDDD at 1.62 V leaves a VDDD-level pd at Vsg = 0.36 V on a VDDA PMOS.
     - medium
     - pd enters the VDDA blocks through a level shifter with no static current.
     - levelshift cell in the bias and pd benches. ``make review`` ran both at ff_hot with vddd at 1.88
       and 2.08 V (2026-12-23): power-down current 15.2 and 15.1 nA (the earlier pd deck, read before the
       current settled), bias start-up 0.0047 and 0.0046 us, OTA1 bias current 29.1 uA at both.
   * - 5
     - Powered up with pd low, the sequencer's flops start arbitrary and valid can rise before the integrators
       were reset.
     - medium
     - pd must be high while the supplies ramp.
     - The whole-circuit run (modulator bench) starts in pd. The reset test of the sequencer bench
       (``signoff sim signoff/drivermonitor.toml sequencer``) starts every flop unknown, drives pd high and
       counts unknown outputs through a wake-up: none on the RTL or on the gate netlist (2026-12-23,
       doc/sequencer.md).
   * - 6
     - A whole-circuit transient with the sequencer's transistor cells costs 10 to 17 CPU minutes, and seven
       of them would not fit CI.
     - medium
     - One whole-circuit bench a corner prints wake, DC error and current from one transient.
     - The 40-cycle slice at ff_hot under each integration setting (``make step-study``) and the
       modulator bench's own run time, recorded in doc/runtime.md.
   * - 7
     - With Cs = 1 pF the thermal total reaches 16.6 uV and the 82 dB design target does not close.
     - low
     - Thermal budget of 14 uV, Cs = 1.5 pF (doc/sizing.md).
     - noise bench at every corner, and the model bench at every corner, which prints sndr_db with its
       quantization, switch, op-amp and distortion parts separately (row sndr, stretch row beside it).

Second review
-------------

A second reading of the plan raised two cases. Each was simulated on the whole circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 8
     - After a long power-down, leakage leaves OTA2's outputs at a rail. Shorting each Cf2 in reset then
       ties the inputs to that rail, the input pair stays off, and v2 is still wrong when valid rises.
     - high
     - In reset, OTA2's inputs are tied to VCM and its outputs shorted together. OTA2 has a 2.5 uA sink on
       each first-stage output, so its CMFB can pull a stuck output back.
     - wake_rails bench: two wake-ups with OTA2's outputs starting at vss and at vdda, rows wake_from_rails
       and rails_valid_not_early at every corner.
   * - 9
     - The wake row timed the sequencer's counter, not the return of valid output. Valid could rise while an
       integrator was still wrong and the row would still pass.
     - medium
     - wake_us is taken at the first flagged bit from which 16 cycles obey the loop equations (decision sign
       and both integrator steps, read from the transistor waveforms). Flagged bits before it are counted.
     - modulator bench (wake_us, early_valid_bits), row valid_not_early at every corner; measurement tests
       in tests/test_measure.py.

Review of the landed macro
--------------------------

A review of the signed-off macro read its netlists, benches and CI run folders and rebuilt the model from
them. Each finding below names its failing case, the fix and the row, test or run that now covers it. The
figures of the last column are from the runs named in doc/sizing.md, doc/layout.md and doc/model.md.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ff, 1.62 V, 85 C the diode MB5 (W 2, L 1) needed a Vsg near 1.48 V at the doubled bias, vbpc sat
       near 0.14 V and the cascode M6 kept under 0.1 V at +0.25 V on one output. OTA1's gain was 61.7 dB at
       balance and 39.6 dB at 0.5 V differential, and no row watched the gain over the loop's swing.
     - high
     - Bias back to 2.5 times the core branch, the diode branches at half current with MB5 and MB6 sized for
       the swing edge, and the sources M3 and M4 at W/L 100 so that they and the cascodes fit in the 0.47 V
       above a 1.15 V output.
     - Project row ota1_gain_swing (ota1 bench, gain_swing_db, at least 60 dB, extracted, every corner). The
       crossings configuration holds the balanced and the swing-edge gain at ff_hot_1v62 and the other
       crossings (``make crossings``, doc/crossings.md). The attempts are in doc/sizing.md.
   * - R2
     - OTA1 drew 261 uA at tt against its budget of 150 uA, and the analog supply 354 uA at tt, while
       settling was four orders of magnitude under its limit.
     - medium
     - Bias multiple chosen from a recorded sweep at ss_cold with the 10 mismatch samples, slew included, as
       the least whose worst sample settles to half the limit. OTA1 now draws 150 uA at tt.
     - The sweep in doc/sizing.md (integrator1 bench at ss_cold, schematic). Row active_current (modulator
       bench, tt) and row settling_mismatch.
   * - R3
     - The ota1 schematic's comments gave the currents of the bias before it was doubled, 0.17 V on the tail
       where the bench gave 0.148 V, Cin 0.11 pF where it was 91 fF, and "settles in 5 ns" for one time
       constant. The noise table of doc/sizing.md predated the last landing.
     - low
     - Every comment of the ota1 schematic restated from the bench's operating point of the new sizes, and
       the noise table made again.
     - doc/sizing.md (Noise of the design, from the noise bench at each corner).
   * - R4
     - M3 and M4 were not in common centroid: the order A B B A A C B B A A B put their centroids at units 5.8
       and 6.2, about 1 um apart.
     - medium
     - Order A B B A B C A A B A B, both at unit 6.
     - tests/test_layout.py (test_ota1_rows_are_common_centroid, test_old_source_order_is_caught).
   * - R5
     - M9 and M10 faced opposite ways, and M11 and M12 split their fingers 2 : 1 against 1 : 2.
     - low
     - M9 and M10 as two fingers each and M11 and M12 as four, each device with as many fingers each way,
       in common centroid; the schematic's finger counts follow the drawing.
     - tests/test_layout.py (test_sink_mirrors_face_alike, test_mirror_directions_in_both_orders); LVS.
   * - R6
     - Nothing guarded common centroid. LVS only counts units, so two units of one side swapped stay clean.
     - medium
     - A test reads the orders and the capacitor map from the layout script and checks every centroid and
       the 180-degree turn of the array.
     - tests/test_layout.py, with a hand-made map of known centroids, two swapped units, the planted
       fault's map, and a missing or garbled map, which must fail.
   * - R7
     - Cs put its bottom plate on the summing-side node xp (79 fF to vss against 50 fF on ap).
     - low
     - Cs turned, with its bottom plate on the driven node ap (an). xp to vss fell to 53.5 fF. The coupling
       from ap to the Cf node went with the old track, so integrator 1's step is 1.3% below Cs/Cf, which the
       1-bit loop absorbs as a gain and the model reads from its own bench.
     - doc/layout.md (Effect of the redraw: integrator1 bench at ss_cold and ota1 bench at tt, before and
       after).
   * - R8
     - Magic's extraction appeared to count the met3-met4 overlap under capm again, about 20 fF a unit.
     - low
     - Checked on one extracted unit against the kit's model: Magic adds 22.2 fF to the kit's 496 fF, 4.5%
       high and the same on every unit, so the ratios hold. Not worked round.
     - doc/sizing.md (Extracted MIM units).
   * - R9
     - OTA1 changes, so the drawn integrator 1 must be DRC and LVS clean again and its layout fault still
       caught.
     - medium
     - Redrawn with the new sizes and the row 6 fingers at W 10.
     - signoff run signoff/integrator1.toml in CI (DRC, LVS, extraction, the settling row and the layout
       fault); doc/layout.png.
   * - R10
     - The agreement row could not tell a right model from a wrong one: models with b1 off by 20% or b2 by
       28% passed at 0.78% FS, and the model started from zero where the transistors started near
       v1 = +0.004 FS.
     - high
     - The model starts from the transistors' v1 and v2 at the first flagged bit. New rows from the same
       transient: the model's integrators fed the transistors' input and decisions must track v1 and v2,
       and b1 and b2 fitted to the waveforms must match the same fit of the model.
     - Project rows model_tracks_v1, model_tracks_v2, b1_fit and b2_fit (modulator bench, every corner);
       tests/test_figures.py (test_either_coefficient_off_by_5_percent_fails_its_rows); doc/model.md.
   * - R11
     - b1 fitted to the transistors was 0.2480, 0.2482 and 0.2477 at tt, ss_cold and ff_hot against the
       model's 0.2502.
     - medium
     - The static transfer bench counted two parasitics of the drawn integrator 1 (Cs's input plate to the
       Cf node, and OTA1's inputs to its outputs) otherwise than the clocked circuit does. b1 and b2 now
       come from a clocked bench of the circuit's own clock generator and DAC drive.
     - Rows b1_fit and b2_fit; doc/failures.md (Model's b1 read 0.9% high by the static transfer).
   * - R12
     - The SNDR row read one noise seed, the highest of eight at ff_hot, and its parts did not add up to the
       figure printed.
     - medium
     - The model bench runs eight seeds, sndr_db is the worst and the mean is printed beside it, and the parts
       come from the same records.
     - Rows sndr and sndr_stretch (model bench); tests/test_figures.py
       (test_error_parts_add_up_to_the_mean_error_of_the_records).
   * - R13
     - Op-amp noise was counted twice: each side's sampled-noise sum took the whole differential density.
     - medium
     - Each half takes Nop/2, in the model and in the noise bench. The noise row fell from 14.9 to about
       12.2 uV at ff_hot.
     - tests/test_noise.py (test_op_amp_noise_of_a_differential_integrator_is_the_single_ended_formula_with_the_differential_density);
       row noise; doc/sizing.md.
   * - R14
     - OTA2's gain at the edge of its swing was never measured, and the model used the balanced gain at both
       edges with the swing set to 1.0 FS.
     - low
     - The ota2 bench measures the gain at 0.78 FS, v2's bound for DC inputs up to 0.9 FS, and the model
       uses it.
     - ota2 bench (gain_swing_pos_db and gain_swing_neg_db, every corner), read by the model bench.
   * - R15
     - The dummy diodes OTA1_DIODE and OTA2_DIODE of the block benches held each other's devices.
     - low
     - Swapped back, and every dummy ib diode of the benches given its OTA's own size and junction areas.
     - tests/test_blocks.py (test_each_dummy_diode_is_the_diode_of_the_ota_whose_bias_it_loads).
   * - R16
     - The netlists of ota2, comparator, clockgen, bias, vcm, dacdrive and levelshift carried no estimated
       wire load, nor did the top cell's clock lines or the comparator's inputs and outputs.
     - medium
     - Wire loads at 0.15 fF/um, from the extracted lines of the drawn integrator 1, on lengths from an
       estimated floor plan.
     - doc/sizing.md (Wire loads, with the block benches before and after); every row in CI.
   * - R17
     - Python modules, benches, the testbench and the flow configuration began with a header, which this
       team keeps for RTL files only.
     - low
     - Headers removed.
     - Read; not a check.
   * - R18
     - Found while mending R1: the ota1 bench printed a common-mode margin of 437 deg at ss_cold, because
       cph unwrapped from a point a turn away, and the row took it as met.
     - medium
     - The phase at each crossover is taken within one turn below zero.
     - Rows ota1_pm and ota1_cm_pm; doc/failures.md (OTA1 common-mode margin read a turn high).
   * - R19
     - Found while rerunning every row with the wire loads: the synthesised sequencer's flops take clk
       from the pin with no clock buffer, and its reset flop drives 0.18 pF of switch gates and wire. At
       ff_hot the counter skipped counts and valid rose 3.30 us after the pd release; at tt valid fell for a
       cycle at 72.8 us (clean-clone CI run of commit 2448c7c).
     - high
     - The top cell drives the sequencer's clk through a kit clock buffer and its rst and rstb through kit
       buffers. The routed sequencer, with its own clock tree, is still to replace the synthesised netlist
       in the whole-circuit runs.
     - Rows wake, valid_not_early, retiming and their wake_rails rows at every corner; doc/crossings.md
       (the ff_hot_rc_high crossing and the mismatch samples); doc/failures.md.
   * - R20
     - Found while rerunning make mismatch after R19: in mismatch sample 1 at ss_cold, and without device
       bypass in the CI run of commit 20a3a79's wake_rails bench at ss_cold, the bs flop changed state
       18 to 19 ns after a clk edge with its inputs held, on internal nodes that the kit's cell netlists
       leave without junction or wire capacitance.
     - high
     - The whole-circuit decks put 1 fF from every node to ground and keep ngspice's own tolerances.
     - Rows retiming, rails_retiming and the model rows at every corner in CI; make mismatch and make
       crossings of commit d7becc4 (doc/crossings.md); doc/failures.md (A kit flop flipped with its inputs
       held).
   * - R21
     - Review of the landed logic: the whole-circuit runs simulated the sequencer's Yosys netlist, which
       has no buffers, so a dfrtp_1 drove rstb and the internal logic. OpenSTA at ss with the project's SDC
       gave 0.16 pF against the cell's 0.11 pF limit and a 2.16 ns slew against 1.5 ns, reaching the valid
       flop's D input too. The routed block was buffered and clean.
     - high
     - ``make all`` routes the sequencer first, and the whole-circuit runs simulate the routed netlist
       converted to the kit's cells, so the flow and the transistor runs share one netlist.
     - Rows wake, valid_not_early, retiming and the model rows at every corner on the routed netlist; the
       modulator bench at ff_hot (2026-12-24, doc/failures.md); row sequencer_electrical.
   * - R22
     - The datasheet promised that a pd pulse of any length clears every flop, and the testbench's
       glitches went down to 0.2 ns. The Liberty minimum pulse on RESET_B at ss is 0.37 ns, and a 0.2 ns
       pulse in ngspice at ss, 1.62 V, 100 C reset no flop.
     - medium
     - The datasheet states a shortest pd pulse of 2 ns, and the testbench's glitches start there.
     - Row pd_pulse_clears (pd_pulse bench, routed sequencer as transistors, every corner);
       ``make pd-pulse-sweep`` at ss, 1.62 V, 100 C (doc/sequencer.md: cleared from 0.44 ns, not at 0.23
       or 0.33 ns).
   * - R23
     - The sequencer's testbench failed a correct gate netlist on some seeds: pd rose 4.43 ns after a clk
       fall, and the read 5 ns after the fall came before the flops' 1 ns model delay.
     - low
     - pd edges are kept 10 ns from both clk edges.
     - ``make sequencer-seeds`` on 40 seed pairs, no failure (2026-12-24, doc/sequencer.md); before the fix
       6 of 30 pairs failed.
   * - R24
     - scripts/gates2spice.py turned ``assign y = _0_;`` the wrong way round and left port y connected to
       nothing, silently.
     - medium
     - An assign joins the internal net onto the port, and any other assign is refused.
     - tests/test_gates2spice.py, one test of each case.
   * - R25
     - flow/run.py counted electrical violations (slew, capacitance, fanout) but failed only on constraint
       warnings and routing failures.
     - medium
     - The count is a printed figure, and a report line the script cannot read fails the bench.
     - Rows sequencer_electrical and decimator_electrical; tests/test_flow.py on a real report of the
       unbuffered netlist (8 violations).

Review of the decimator and third-order plan
--------------------------------------------

The plan's decimator and third-order sections were reviewed with an ideal model of both loops and a
bit-exact sinc3. The decimator and the third-order mode are built, and each finding names the row, test
or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - 22-bit registers cannot hold +2^21, the word of a window of all ones, so a DC input of 0.999 FS read
       -2^21 in 37 of 43 words.
     - high
     - 23-bit integrators and differentiators, the result saturated to 2^21 - 1.
     - Decimator bench (row decimator_bench) with windows of all ones and all zeros on RTL and gates, 20
       words of all ones and 16 of all zeros a run; the planted fault decimator_no_saturation (4,272 failures on a
       scratch copy, doc/decimator.md); tests/test_decimator.py.
   * - 11
     - With the 1 : 8 : 16 weights kept, a fourth summer branch gives no stable third-order NTF, and a
       reset integrator 3 still loads v2 with its Cs2.
     - high
     - Summer units selected by order3; integrator 3's input switches open and its OTA off in second-order
       mode.
     - The model bench runs both modes at every corner (rows sndr, sndr3, stable_dc3). The ota2 bench takes
       its worst over integrator 2 in both modes and integrator 3 (rows ota2_pm, ota2_cm_pm). The
       integrator3 bench reads integrator 3's supply current in each mode (-4.8 to +6.2 nA in second-order
       mode, doc/sizing.md). The modulator bench runs the whole circuit in second-order mode (integrator 3
       present) and in third-order mode side by side at every corner in CI.
   * - 12
     - In third-order mode, DC inputs of 0.9 FS overload the loop again and again, so no word completes
       while data_valid stays high on a stale word.
     - high
     - Input range ±0.75 FS in third-order mode; data_valid falls with valid and returns only after a full
       window; an overload flag.
     - The decimator bench drops valid mid-word synchronously and by pd and checks that every output is zero
       at once and that data_valid returns at the third word (row decimator_bench). The model's stable_dc3
       row finds the largest DC input with no overload in 2^14 cycles with the noise on. The sequencer bench
       drives its closed ideal loop beyond ±0.75 FS in third-order mode and back, with the decimator's RTL
       clearing the flag (row sequencer_bench, planted fault sequencer_overload_short_run). The overload
       bench wakes the whole circuit at 0.95 FS and steps it back to 0.3 FS (rows overload_flag,
       overload_valid_low, overload_reset, overload_recovery, overload_flagged_out and overload_retiming at
       tt; ``make overload-corners`` for ss_cold and ff_hot).
   * - 13
     - The first flagged word comes a fixed 384 cycles after the first valid bit, not 382 to 510.
     - low
     - Latency stated as 384 cycles.
     - Decimator bench against the reference model; tests/test_decimator.py pins the third word's window to
       the first valid bit. Stated in the datasheet (Decimator).
   * - 14
     - A whole-circuit transient takes 662 to 690 s of analysis in CI; with integrator 3 it will take 12 to
       17 minutes.
     - low
     - CPU estimate raised.
     - doc/runtime.md records each whole-circuit run's analysis time in CI. The estimate was low: the
       sequencer's cells, not integrator 3, set the cost, and the runs took about twice as long as the
       second-order ones of the landed macro.
   * - 15
     - Sinc3 after the third-order loop aliases: 91 dB quantization SNR in the words against 101 dB at the
       modulator output.
     - low
     - Stated; thermal noise (about 21 LSB rms a word) still dominates.
     - The model bench prints the word noise per level in second-order mode and the words' SNR in both
       modes, at every corner (doc/model.md). Per level, the model shows thermal noise dominating the
       words only near mid-scale: the thermal part (16 to 22 LSB) leads at 2 to 11 of the 37 levels, none
       beyond ±0.35 FS, and the words spread by up to 93 to 100 LSB near ±0.9 FS. In third-order mode the
       words' SNR at -6 dBFS is 88.95 to 91.10 dB with the noise on (word_snr3_db), and the ideal loop
       gives 95.8 dB in its words against 98.2 dB at its output.

Review of the landed decimator
------------------------------

A review of the landed decimator and of the macro around it read the benches, the datasheet and the CI run
folders. Each finding names its failing case, the fix, and the row, test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R26
     - No run put the transistor circuit's bitstream through the decimator's gates, so no word of the whole
       macro was recorded.
     - medium
     - benches/converter.py: the whole circuit at five DC levels, 5 us of power-down and 520 cycles, its
       retimed bs and valid through the decimator's gate netlist in Icarus, the first flagged word against
       x × 2^21, against the reference decimator's word of the same bits, and against the model's word from
       the transistors' state.
     - ``make converter`` (benches converter and converter3). Built and checked on a record of the ideal
       loop; not yet run on the whole circuit in either mode.
   * - R27
     - The datasheet's DC offset (-1.6 ppm FS) and INL (0.14 to 0.24 ppm FS) were properties of the
       measurement: the offset was one noise seed's mean, the INL the floor that 192 words leave.
     - medium
     - The DC rows state the record's floor with the number of words, the offset row is the mismatch offset,
       and the word noise is given per level.
     - Model bench figures per level; scripts/datasheet.py and tests/test_datasheet.py; doc/model.md.
   * - R28
     - The model-tracking rows passed a 2% error in b1 or b2 (v1 0.75% FS against 1.5%, v2 0.19% FS against
       0.3%), while the transistors tracked to 0.0064% and 0.0020% FS.
     - medium
     - Limits of 0.05% FS for v1 and 0.02% FS for v2, and the same for the third-order run (v3 0.02% FS).
     - Rows model_tracks_v1, model_tracks_v2, model_tracks_v1_3, model_tracks_v2_3, model_tracks_v3;
       tests/test_figures.py replays a recorded window at tt with b1 and b2 scaled by 2%.
   * - R29
     - The noise estimate and the model took Cs, C_CDS and Cf at their nominal values at every corner, while
       the corners use the kit's low and high MIM parameters.
     - low
     - One MIM unit of each size is simulated through the corner's header, and the arrays are built from
       it.
     - Noise bench: 12.24 to 12.675 uV at ff_hot (doc/failures.md); model bench at every corner.
   * - R30
     - The record said the static bench read b1 0.85% high; it read 0.24646 against the clocked 0.24844 at
       tt, 0.8% low.
     - low
     - doc/model.md and doc/failures.md restated from the model bench at tt. With the schematic integrator 1
       both benches agree (0.25001 and 0.24996), so the drawn integrator's parasitics cause it; which of
       them sets the sign now was not studied.
     - Model bench at tt, and at tt with ``--schematic``.
   * - R31
     - The decimator's reference model repeated the RTL's register structure, so a shared misreading would
       pass both.
     - medium
     - model/decimator.py defines each word as the bitstream convolved with three 128-sample boxes, read
       every 128 cycles from the valid rise.
     - Decimator bench on RTL and gates (row decimator_bench); tests/test_decimator.py.
   * - R32
     - The pd_pulse deck and the sequencer's SDC loaded rst with 40 fF and rstb with 150 fF, below the
       reset switches' real load.
     - low
     - The reset_load bench measures the charge over a full swing into the extracted integrator 1,
       integrators 2 and 3 and the top cell's wires: 180 fF on rst and 235 fF on rstb at ff_hot, the values
       of the SDC and the deck.
     - Row pd_pulse_clears; flow bench (rows sequencer_setup, sequencer_hold, sequencer_electrical).
   * - R33
     - OTA1's comments gave MB5's overdrive, the input pair's inversion and cgg and the corner of the
       smallest tail margin wrongly.
     - low
     - Comments set from an operating point at three corners (MB5 0.236 to 0.412 V, the pair in moderate
       inversion at Vgs - Vth 0.042 to 0.132 V, cgg 97 fF, least tail margin 0.040 V at ff_hot), and every
       OTA1 figure in doc/sizing.md labelled schematic or extracted.
     - An .op of the schematic OTA1 at tt, ss_cold and ff_hot (doc/sizing.md).
   * - R34
     - The pd bench read i(vdda) 18 to 20 us after pd rose, 29% below the settled current.
     - low
     - Start with pd high from the operating point, average cycles 40 to 59.
     - Row pd_current (run E of the README).
