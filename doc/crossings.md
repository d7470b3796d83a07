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

On 2026-12-23 (18:54 to 19:05 UTC, commit 4150089) `make crossings` ran `signoff run corners/crossings.toml -j 2` beside `make mismatch`, and ended SIGNOFF PASS: 12 of 12 rows met and the three printed rows measured, in 656 s. Every figure below is from that run, read from the run folders it left (build/signoff/crossings/spec).

## Results

No block stopped working and no row was missed.

| Figure | Limit | ss_cold_rc_typ | ff_hot_1v62 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| OTA1 DC gain (dB) | ≥ 60 | 68.70 | 61.73 | 66.94 | 70.86 |
| OTA1 phase margin, worst network (deg) | ≥ 60 | 72.38 | 79.73 | 71.37 | 85.68 |
| OTA1 CM loop phase margin (deg) | ≥ 45 | 77.42 | 87.79 | 76.17 | 83.40 |
| OTA1 supply current (uA) | | 206.4 | 341.0 | 252.3 | 250.8 |
| OTA2 phase margin, worst network (deg) | ≥ 60 | 82.91 | 77.79 | 82.01 | 80.63 |
| OTA2 CM loop phase margin (deg) | ≥ 45 | 75.68 | 68.95 | 74.27 | 68.23 |
| OTA2 DC gain (dB) | | 64.43 | 60.69 | 64.31 | 62.22 |
| Bias start-up, worse of pd release and supply ramp (us) | ≤ 5 | 0.0071 | 0.0075 | 0.0321 | 0.0044 |
| Bias current to OTA1 (uA) | | 17.04 | 27.94 | 21.25 | 19.56 |
| Integrator 1 settling error at 400 ns (%) | ≤ 0.1 | 0.0000 | 0.00007 | 0.0000 | 0.00004 |
| Integrator 1 static error against Cs/Cf (%) | | 0.009 | 0.322 | 0.021 | 0.020 |
| Integrator 1 gate CM, held φ2 (V) | | 0.903 | 0.915 | 0.904 | 0.912 |
| OTA1 tail voltage, held φ2 (V) | | 0.219 | 0.274 | 0.207 | 0.302 |
| Input-referred in-band noise, estimate (uV) | ≤ 35 | 11.60 | 14.94 | 12.18 | 13.66 |
| Power-down current (nA) | ≤ 100 | not run | 18.02 | not run | 9.86 |
| Analog current before power-down, pd bench (uA) | | not run | 467.7 | not run | 340.1 |
| Wake-up to the first valid bit, 40-cycle slice (us) | ≤ 20 | 7.207 | 7.207 | 7.207 | 7.207 |
| Flagged bits before the loop obeys its equations | 0 | 0 | 0 | 0 | 0 |
| Retiming errors over 40 edges | 0 | 0 | 0 | 0 | 0 |
| Switch on-resistance at 0.9 V (Ω) | | 2955 | 826 | 2955 | 314 |
| Comparator decision for 1 mV, slower sign (ns) | | 2.374 | 1.631 | 2.375 | 1.228 |
| Comparator sign right for +1 mV and -1 mV | | yes | yes | yes | yes |
| Clock non-overlap gap φ1 to φ2 (ns) | | 16.77 | 10.00 | 13.26 | 16.13 |
| Clock non-overlap gap φ2 to φ1 (ns) | | 17.43 | 10.10 | 13.89 | 15.83 |

The pd bench was not run at the two slow crossings, since its row is held at the fast ones.

## Findings

- OTA1's DC gain is lowest at ff_hot_1v62, 61.7 dB against the specification's 60 dB. Its bias current is then 28 uA (low-valued resistors set the constant-gm current) and the low supply leaves the least headroom; at the edge of the 0.5 V differential swing its gain falls to 39.6 dB there (ota1 bench, gain_swing_pos_db), against 63 to 68 dB at the other crossings. The static error of integrator 1 rises to 0.32% there, while its settling error stays at 0.00007%.
- The analog current before power-down in the pd bench is 468 uA at ff_hot_1v62. The specification's 500 uA limit is set at the typical corner only, so no row is missed, but the margin at this crossing is small.
- The wake-up is 7.207 us at every crossing. In the earlier run with the 25 ns step and integrator 1 from its schematic it was one cycle later at ff_hot_rc_high (8.18 us).
- The integrator 1 bench prints a settling error of exactly zero at the two slow crossings. The output at 400 ns and at 4.9 us into the held phase are then equal to the printed digits, so the error lies below the bench's numerical resolution rather than at zero.
- The clock generator's non-overlap gap falls to 10.0 ns at ff_hot_1v62, inside the 8 to 25 ns budget of the clock generator in DriverMonitor architecture, section Blocks.
- The switch has no resistor or capacitor, so its figures at ss_cold_rc_low equal those at ss_cold_rc_typ.

## Mismatch of the whole modulator

The whole modulator bench (5 us of power-down, wake-up and 270 cycles at 0.3 FS, gear integration, 10 ns maximum step, integrator 1, OTA1 and the switches extracted) runs on three fixed-seed mismatch samples at tt and at ss_cold. The configuration corners/mismatch.toml holds every sample to the specification's limits for the DC error and the wake-up, and to the project's row of no early valid bit. The active current is held at tt only, where the specification sets its limit.

    make mismatch

On 2026-12-23 (18:54 to 19:05 UTC, commit 4150089) `make mismatch` ran `signoff run corners/mismatch.toml -j 6`, the six runs side by side on the 8-core machine, and ended SIGNOFF PASS: 4 of 4 rows met by every sample, in 662 s. The modulator bench also ran the model on each sample's own block simulations over the same 256 bits.

| Corner, sample | dc_error_pct (≤ 2) | wake_us (≤ 20) | valid_us | early_valid_bits (0) | ivdda_ua (≤ 500 at tt) | retime_errors | mean_diff_pct, model against transistors | analysis_s |
|---|---|---|---|---|---|---|---|---|
| tt, 1 | 0.3125 | 7.207 | 7.207 | 0 | 335.3 | 0 | 0.0000 | 620.5 |
| tt, 2 | 0.4688 | 7.207 | 7.207 | 0 | 343.6 | 0 | 0.0000 | 614.0 |
| tt, 3 | 0.3125 | 7.207 | 7.207 | 0 | 371.3 | 0 | 0.0000 | 654.2 |
| ss_cold, 1 | 0.3125 | 7.207 | 7.208 | 0 | 224.9 | 0 | 0.0000 | 656.2 |
| ss_cold, 2 | 0.3125 | 7.207 | 7.208 | 0 | 230.9 | 0 | 0.0000 | 650.3 |
| ss_cold, 3 | 0.3125 | 7.207 | 7.208 | 0 | 254.8 | 0 | 0.0000 | 650.5 |

An earlier run of this configuration, with the 25 ns step, integrator 1 from its schematic and the loop check's trip point taken at zero, failed on sample 1 (wake 16.97 us at tt and 21.86 us at ss_cold, 10 and 15 early bits); doc/failures.md, "Loop check against a comparator offset", gives its cause and the check's fix. The run of the previous session on the drawn integrator 1 met every transistor row, but its model thread stopped on the transfer bench's start (doc/failures.md, "Model's transfer read b1 7% low at ff_hot"), so it ended SIGNOFF FAIL; its figures were not kept.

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
