# Model of errors and noise

The model (model/circuit.py) runs the CIFF loop of doc/loop.md sample by sample, in units of full scale, with the errors of the circuit that the block simulations at the same corner describe. The `model` bench (benches/model.py) simulates the blocks, builds the two integrators from their figures and runs 2^16 samples of a -6 dBFS sine in bin 65 with eight noise seeds. The modulator bench runs the same model against the transistor run over the 256 cycles after wake-up at 0.3 FS.

## Equations

With y = sgn(x + k1 v1 + k2 v2 - u_os), k1 = 8 and k2 = 16, each integrator takes input u (x - y for the first, v1 for the second) and updates as

    v' (1 + 1/(A(v') beta_int)) = v (1 + 1/(A(v) beta_hold)) + b u

which is charge conservation at the summing node, whose error is -v/A in both phases. A(v) falls parabolically from the gain at zero output to the gain at the edge of the swing on each side, which the ota1 and ota2 decks measure. The step v' - v then settles for 400 ns through the two-pole loop beta omega_t / (s (1 + s/p2)), whose crossover and phase margin are the bench's; p2 follows from the margin, and a margin of 90 deg or more is a single pole. Where the measured 20-to-80% slope of the transfer falls below 90% of the linear loop's, the OTA slews at that rate until the rest of the step can settle linearly.

Each integrator has two seeded white noise generators at its input. The switch generator holds the switch parts of the sampled-noise budget of the CDS integrator ("Σ∆ Modelling at Black-Box Level", section 3.6.1, eqs. 3.46 to 3.66: sw1, sw2 and the correlated difference sw3), and the op-amp generator holds op_int and op_cds from Nop, omega_t and PM. Nop is the OTA's differential input-referred density from an open-loop .noise, so each half of the integrator carries Nop/2 and the two halves add in power to Nop (omega_int + omega_cds)/4 at the differential input, as eq. 3.68 gives for one side with the differential density. Until commit 46add76 each side took the whole of Nop, which counted the op-amp noise twice. With Nop/2 a side the noise row at ff_hot fell from 14.91 uV (CI run of commit f5b7001) to 12.35 uV (`signoff sim signoff/drivermonitor.toml noise --corner ff_hot`, the working copy committed as 46add76), and the model's op-amp part by sqrt(2). Integrator 2 has no CDS network, so its sampling terms drop out. The comparator's offset enters as the trip point u_os, scaled through the passive summer.

## Parameters

Every figure is simulated in the bench's own run folder at its corner, through the configuration's header and netlist, so integrator 1, OTA1 and the switches are their extractions (benches/blocks.py):

| Figure | Source |
|---|---|
| OTA1 gain at zero and at the swing edge, crossover, PM and beta in the hold and integrating networks | the ota1 deck |
| OTA2 gain at zero and at ±0.702 V differential, crossover, PM and beta | the ota2 deck |
| Nop and 1/f corner of OTA1 and OTA2 | .noise of each OTA in open loop |
| b1 and b2 | the clocked bench of both integrators (below) |
| slope of each transfer, for the slew rate | a static transient of both integrators: integrator 1 takes a swap of refp and refn (2 FS on Cs), integrator 2 samples 0.5 FS |
| switch on-resistance at 0.9 V | .op of one transmission gate |
| comparator offset | the comparator_offset deck at nominal devices |

A missing, repeated or unparsable figure stops the bench (tests/test_figures.py).

OTA2's edge gain is taken at ±0.702 V differential (0.78 FS), which v2 reaches for DC inputs up to 0.9 FS. DC feedback sources in the deck's open-loop copy set the output there. At tt the gain falls from 64.32 dB to 63.81 dB, at ss_cold from 64.46 dB to 63.49 dB and at ff_hot from 61.39 dB to 60.94 dB (model bench at each corner, the working copy committed as 46add76).

