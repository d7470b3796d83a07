# Crossing corners and mismatch

The three signed-off corners move process, supply, temperature and passives together: ss with 1.62 V, -40 C and high-valued resistors and capacitors, ff with 1.98 V, 85 C and low-valued ones. The specification's ranges (1.62 to 1.98 V, -40 to 85 C) also allow the pairings below. We run each block's shortest bench once at each of them, with vddd equal to vdda.

| Corner | Process | vdda, vddd | Temperature | Resistors and capacitors | Case |
|---|---|---|---|---|---|
| ss_cold_rc_typ | ss | 1.62 V | -40 C | nominal | slow and cold |
| ff_hot_1v62 | ff | 1.62 V | 85 C | low | fast and hot at the low supply |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low | passives against transistors |
| ff_hot_rc_high | ff | 1.98 V | 85 C | high | passives against transistors |

The configuration corners/crossings.toml holds the same cells, benches and simulator options (gear integration, 25 ns maximum step in the whole-circuit run) as the signed-off one. Its rows are the specification's rows for the figures of these benches, with the same limits, and the project's rows on the whole-circuit run (no early valid bit, no retiming error). The power-down current row is held at the two fast crossings only, as the specification sets it at the fast corner and 85 C. The switch, comparator and clock generator have no limit in the specification, so their rows only print a figure. The configuration is kept out of signoff/ because CI runs every configuration there.

## Run

    make crossings

On 2026-12-23 the rows were run as `signoff run corners/crossings.toml -j 3`, with the verdict SIGNOFF PASS (12 of 12 rows met, 1048 s). The switch, comparator and clock generator benches were run the same day with `signoff sim corners/crossings.toml switch comparator clockgen --samples 0 -j 3`, because a run without rows leaves them out. Their printed rows were added to the configuration afterwards, so `make crossings` now runs all ten benches in one `signoff run`. It has not been run in that form yet. Every figure below is from the schematic netlists.

## Results

No block stopped working and no row was missed.

| Figure | Limit | ss_cold_rc_typ | ff_hot_1v62 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| OTA1 DC gain (dB) | ≥ 60 | 68.72 | 61.72 | 66.92 | 70.87 |
| OTA1 phase margin, worst network (deg) | ≥ 60 | 72.06 | 79.25 | 70.99 | 85.48 |
| OTA1 CM loop phase margin (deg) | ≥ 45 | 80.06 | 88.72 | 78.83 | 83.70 |
| OTA1 supply current (uA) | | 206.6 | 340.3 | 252.4 | 250.5 |
| OTA2 phase margin, worst network (deg) | ≥ 60 | 83.25 | 78.17 | 82.40 | 80.93 |
| OTA2 CM loop phase margin (deg) | ≥ 45 | 75.82 | 69.09 | 74.38 | 68.50 |
| OTA2 DC gain (dB) | | 64.43 | 60.69 | 64.31 | 62.22 |
| Bias start-up, worse of pd release and supply ramp (us) | ≤ 5 | 0.0071 | 0.0075 | 0.0321 | 0.0044 |
| Bias current to OTA1 (uA) | | 17.04 | 27.94 | 21.25 | 19.56 |
| Integrator 1 settling error at 400 ns (%) | ≤ 0.1 | 0.0000 | 0.00042 | 0.0000 | 0.0000 |
| Integrator 1 static error against Cs/Cf (%) | | 0.061 | 0.332 | 0.076 | 0.058 |
| Integrator 1 gate CM, held φ2 (V) | | 0.903 | 0.913 | 0.902 | 0.911 |
| OTA1 tail voltage, held φ2 (V) | | 0.218 | 0.272 | 0.206 | 0.300 |
| Input-referred in-band noise, estimate (uV) | ≤ 35 | 11.85 | 15.30 | 12.48 | 13.89 |
| Power-down current (nA) | ≤ 100 | not run | 13.51 | not run | 5.65 |
| Analog current before power-down, pd bench (uA) | | not run | 466.6 | not run | 339.5 |
| Wake-up to the first valid bit, 40-cycle slice (us) | ≤ 20 | 7.207 | 7.207 | 7.207 | 8.184 |
| Flagged bits before the loop obeys its equations | 0 | 0 | 0 | 0 | 0 |
| Retiming errors over 40 edges | 0 | 0 | 0 | 0 | 0 |
| Switch on-resistance at 0.9 V (Ω) | | 3115 | 898 | 3115 | 353 |
| Comparator decision for 1 mV, slower sign (ns) | | 2.374 | 1.631 | 2.375 | 1.228 |
| Comparator sign right for +1 mV and -1 mV | | yes | yes | yes | yes |
| Clock non-overlap gap φ1 to φ2 (ns) | | 16.77 | 10.00 | 13.26 | 16.13 |
| Clock non-overlap gap φ2 to φ1 (ns) | | 17.43 | 10.10 | 13.89 | 15.83 |

The pd bench was not run at the two slow crossings, since its row is held at the fast ones.

## Findings

- OTA1's DC gain is lowest at ff_hot_1v62, 61.7 dB against the specification's 60 dB. Its bias current is then 28 uA (low-valued resistors set the constant-gm current) and the low supply leaves the least headroom. The static error of integrator 1 rises to 0.33% there, while its settling error stays at 0.0004%.
- The analog current before power-down in the pd bench is 467 uA at ff_hot_1v62. The specification's 500 uA limit is set at the typical corner only, so no row is missed, but the margin at this crossing is small.
- The wake-up at ff_hot_rc_high is one clock cycle later (8.18 us, valid at 8.18 us) than at the other crossings (7.21 us). It stays within the specification's 20 us and the 10 us stretch row.
- The integrator 1 bench prints a settling error of exactly zero at three crossings. The output at 400 ns and at 4.9 us into the held phase are then equal to the printed digits, so the error lies below the bench's numerical resolution rather than at zero.
- The clock generator's non-overlap gap falls to 10.0 ns at ff_hot_1v62, inside the 8 to 25 ns budget of the clock generator in DriverMonitor architecture, section Blocks.
- The switch has no resistor or capacitor, so its figures at ss_cold_rc_low equal those at ss_cold_rc_typ.

## Mismatch of the whole modulator

Not run yet.

## Offset
