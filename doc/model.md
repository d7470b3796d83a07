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

The transfer bench holds OTA1's CMFB control node at its settled level, and integrator 1's floating nodes at theirs, through 1e12 H inductors from the operating point, because the switched-capacitor CMFB sets that node only when clocked and the bench's phases are static. Over the 550 ns transient such an inductor keeps the current it had at the operating point, which is zero into a gate or a capacitor plate, so the aids fix the start and carry no current while the integrators step. A start from a clocked CMFB without the aids was not tried.

## Results

`signoff sim signoff/drivermonitor.toml model --corner tt,ss_cold,ff_hot -j 3` (2026-12-23, with the 1 ps first step of the transfer) gave, at -6 dBFS:

| Corner | SNDR (dB) | Quantization (uV) | Switches (uV) | Op-amp (uV) | Distortion (uV) |
|---|---|---|---|---|---|
| tt | 83.08 | 19.94 | 8.49 | 9.56 | 7.02 |
| ss_cold | 84.58 | 17.54 | 8.09 | 7.62 | 6.73 |
| ff_hot | 83.77 | 18.17 | 9.14 | 11.60 | 5.83 |

The distortion is the harmonic power that stays locked to the tone when eight records with different noise seeds are averaged. The ideal loop with the same noise gives 5.9 to 7.0 uV of it, so nearly all of it is the 1-bit loop's own. Quantization noise moves by a few uV between corners because the measured b1 and b2 move in their fourth digit, which shifts the limit cycles near this tone bin. The stretch SNDR of 82 dB is met at every corner, by 1.08 dB at tt.

SNDR against input level, from `make sweep` (2026-12-23, run before the first step of the transfer went to 1 ps, when -6 dBFS gave 82.99, 83.98 and 82.01 dB):

| Input (dBFS) | SNDR tt (dB) | SNDR ss_cold (dB) | SNDR ff_hot (dB) |
|---|---|---|---|
| -100 | -8.0 | -6.2 | -8.1 |
| -80 | 6.7 | 7.9 | 6.5 |
| -60 | 32.0 | 32.2 | 30.9 |
| -40 | 50.4 | 51.5 | 50.9 |
| -20 | 71.0 | 72.0 | 70.1 |
| -10 | 80.6 | 80.5 | 80.1 |
| -5 | 82.4 | 83.3 | 81.2 |
| 0 | 45.3 | 45.3 | 45.5 |

`make sweep` prints every 5 dB step (scripts/sweep_table.py); the plots are in the datasheet.

## Agreement with the transistors

The model was run over the 256 bits of the ss_cold modulator run of doc/runtime.md (with bypass), with its block figures simulated at ss_cold: both means are 0.296875, so mean_diff_pct is 0. The modulator bench repeats this at every corner in CI, where the block simulations run beside the transient.

## Planted fault

tests/faults/integrator2_cf_half.patch draws Cf2 with two of its four units, so b2 becomes 1/2 and the loop no longer has NTF = (1 - z^-1)^2. The model reads b2 from the transfer and its SNDR falls to 50.3, 52.0 and 50.3 dB at tt, ss_cold and ff_hot (`signoff sim ... model --corner tt,ss_cold,ff_hot` on a patched copy, 2026-12-23), so the sndr row catches it at every corner.
