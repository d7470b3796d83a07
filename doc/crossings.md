# Crossing corners and mismatch

The three signed-off corners move process, supply, temperature and passives together: ss with 1.62 V, -40 C and high-valued resistors and capacitors, ff with 1.98 V, 85 C and low-valued ones. The specification's ranges (1.62 to 1.98 V, -40 to 85 C) also allow the pairings below. We run each block's shortest bench once at each of them, with vddd equal to vdda.

| Corner | Process | vdda, vddd | Temperature | Resistors and capacitors | Case |
|---|---|---|---|---|---|
| ss_cold_rc_typ | ss | 1.62 V | -40 C | nominal | slow and cold |
| ff_hot_1v62 | ff | 1.62 V | 85 C | low | fast and hot at the low supply |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low | passives against transistors |
| ff_hot_rc_high | ff | 1.98 V | 85 C | high | passives against transistors |

The configuration corners/crossings.toml holds the same cells, benches and simulator options (gear integration, 10 ns maximum step in the whole-circuit run) as the signed-off one. Integrator 1, OTA1 and the transmission gate are their Magic extractions (capacitance only), as in the signed-off configuration; the other blocks are their schematics. signoff's table labels every figure of this kind of configuration 'schematic', but the run folder's netlists (build/signoff/crossings/netlists) hold the three extractions. Its rows are the specification's rows for the figures of these benches, with the same limits, and the project's rows on the whole-circuit run (no early valid bit, no retiming error). The power-down current row is held at the two fast crossings only, as the specification sets it at the fast corner and 85 C. The switch, comparator and clock generator have no limit in the specification, so their rows only print a figure. The configuration is kept out of signoff/ because CI runs every configuration there.

## Run

    make crossings

On 2026-12-24 (06:45 to 07:03 UTC, in the clone of commit 19ffbdc after its CI run) `make crossings` ran again beside `make mismatch`, with the whole-circuit benches on the routed sequencer, and ended SIGNOFF PASS: 13 of 13 rows met in 1,050 s. Every figure of the table below but the power-down current came out the same. The slice woke at 7.207 us at every crossing with no early bit and no retiming error. The table, but for its power-down row, and the rest of this section are from the run of d7becc4 below.