The clocked bench runs integrators 1 and 2 with the summer and comparator as loads, the circuit's clock generator and DAC drive, and the ideal loop's decisions for 0.3 FS from a source. After four cycles in reset it runs 16 cycles and reads the states 10 ns before each clk fall, where the whole-circuit run reads them. b1 and b2 are fitted to these states by least squares on Δv1 = b1 (x - y) and Δv2 = b2 v1, and the model's b1 and b2 are then set so that the same fit of the model's own states, fed the same decisions from the same start, gives the bench's values. The static transfer read b1 0.85% high at tt (doc/failures.md), because two parasitics of the drawn integrator 1 act on its static reference step and on the clocked circuit differently. With the schematic integrator 1 both benches give 0.2499.

The static transfer bench holds OTA1's CMFB control node and integrator 1's floating nodes at their settled levels, because the switched-capacitor CMFB sets that node only when clocked and the bench's phases are static. In its operating point each hold is a 1 S conductance; from 1 ns to 2 ns it opens, so the nodes keep their operating-point charge while the integrators step. The clocked bench starts from the same holds and then clocks the CMFB itself. In the static transfer integrator 1 steps at 50 ns; integrator 2 leaves reset at 40 ns, samples until phi1 ends at 456 ns, and steps at 490 ns. The step is read only from a level that moved by at most 0.1% of the step in the 20 ns before it, so a start or a reset still settling stops the bench.

## Results

The model bench at -6 dBFS in run A of the README (the clean-clone `.ci/run` of commit d7becc4, 2026-12-24; the CI run of 8ec311f gave the same figures) gave:

