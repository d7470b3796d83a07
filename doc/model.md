# Model of errors and noise

The model (model/circuit.py) runs the CIFF loop of doc/loop.md sample by sample, in units of full scale, with the errors of the circuit that the block simulations at the same corner describe. The `model` bench (benches/model.py) simulates the blocks, builds the two integrators from their figures and runs 2^16 samples of a -6 dBFS sine in bin 65. The modulator bench runs the same model over the 256 bits after wake-up at 0.3 FS and prints mean_diff_pct against the transistor bitstream.

## Equations

With y = sgn(x + k1 v1 + k2 v2 - u_os), k1 = 8 and k2 = 16, each integrator takes input u (x - y for the first, v1 for the second) and updates as

    v' (1 + 1/(A(v') beta_int)) = v (1 + 1/(A(v) beta_hold)) + b u

which is charge conservation at the summing node, whose error is -v/A in both phases. A(v) falls parabolically from the gain at zero output to the gain that the ota1 bench measures at the edge of the swing. The step v' - v then settles for 400 ns through the two-pole loop beta omega_t / (s (1 + s/p2)), whose crossover and phase margin are the bench's; p2 follows from the margin, and a margin of 90 deg or more is a single pole. Where the measured 20-to-80% slope of the transfer falls below 90% of the linear loop's, the OTA slews at that rate until the rest of the step can settle linearly.

Each integrator has two seeded white noise generators at its input. The switch generator holds the switch parts of the sampled-noise budget of the CDS integrator ("Σ∆ Modelling at Black-Box Level", section 3.6.1, eqs. 3.46 to 3.66: sw1, sw2 and the correlated difference sw3), and the op-amp generator holds op_int and op_cds from Nop, omega_t and PM. Integrator 2 has no CDS network, so its sampling terms drop out. The comparator's offset enters as the trip point u_os, scaled through the passive summer.

## Parameters

Every figure is simulated in the bench's own run folder at its corner, through the configuration's header and netlist, so integrator 1, OTA1 and the switches are their extractions (benches/blocks.py):

| Figure | Source |
|---|---|
| OTA1 gain at zero and at the swing edge, crossover, PM and beta in the hold and integrating networks | the ota1 deck |
| OTA2 gain, crossover, PM and beta | the ota2 deck |
| Nop and 1/f corner of OTA1 and OTA2 | .noise of each OTA in open loop |
| b1 and b2, and the slope of each transfer | a transient of both integrators: integrator 1 takes a swap of refp and refn (2 FS on Cs), integrator 2 samples 0.5 FS, both inputs computed from the levels the deck applies; b is the settled output step over that input, with the static gain error 1/(A beta_int) that the step holds divided out, because the update applies it |
| switch on-resistance at 0.9 V | .op of one transmission gate |
| comparator offset | the comparator_offset deck at nominal devices |

A missing, repeated or unparsable figure stops the bench (tests/test_figures.py).

The transfer bench holds OTA1's CMFB control node at its settled level, and integrator 1's floating nodes at theirs, because the switched-capacitor CMFB sets that node only when clocked and the bench's phases are static. In its operating point each hold is a 1 S conductance; from 1 ns to 2 ns it opens, so the nodes keep their operating-point charge while the integrators step. Integrator 1 steps at 50 ns; integrator 2 leaves reset at 40 ns, samples until phi1 ends at 456 ns, and steps at 490 ns. The step is read only from a level that moved by at most 0.1% of the step (the settling bar) in the 20 ns before it, so a start or a reset still settling stops the bench instead of entering b. The transient starts with a 1 ps step. A retry with a 10 ps first step, added for starts that stopped under the inductor holds, was never taken with the conductance holds (the model runs of the CI runs of f5b7001 and 09eb874, their Cf2 fault, and `make mismatch`) and was removed. The holds were 1e12 H inductors until the CI run of commit 9513079, and read b1 7% low at ff_hot (doc/failures.md). A start from a clocked CMFB without the holds was not tried.

## Results

The model bench in the clean-clone `.ci/run` of commit f5b7001 (2026-12-23) gave, at -6 dBFS:

| Corner | SNDR (dB) | Quantization (uV) | Switches (uV) | Op-amp (uV) | Distortion (uV) |
|---|---|---|---|---|---|
| tt | 83.56 | 18.81 | 8.49 | 9.56 | 6.77 |
| ss_cold | 84.31 | 17.45 | 8.09 | 7.62 | 7.40 |
| ff_hot | 83.39 | 19.71 | 9.14 | 11.60 | 6.46 |

The distortion is the harmonic power that stays locked to the tone when eight records with different noise seeds are averaged. The ideal loop with the same noise gives 6.0 to 7.2 uV of it, so nearly all of it is the 1-bit loop's own. Quantization noise and distortion move by a few uV between corners because the measured b1 and b2 move in their fourth digit, which shifts the limit cycles near this tone bin. With the transfer bench's holds mended (doc/failures.md), SNDR moved from 82.70, 84.47 and 82.28 dB (CI run of commit 9513079) to 83.56, 84.31 and 83.39 dB at tt, ss_cold and ff_hot; at ff_hot b1 had been 7% low. The stretch SNDR of 82 dB is met at every corner, by 1.39 dB at ff_hot.

SNDR against input level, from `make sweep` (2026-12-23, at commit f5b7001, whose -6 dBFS points repeat the CI figures above):

| Input (dBFS) | SNDR tt (dB) | SNDR ss_cold (dB) | SNDR ff_hot (dB) |
|---|---|---|---|
| -100 | -8.0 | -6.2 | -8.7 |
| -80 | 6.5 | 7.8 | 5.7 |
| -60 | 31.5 | 32.6 | 30.4 |
| -40 | 50.5 | 51.6 | 49.9 |
| -20 | 71.2 | 70.8 | 70.2 |
| -10 | 80.5 | 80.4 | 79.6 |
| -5 | 82.6 | 83.3 | 83.0 |
| 0 | 45.4 | 45.4 | 45.2 |

`make sweep` prints every 5 dB step (scripts/sweep_table.py); the plots are in the datasheet.

## Agreement with the transistors

The modulator bench runs the model over the 256 bits after wake-up at 0.3 FS, with its block figures simulated at the same corner beside the transient. In the clean-clone `.ci/run` of commit f5b7001 the two means were equal at tt (0.30469), and one bit apart at ss_cold (transistors 0.29688, model 0.30469) and at ff_hot (transistors 0.30469, model 0.29688), so mean_diff_pct was 0, 0.7812 and 0.7812% FS against the 1% limit. One bit in the 256-bit window is the finest difference the row can see. In the CI run of commit 9513079, with the inductor holds, the means were equal at all three corners; in the six mismatch runs of `make mismatch` at commit 4150089 they were equal in every sample (doc/crossings.md).