On 2026-12-24 (03:57 to 04:16 UTC, in the clone of commit d7becc4 after its CI run) `make crossings` ran `signoff run corners/crossings.toml -j 2` beside `make mismatch` and `make datasheet`, and ended SIGNOFF PASS: 13 of 13 rows met and the three printed rows measured, in 1,142 s. The rows include OTA1's gain at the edge of the loop's largest swing (0.5 V differential, at least 60 dB). Every figure below but the power-down current is from that run, read from the run folders it left (build/signoff/crossings/spec). The two runs before it also ended SIGNOFF PASS. That of commit 8ec311f (2026-12-24, 01:59 to 02:13 UTC, with the buffers and device bypass, 748 s) gave the same figures but the wake-up at ff_hot_rc_high, 5.25 us. That of commit 640cdf7 (2026-12-23, before the sequencer's clock and reset buffers) woke there at 4.28 us, and its other figures but the power-down current agree with the table.

## Results

| Figure | Limit | ss_cold_rc_typ | ff_hot_1v62 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| OTA1 DC gain (dB) | ≥ 60 | 68.49 | 67.14 | 68.50 | 70.63 |
| OTA1 gain at the swing edge (dB) | ≥ 60 | 67.63 | 62.11 | 67.54 | 69.93 |
| OTA1 phase margin, worst network (deg) | ≥ 60 | 76.11 | 80.69 | 75.53 | 86.17 |
| OTA1 CM loop phase margin (deg) | ≥ 45 | 79.69 | 83.30 | 78.03 | 82.96 |
| OTA1 supply current (uA) | | 121.4 | 205.6 | 152.1 | 144.1 |
| OTA2 phase margin, worst network (deg) | ≥ 60 | 82.63 | 77.45 | 81.69 | 80.35 |
| OTA2 CM loop phase margin (deg) | ≥ 45 | 75.11 | 68.35 | 73.66 | 67.56 |
| OTA2 DC gain (dB) | | 64.43 | 60.69 | 64.31 | 62.22 |
| OTA2 gain at ±0.70 V differential (dB) | | 63.33 | 56.90 | 63.00 | 61.87 |
| Bias start-up, worse of pd release and supply ramp (us) | ≤ 5 | 0.0064 | 0.0066 | 0.0244 | 0.0039 |
| Bias current to OTA1 (uA) | | 10.65 | 17.49 | 13.28 | 12.23 |
| Integrator 1 settling error at 400 ns (%) | ≤ 0.1 | 4.5e-05 | 6.8e-05 | 2.3e-05 | 0.0029 |
| Integrator 1 static error against Cs/Cf (%) | | 1.48 | 1.69 | 1.68 | 1.31 |
| Integrator 1 gate CM, held φ2 (V) | | 0.914 | 0.914 | 0.916 | 0.907 |
| OTA1 tail voltage, held φ2 (V) | | 0.253 | 0.310 | 0.244 | 0.331 |
| Input-referred in-band noise, estimate (uV) | ≤ 35 | 9.82 | 12.38 | 10.27 | 11.49 |
| Power-down current, settled after a long power-down (nA) | ≤ 100 | not run | 59.03 | not run | 50.54, not settled to 1% |
| Wake-up to the first valid bit, 40-cycle slice (us) | ≤ 20 | 7.207 | 7.207 | 7.207 | 7.207 |
| Flagged bits before the loop obeys its equations | 0 | 0 | 0 | 0 | 0 |
| Retiming errors over 40 edges | 0 | 0 | 0 | 0 | 0 |
| Switch on-resistance at 0.9 V (Ω) | | 2955 | 826 | 2955 | 314 |
| Comparator decision for 1 mV, slower sign (ns) | | 2.715 | 1.809 | 2.717 | 1.354 |
| Clock non-overlap gap φ1 to φ2 (ns) | | 16.93 | 10.11 | 13.40 | 16.23 |
| Clock non-overlap gap φ2 to φ1 (ns) | | 17.75 | 10.30 | 14.20 | 15.99 |
| Comparator sign right for +1 mV and -1 mV | | yes | yes | yes | yes |

The power-down current comes from the pd bench of commit 71c374f, run alone at the two fast crossings on 2026-12-25 (`signoff sim corners/crossings.toml pd --corner ff_hot_1v62,ff_hot_rc_high -j 2`, 04:44 to 05:01 UTC, row met at both). It starts from the operating point with pd high and averages i(vdda) over cycles 40 to 59. The two halves of that window differed by 0.49% at ff_hot_1v62 and by 1.17% at ff_hot_rc_high, where the current was still rising, so the ff_hot_rc_high figure is not settled to 1%. The pd bench was not run at the two slow crossings, since its row is held at the fast ones.

## Findings

- OTA1's gain at the edge of its swing is lowest at ff_hot_1v62, 62.1 dB, where the signed-off design gave 39.6 dB (doc/sizing.md, OTA1 headroom at the swing edge). Its balanced gain there is 67.1 dB against 61.7 dB before.
- The static error of integrator 1 against Cs/Cf is now 1.3 to 1.7%, from 0.01 to 0.3% before. It comes from turning Cs (doc/layout.md) and is a gain of the first integrator, which the model reads from its own bench.
- At ff_hot_rc_high the sequencer released the integrators early in the two runs before this one: three cycles early (valid at 4.28 us after the pd release, where the counter allows no less than 7.21 us) at commit 640cdf7, and two cycles early (5.25 us) at commit 8ec311f. The loop obeyed its equations from the first flagged bit, so no row was missed. At 640cdf7 the synthesised sequencer's flops took clk straight from the pin, with no clock buffer, and probes showed the reset counter stepping 0, 1, 3, 4, also at a 1 ns step; the same hold race stopped the clean-clone CI run of commit 2448c7c, and the top cell now buffers the sequencer's clock and reset lines (doc/failures.md, Sequencer woke early at ff_hot_rc_high). The remaining early wake at 8ec311f followed the simulator's time points: the slice's own deck with a 0.1 ns print step woke at 7.207 us. It was the flop artefact of doc/failures.md (A kit flop flipped with its inputs held): with 1 fF from every node to ground and ngspice's own tolerances in place of device bypass, the slice alone (`signoff sim corners/crossings.toml slice --corner ff_hot_rc_high`, the working copy committed as d7becc4) and this whole run woke at 7.207 us.
- OTA2's gain at ±0.70 V differential, the edge of v2's swing for DC inputs up to 0.9 FS, falls to 56.9 dB at ff_hot_1v62 (60.7 dB balanced). No row holds OTA2's gain; the model reads it at the three signed-off corners (60.9 dB at ff_hot), and the model was not run at this crossing, so what the lower gain costs in SNDR there was not measured.
- In the run of d7becc4 the earlier pd deck read 322 uA from vdda while converting at ff_hot_1v62, against 468 uA before OTA1's bias came down.
- The integrator 1 bench prints settling errors below 1e-4 % at three crossings, which lie near the bench's numerical resolution.
- The clock generator's non-overlap gap falls to 10.1 ns at ff_hot_1v62, inside the 8 to 25 ns budget of the clock generator in DriverMonitor architecture, section Blocks.
- The switch has no resistor or capacitor, so its figures at ss_cold_rc_low equal those at ss_cold_rc_typ.

## Mismatch of the whole modulator

The whole modulator bench (5 us of power-down, wake-up and 270 cycles at 0.3 FS, gear integration, 10 ns maximum step, 1 fF from every node to ground, integrator 1, OTA1 and the switches extracted) runs on three fixed-seed mismatch samples at tt and at ss_cold. The configuration corners/mismatch.toml holds every sample to the specification's limits for the DC error and the wake-up, to the project's row of no early valid bit, and to the agreement and the model rows (tracking of v1 and v2, fitted b1 and b2). The active current is held at tt only, where the specification sets its limit.

    make mismatch

On 2026-12-24 (03:57 to 04:20 UTC, in the clone of commit d7becc4 after its CI run) `make mismatch` ran `signoff run corners/mismatch.toml -j 6` beside `make crossings` and `make datasheet`, and ended SIGNOFF PASS: every sample met all nine rows, in 1,341 s. On the same date (06:45 to 07:06 UTC, in the clone of commit 19ffbdc after its CI run, beside `make crossings`), with the routed sequencer, `make mismatch` ended SIGNOFF PASS again: every sample met all nine rows, in 1,238 s. All six samples woke at 7.207 us with no early bit and no retiming error, the 256-bit means differed from the model's by 0 or one bit (0.78% FS), the v1 and v2 tracking stayed within 0.014% and 0.008% FS, and each run took 1,128 to 1,229 s of analysis. The table is from the run of d7becc4 before it. The bench prints its retiming errors, which no row of this configuration holds.

| Corner, sample | dc_error_pct (≤ 2) | wake_us (≤ 20) | early_valid_bits (0) | retime_errors | ivdda_ua (≤ 500 at tt) | mean_diff_pct (≤ 1) | v1, v2 tracking (% FS) | b1, b2 fit error (%) | v1, v2 offset (FS) | analysis_s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1 | 0.4688 | 7.207 | 0 | 0 | 228.0 | 0 | 0.011, 0.005 | 0.015, 0.020 | -0.00026, -0.012 | 1329.7 |
| tt, 2 | 0.3125 | 7.207 | 0 | 0 | 236.2 | 0.7812 | 0.005, 0.002 | 0.004, 0.012 | 0.00012, -0.00071 | 1253.9 |
| tt, 3 | 0.4688 | 7.207 | 0 | 0 | 244.6 | 0 | 0.012, 0.008 | 0.030, 0.081 | 3.4e-05, -1.2e-05 | 1224.2 |
| ss_cold, 1 | 0.3125 | 7.207 | 0 | 0 | 154.7 | 0.7812 | 0.010, 0.002 | 0.008, 0.020 | -0.00014, -0.011 | 1333.8 |
| ss_cold, 2 | 0.3125 | 7.207 | 0 | 0 | 161.7 | 0 | 0.003, 0.003 | 0.001, 0.007 | 3.7e-05, -0.00099 | 1324.3 |
| ss_cold, 3 | 0.3125 | 7.207 | 0 | 0 | 168.6 | 0.7812 | 0.015, 0.008 | 0.031, 0.085 | 4.8e-05, 0.00024 | 1265.0 |

Two runs came before it. In the run of commit 8ec311f (2026-12-24, 01:59 to 02:11 UTC, with the sequencer's buffers and device bypass) all six samples woke at 7.207 us, and sample 1 at ss_cold failed its v1 tracking (32.9% FS) and b1 fit (0.57%) rows through one retiming error, where the bs flop changed state 19 ns after a clk edge with its inputs held; that run ended SIGNOFF FAIL (doc/failures.md, A kit flop flipped with its inputs held). The run of commit 2448c7c came before the buffers:

On 2026-12-24 (00:08 to 00:28 UTC, commit 2448c7c) `make mismatch` ran `signoff run corners/mismatch.toml -j 6`, the six runs side by side beside three slices, and ended SIGNOFF FAIL: four samples met every row, and two runs stopped because valid fell for one cycle while converting.

| Corner, sample | dc_error_pct (≤ 2) | wake_us (≤ 20) | early_valid_bits (0) | ivdda_ua (≤ 500 at tt) | mean_diff_pct (≤ 1) | v1, v2 tracking (% FS) | b1, b2 fit error (%) | v1, v2 offset (FS) | analysis_s |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1 | 0.3125 | 6.231 | 0 | 228.0 | 0.7812 | 0.028, 0.010 | 0.046, 0.031 | -4.9e-4, -0.0118 | 953.6 |
| tt, 2 | 0.3125 | 7.207 | 0 | 236.2 | 0 | 0.044, 0.012 | 0.028, 0.014 | -1.5e-5, -7.2e-4 | 966.4 |
| tt, 3 | stopped: valid fell | | | | | | | | 997.1 |
| ss_cold, 1 | 0.3125 | 7.207 | 0 | 154.7 | 0 | 0.023, 0.024 | 0.031, 0.021 | -2.4e-4, -0.0111 | 992.1 |
| ss_cold, 2 | stopped: valid fell | | | | | | | | 952.0 |
| ss_cold, 3 | 0.4688 | 7.207 | 0 | 168.6 | 0 | 0.025, 0.013 | 0.051, 0.094 | -2.8e-5, 2.5e-4 | 974.4 |

We reran the first 40 cycles of the tt and ss_cold samples at other steps, through a scratch copy of this configuration with the slice bench (`--cycles 40 --max-step S`, the same samples), to separate the circuit from the simulator:

| Sample | 10 ns, bypass | 5 ns, bypass | 2 ns, bypass | 1 ns, strict |
|---|---|---|---|---|
| tt, 1 | wake 6.231 us | 7.207 us | 6.231 us | 6.231 us |
| tt, 2 | 7.207 us | 7.207 us | 7.207 us | 7.207 us |
| tt, 3 | valid fell | 7.207 us | 7.207 us | 7.207 us |
| ss_cold, 1 | (whole run: 7.207 us) | valid fell | not run | 7.207 us |
| ss_cold, 2 | (whole run: valid fell) | 7.208 us | not run | 7.207 us |
| ss_cold, 3 | (whole run: 7.207 us) | 7.208 us | not run | 7.207 us |

- A valid that falls for one cycle is no behaviour of the sequencer's RTL, and it came and went with the step, never at the strict 1 ns step. Probes of the flops showed the valid flop taking a high output from a low D. We take it as the simulation of the kit's flops, whose internal nodes have no junction or wire capacitance, as in the earlier entries of doc/failures.md. The whole-circuit decks now put 1 fF on every node (doc/failures.md, A kit flop flipped with its inputs held), and the run of d7becc4 above showed no such drop.
- Sample 1 at tt wakes one cycle early (6.231 us) at 10, 2 and 1 ns. That is the circuit, the same hold race of the unbuffered sequencer as at ff_hot_rc_high; the loop obeyed from the first flagged bit. With the clock and reset buffers of commit 22dd1d4, the slices of the three tt samples at 10 ns woke at 7.207 us and valid stayed high (`signoff sim` of the scratch slice configuration, tt, 3 samples). The whole mismatch run was not repeated after that.
- With each record's own offsets, the model tracks every sample's v1 and v2 to under 0.05% FS, and its b1 and b2 match the fits to under 0.1%. Integrator 2 of sample 1 at both corners has an input offset of about 0.011 to 0.012 FS, which moved v2 by up to 0.73 FS against the model before the tracking took the record's offsets (doc/failures.md, Model rows on mismatch samples).
- Each whole-circuit transient took 950 to 1000 s of analysis with eight runs beside it on the 8-core machine, against 614 to 656 s in the run of commit 4150089. In the run of d7becc4, without device bypass and beside the crossings and the datasheet's block runs, each took 1,224 to 1,334 s.

## Offset

The offsets are reported for the datasheet, untrimmed, and bind nothing. Two short benches measure them on fixed-seed mismatch samples.

- The comparator bench searches the differential input for the level at which the decision turns. After each decision the input moves against it, by 24 mV first and by 0.6 of the previous step after that, in φ2, through the 10 kΩ and 1.3 pF that stand for the summer. After 16 decisions the last step is 11 uV. offset_mv is positive when inp must exceed inn for a high decision. The clock generator, the DAC drive and the retiming flop load the comparator as in the comparator bench.
- The modulator bench runs integrator 1, with integrator 2, the summer and the comparator as its loads, at a zero differential input and with the decisions +1, -1, -1, +1 repeated from the first transfer after reset. Over two whole patterns the ideal integrator returns to its start, so the drift of v1 per cycle is the error charge of one transfer. The loop cancels it with a shift of the bitstream mean of drift / (b1 × 0.9 V), with b1 = 1/4, which is the input-referred offset (offset_pct, positive when the bitstream reads high). The pattern keeps v1 centred, so integrator 2 stays in its range. The comparator's own offset is divided by the gain of both integrators and does not appear at the input.

Both benches are sensitive to the simulator's tolerances. At the default reltol of 1e-3 one comparator sample moved by 1 mV with the time step. With reltol = 1e-5 it agreed within 0.02 mV between 1 ns and 0.2 ns steps. One modulator sample agreed within 1% between the bench's 5 ns step, reltol = 1e-4 and 8 cycles, and a 1 ns step, reltol = 1e-5 and 16 cycles.

Figures from three samples at each signed-off corner, on 2026-12-23:

    signoff sim corners/offsets.toml comparator_offset modulator_offset --samples 3 -j 2

corners/offsets.toml is the signed-off configuration with the two benches and a stretch row on each (10 samples, statistic 3sigma, no limit). The option --samples 3 cut the run to three samples. The same seeds give the same draws at each corner.

| Corner | Comparator offset, samples 1 to 3 (mV) | Mean, sigma (mV) | Input-referred offset, samples 1 to 3 (% FS) | Mean, sigma (% FS) |
|---|---|---|---|---|
| tt | -5.45, -0.74, -8.88 | -5.02, 4.09 | -0.0100, -0.0018, -0.0066 | -0.0062, 0.0041 |
| ss_cold | -5.86, -0.68, -9.00 | -5.18, 4.20 | -0.0069, -0.0015, -0.0046 | -0.0044, 0.0027 |
| ff_hot | -5.70, -0.80, -8.80 | -5.10, 4.03 | -0.0119, -0.0024, -0.0077 | -0.0074, 0.0047 |

signoff printed the 3sigma statistic of the comparator row as -17.29 mV at tt (mean minus three sigma, six values from -17.78 to 7.43 mV over the three corners), and that of the modulator row as -0.0185% FS at tt (six values from -0.0216 to 0.0069% FS). Three samples give a rough sigma only. The input-referred offset is below 0.012% FS (about 110 uV) in every sample.

## Overload in third-order mode at ss_cold and ff_hot

CI runs the overload bench at tt. `make overload-corners` runs it at the other two corners (`signoff sim signoff/drivermonitor.toml overload --corner ss_cold,ff_hot -j 2`, commit 961b27d, 2026-12-24). The circuit wakes in third-order mode at 0.95 FS, and the input steps to 0.3 FS 60 cycles after the pd release, while the loop is held in reset. The tt figures are those of the same bench run by `signoff sim` on commit ab6fdc9, whose circuits and benches 961b27d keeps.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Overload detected, from the pd release | 47.25 us | 47.25 us | 55.06 us |
| Overload flag rises | once | once | once |
| Cycles of valid low | 17 | 17 | 17 |
| Largest state at the first flagged bit after the reset | 0.00027 FS | 0.00023 FS | 0.00032 FS |
| Recovered bit that obeys the loop, from the pd release | 63.85 us | 63.85 us | 71.66 us |
| Flagged bits after the recovery before the loop obeys its equations | 0 | 0 | 0 |
| Flagged bits from the detection on with an integrator beyond its amplifier's swing | 0 | 0 | 0 |
| Flagged bits before the detection with an integrator beyond its amplifier's swing | 19 | 19 | 26 |
| Retiming errors | 0 | 0 | 0 |
| Analysis time | 992 s | 1,030 s | 1,018 s |

Every row of the bench is met at both corners. The last but one figure has no row: the detector acts only on the 32nd equal decision, and the bits before it are flagged while integrator 3 already runs beyond OTA2's swing.