| Corner | b1 | b2 | SNDR, worst of 8 seeds (dB) | SNDR, mean (dB) | Quantization (uV) | Switches (uV) | Op-amp (uV) | Distortion (uV) | Parts as SNDR (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.24844 | 0.25009 | 82.46 | 83.23 | 18.03 | 8.49 | 6.71 | 6.46 | 83.21 |
| ss_cold | 0.24861 | 0.24994 | 82.09 | 83.61 | 17.65 | 7.88 | 5.35 | 6.61 | 83.56 |
| ff_hot | 0.24823 | 0.25007 | 82.30 | 83.00 | 17.78 | 9.22 | 8.09 | 6.59 | 82.98 |

sndr_db is the worst of seeds 1 to 8 and sndr_mean_db their mean in dB. The parts come from the same eight records. Switch and op-amp noise are the generators' in-band powers, distortion is the harmonic power that stays locked to the tone when the complex spectra of the eight records are averaged, and quantization is the rest of the records' mean in-band error, so the parts add up to the last column. The loop with its noise generators off gives 20.06, 19.95 and 19.24 uV of quantization noise at the three corners (quiet_quantization_uv). Its limit cycles at this tone differ from those of the noisy records, so it is printed beside the parts and not among them. Ideal integrators with the same noise leave 5.9 to 7.1 uV of locked distortion (ideal_loop_distortion_uv), so nearly all of it is the 1-bit loop's own.

The stretch SNDR of 82 dB is met at every corner in that run, by 0.09 dB on the worst seed at ss_cold. On the working copy committed as 46add76, which predates OTA1 as finally drawn and the estimated wire loads, the worst seed at ff_hot gave 81.84 dB, 0.17 dB short; the margin is a few tenths of a dB and moves with the seeds' draws. The CI run of commit f5b7001 gave 83.39 dB at ff_hot from seed 1 alone, with b1 0.9% high and OTA1's noise counted twice. Over seeds 1 to 8 the op-amp part at ff_hot fell from 11.60 uV to 8.09 uV when each side took Nop/2, and the worst seed took the place of seed 1.

SNDR against input level, from `make sweep` (`signoff sim signoff/drivermonitor.toml model --corner tt,ss_cold,ff_hot -j 3 -D model_options=--sweep --out build/sweep`) run on 2026-12-24 in the clone of commit 8ec311f after its CI run (the model and its block benches are the same at d7becc4), and again in the clone of commit 19ffbdc after its CI run with the same figures at every level, one record of seed 1 at each level:

| Input (dBFS) | SNDR tt (dB) | SNDR ss_cold (dB) | SNDR ff_hot (dB) |
|---|---|---|---|
| -100 | -6.8 | -5.8 | -7.2 |
| -80 | 6.2 | 7.7 | 7.2 |
| -60 | 31.7 | 32.5 | 31.0 |
| -40 | 51.1 | 50.5 | 50.4 |
| -20 | 71.7 | 72.1 | 71.3 |
| -10 | 80.3 | 82.4 | 81.5 |
| -5 | 83.2 | 83.2 | 83.0 |
| 0 | 45.5 | 45.4 | 45.5 |

`make sweep` prints every 5 dB step (scripts/sweep_table.py); the plots are in the datasheet.

## DC transfer

The model bench also measures the converter's DC transfer through the reference decimator (model/decimator.py). At each of 37 DC levels from -0.9 to +0.9 FS in steps of 0.05 FS it runs the model from a wake-up (both states at zero) for 194 words, passes the bits to flagged_words and gets the 192 words flagged data_valid. The mean word of each level, in FS (word / 2^21), is fitted by a least-squares line against the input (model/transfer.py). The line at zero input is the offset, its slope less one the gain error, and the largest distance of a level's mean from the line the INL, all in ppm of FS. Word noise is the spread of the words about their own level's mean, pooled over the levels with 37 × 191 degrees of freedom, in LSB of data (2^-21 FS, 0.43 uV at the input). The same records with the noise generators off give the quiet figures. word_noise_thermal_lsb is the thermal part alone, the generators' white noise carried through the loop's linear transfers (as in circuit.in_band_power) and the sinc3 weights. The per-level table of the noisy run goes to dc_transfer.txt in the run folder, because transfer.txt there already holds the integrators' step.

Every level takes the same noise seed (seed 1). The noise's own mean over a record is then common to the levels, so it lands in the offset and leaves the gain error and the INL alone. We tried both on the tt block figures with a scratch script (not kept, and the source of every study figure in this section). With a new seed at each level and 256 words the INL came to 1.7 ppm, and with one seed for all levels 0.13 to 0.26 ppm. We take 192 words to keep the bench short. Without the DC part the bench took 114 and 118 s at tt, and with it 108 and 122 s, because on a shared machine the simulations varied more than the addition. The run folders' file times show the Python part after the last simulation growing from 6 s to 17 and 20 s, so the DC part adds 11 to 14 s. That count does not bring a level's mean noise well below the INL. The INL we report is that noise, and the model's own nonlinearity lies below it (see below).

The model bench of the clean-clone `.ci/run` of commit 19ffbdc (2026-12-24, run A of the datasheet) gave:

| Corner | Offset (ppm FS) | Gain error (ppm FS) | INL (ppm FS) | INL at (FS) | Word noise (LSB) | Word noise (uV) | Quiet (LSB) | Thermal alone (LSB) | Quiet offset, gain error, INL (ppm FS) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -1.616 | -0.047 | 0.142 | -0.80 | 44.10 | 18.93 | 19.27 | 18.63 | -0.014, -0.073, 0.192 |
| ss_cold | -1.413 | -0.119 | 0.215 | 0.90 | 43.22 | 18.55 | 34.88 | 16.39 | -0.018, -0.164, 0.237 |
| ff_hot | -1.824 | -0.029 | 0.242 | 0.90 | 43.80 | 18.80 | 19.25 | 21.11 | 0.006, -0.077, 0.381 |

The same bench on the first cut of the decimator, whose integrators took each other's new values, gave figures within 0.06 ppm and 0.25 LSB of these (`signoff sim signoff/drivermonitor.toml model --corner CORNER`, working copy of commit c640e80, 2026-12-24).

The residuals of the three corners follow one another level by level (doc/dc_inl.png, drawn by `make datasheet` from run A), because the same seed and nearly the same loop give nearly the same bit patterns. On the first cut of the decimator, seeds 1 to 8 on the tt block figures, 192 words each, gave offsets from -1.6 to +1.4 ppm, gain errors from -0.085 to +0.013 ppm, INL from 0.11 to 0.46 ppm and word noise from 41.0 to 48.1 LSB, which is the spread to expect of each figure in the table.

What sets the figures:

- Offset. The model has no input offset, and the comparator's is suppressed by the loop's gain, so the quiet offset stays under 0.02 ppm. The noisy offset is the mean of seed 1's noise over the record, about 135 ppm rms a sample at integrator 1 over 24,576 samples (0.86 ppm rms). Weighted as the words weight the bits, that draw alone comes to -1.60 ppm at tt (a one-off calculation from the generators), against -1.615 ppm measured. The three corners show one draw, scaled by each corner's noise.
- Gain error. Integrator 1 takes the input and the feedback through one b1 (u = x - y), so the model's DC gain is set by the ±1 FS feedback alone. Finite OTA gain leaks each integrator by (1/β_int - 1/β_hold)/A a cycle. For integrator 1 that is 3.6e-7 at tt, because its two feedback factors (0.7888, 0.7895) nearly match. Integrator 2 leaks 1.8e-4, but integrator 1's DC gain divides its effect. Incomplete settling leaves 0.012 ppm of a 0.375 FS step at tt (settling_residual_ppm), too little to show. The small negative gain error, with the generators on or off, comes from the wake-up instead. The states start at zero, and at ±0.9 FS v2 must charge to about ±0.18 FS, so the first flagged words read the input low in magnitude (the first by up to 43 ppm at ±0.9 FS in the quiet loop at tt). Over 192 words that tilts the line by a few hundredths of a ppm.
- INL. The residuals have no bow. At tt they lie within ±0.11 ppm with about 0.05 ppm rms. The INL is the largest of 37 such values, the shaped quantization error left in a finite record, and it falls as the record grows. The ideal loop (model.loop) through the same decimator at the same levels with 64 words gives an offset of 2e-11 ppm, a gain error of 0.05 ppm and an INL of 0.41 ppm (the sweep of tests/test_transfer.py, printed once on 2026-12-24 with the decimator's registered integrators; the test requires under 0.01, 0.1 and 1 ppm). A real INL would come from what the model leaves out, such as the MIM capacitors' voltage coefficient and signal-dependent charge injection.
- Word noise. The thermal part alone is 16 to 21 LSB, yet the noisy words spread by 43 to 44 LSB and the quiet ones by only 19 to 35 LSB, so the noisy figure is not the quiet one and the thermal part added in power. Without noise each DC level settles into a limit cycle whose tones fall mostly in the sinc3 nulls at multiples of 8 kHz (at 0.5 FS and tt the quiet bits repeat every 8 clocks, a pattern whose words read exactly 2^20). The noise breaks up these cycles into a shaped spectrum, and that quantization noise dominates the words (about 40 LSB, if it adds in power to the thermal part). The quiet figure depends on which limit cycles form, which is why it is 35 LSB at ss_cold and 19 LSB at the other corners. Per level, the spread grows from about 25 LSB at most levels near zero to 60 to 110 LSB at ±0.9 FS as the loop nears overload (dc_transfer.txt).

## Agreement with the transistors

The modulator bench runs the model beside the whole circuit at 0.3 FS, with its block figures simulated at the same corner. The model starts from the transistors' v1 and v2 at the first flagged bit and runs with no noise, because the transistors carry none in a transient. From zero the ideal loop meets an exact decision tie at bit 3. Four rows hold the model to the transistors over the same 256 cycles:

| Row | Figure | Limit |
|---|---|---|
| agreement | difference of the bitstream means | 1% FS |
| model_tracks_v1 | largest difference of v1, with the model's integrator 1 fed x and the transistors' decisions | 1.5% FS |
| model_tracks_v2 | largest difference of v2, with the model's integrator 2 fed the transistors' v1 | 0.3% FS |
| b1_fit, b2_fit | b1 and b2 fitted to the transistor states (Δv1 = b1 (x - y + offset1), Δv2 = b2 (v1 + offset2)) against the same fit of the model's tracked states | 0.5% |

Each integrator is tracked on its own inputs, so an error of one does not pile up in the other. Each also integrates whatever input offset the circuit has, which is untrimmed, differs from one mismatch sample to the next and is not modelled: the tt run below steps v1 by -2.3e-5 FS a cycle beyond b1 (x - y), and on a mismatch sample of `make mismatch` integrator 2 saw about 0.01 FS, which moved v2 by 0.7 FS against the model over the 256 cycles. So each tracking integrator takes the input offset of the record that leaves no steady drift against it (figures.own_offset), found in three rounds because the integrator's gain error depends on its state, and the bench prints it (v1_offset_fs, v2_offset_fs). A wrong b gives an error that follows the integrator's own excursion, not the cycle count, so the offset does not take it up. The fits of b1 and b2 carry an intercept for the same offsets (measure.fit_steps). The agreement row runs the model with no offset, as its block figures give it.

Run A of the README (the clean-clone `.ci/run` of commit d7becc4) gave at each corner:

| Corner | Bitstream means, transistors and model | Mean difference (% FS) | v1, v2 tracking (% FS) | b1 fitted, model's | b2 fitted, model's | Model's start v1, v2 (FS) |
|---|---|---|---|---|---|---|
| tt | 0.29688, 0.30469 | 0.78 | 0.0099, 0.0011 | 0.24835, 0.24834 | 0.24992, 0.24991 | 2.7e-4, -9.5e-7 |
| ss_cold | 0.29688, 0.30469 | 0.78 | 0.0047, 0.0013 | 0.24849, 0.24849 | 0.24977, 0.24976 | 2.3e-4, 9.1e-7 |
| ff_hot | 0.29688, 0.30469 | 0.78 | 0.0043, 0.0006 | 0.24813, 0.24813 | 0.24982, 0.24982 | 3.2e-4, -9.5e-6 |

The fit errors are at most 0.0023% for b1 and 0.0058% for b2. The mean difference is one bit of the window at each corner: the transistors give 166 ones in 256 and the model 167 (means of 0.2969 and 0.3047 in ±1 bits), where 0.3 FS would be 166.4. In the CI run of commit 8ec311f, whose whole-circuit decks used device bypass, v1 tracked to 0.033% FS and v2 to 0.021% FS, with b1 fit errors up to 0.032%, and the tracking integrators took input offsets up to 8.8e-5 FS for v1 and 2.9e-5 FS for v2; with ngspice's own tolerances and 1 fF a node (doc/runtime.md) they take at most 5.5e-5 and 1e-6 FS.

`signoff sim signoff/drivermonitor.toml modulator --corner tt` on the working copy committed as 46add76 gave transistor and model bitstream means of 0.30469 and 0.29688 (mean_diff_pct 0.78% FS, one bit of the window), v1 tracked to 0.580% FS and v2 to 0.025% FS, b1 fitted as 0.24801 against the model's 0.24796 (0.019%) and b2 as 0.2499 against 0.24987 (0.011%). The model started from v1 = 0.00358 FS and v2 = -1.2e-6 FS.

The same run, replayed from its run folder with b1 or b2 of the model scaled (figures.against_transistors, no new simulation, before the tracking took the record's offsets), shows what the rows can tell apart:

| Model | b1 | b2 | v1 tracking (% FS) | v2 tracking (% FS) | b1 fit error (%) | b2 fit error (%) | Mean difference (% FS) |
|---|---|---|---|---|---|---|---|
| as simulated | 0.24807 | 0.25006 | 0.580 | 0.025 | 0.02 | 0.01 | 0.78 |
| b1 +5% | 0.26047 | 0.25006 | 2.358 | 0.025 | 4.74 | 0.01 | 0.78 |
| b1 -5% | 0.23566 | 0.25006 | 2.379 | 0.025 | 5.28 | 0.01 | 0.78 |
| b2 +5% | 0.24807 | 0.26256 | 0.580 | 0.750 | 0.02 | 4.75 | 0.78 |
| b2 -5% | 0.24807 | 0.23755 | 0.580 | 0.731 | 0.02 | 5.27 | 0.78 |
| b1, b2 of the static transfer | 0.25021 | 0.25046 | 0.820 | 0.036 | 0.84 | 0.15 | 0.78 |

Either coefficient off by 5% fails its tracking row and its fit row, the static transfer's b1 fails b1_fit, and the mean difference cannot see any of them. tests/test_figures.py repeats the ±5% cases on a record that the model makes itself, with the same v1 drift, against the limits in the configuration.
