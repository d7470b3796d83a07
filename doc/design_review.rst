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
       and 2.08 V (2026-12-23): power-down current 15.2 and 15.1 nA, bias start-up 0.0047 and 0.0046 us,
       OTA1 bias current 29.1 uA at both.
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
