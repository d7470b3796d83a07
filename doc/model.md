# Model of errors and noise

The model (model/circuit.py) runs the CIFF loop of doc/loop.md sample by sample, in units of full scale, with the errors of the circuit that the block simulations at the same corner describe. It runs in both modes. The `model` bench (benches/model.py) simulates the blocks, builds the integrators from their figures and runs 2^16 samples of a -6 dBFS sine in bin 65 with eight noise seeds in each mode. The modulator bench runs the same model against the transistor run over the 256 cycles after wake-up at 0.3 FS.

## Equations

With y = sgn(x + k1 v1 + k2 v2 - u_os), k1 = 8 and k2 = 16, each integrator takes input u (x - y for the first, v1 for the second) and updates as

    v' (1 + 1/(A(v') beta_int)) = v (1 + 1/(A(v) beta_hold)) + b u

which is charge conservation at the summing node, whose error is -v/A in both phases. A(v) falls parabolically from the gain at zero output to the gain at the edge of the swing on each side, which the ota1 and ota2 decks measure. The step v' - v then settles for 400 ns through the two-pole loop beta omega_t / (s (1 + s/p2)), whose crossover and phase margin are the bench's; p2 follows from the margin, and a margin of 90 deg or more is a single pole. Where the measured 20-to-80% slope of the transfer falls below 90% of the linear loop's, the OTA slews at that rate until the rest of the step can settle linearly.

In third-order mode y = sgn(x + k1 v1 + k2 v2 + k3 v3 - u_os) with k1, k2, k3 = 3.5, 4.5, 2.5 (the summer's 2 : 7 : 9 : 5 over the x weight), and integrator 3 takes v2. Integrator 3 is a second instance of the integrator 2 cell, so it takes integrator 2's block figures: its b, gains, settling and noise are those of integrator 2. The model detects overload as the sequencer does. The decision that ends a run of 32 equal flagged decisions resets the three integrators, and the next 16 decisions are taken with the integrators held at zero and are not flagged. The first decision after them is flagged again, with the states at zero. circuit.run returns the flags in this mode, and the stability figure counts overloads from them.

Each integrator has two seeded white noise generators at its input. The switch generator holds the switch parts of the sampled-noise budget of the CDS integrator ("Σ∆ Modelling at Black-Box Level", section 3.6.1, eqs. 3.46 to 3.66: sw1, sw2 and the correlated difference sw3), and the op-amp generator holds op_int and op_cds from Nop, omega_t and PM. Nop is the OTA's differential input-referred density from an open-loop .noise, so each half of the integrator carries Nop/2 and the two halves add in power to Nop (omega_int + omega_cds)/4 at the differential input, as eq. 3.68 gives for one side with the differential density. Until commit 46add76 each side took the whole of Nop, which counted the op-amp noise twice. With Nop/2 a side the noise row at ff_hot fell from 14.91 uV (CI run of commit f5b7001) to 12.35 uV (`signoff sim signoff/drivermonitor.toml noise --corner ff_hot`, the working copy committed as 46add76), and the model's op-amp part by sqrt(2). Integrator 2 has no CDS network, so its sampling terms drop out. The comparator's offset enters as the trip point u_os, scaled through the passive summer, whose summing node carries all 31 units of a side in both modes while x takes 1 unit in second-order mode and 2 in third-order mode. The kT/C terms take Cs and Cs2 at the corner's MIM density (below). In third-order mode each stage's noise reaches the output through NTF (ak I + ... + a3 I^(4-k)) / (b1 ... b(k-1)), with I = z^-1 / (1 - z^-1), which circuit.in_band_power integrates over the band.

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
| Cs, C_CDS, Cf and Cs2 for the kT/C terms | one MIM unit of each size (15.6 and 11 um) simulated through the corner's header |
| integrator 3 | the figures of integrator 2, whose cell it repeats |

A missing, repeated or unparsable figure stops the bench (tests/test_figures.py).

The kit's cap corners change the MIM density (1.78, 2.00 and 2.23 fF/um² at ff_hot, tt and ss_cold) and the unit's edge, and a corner's cap setting reaches a command bench only through the kit's parameter file in its header. So the bench simulates one unit of each size through that header and builds each array from its units: Cs = C_CDS = 3 and Cf = 12 units of 15.6 um, Cs2 = 1 and Cf2 = 4 units of 11 um. Cs is then 1.309, 1.488 and 1.680 pF, and Cs2 0.218, 0.249 and 0.282 pF, at ff_hot, tt and ss_cold (cs1_pf, cs2_pf). The noise bench builds Cs, C_CDS and Cf the same way.

OTA2's edge gain is taken at ±0.702 V differential (0.78 FS), which v2 reaches for DC inputs up to 0.9 FS. DC feedback sources in the deck's open-loop copy set the output there. At tt the gain falls from 64.32 dB to 63.81 dB, at ss_cold from 64.46 dB to 63.49 dB and at ff_hot from 61.39 dB to 60.94 dB (model bench at each corner, the working copy committed as 46add76).

The clocked bench runs integrators 1 and 2 with the summer and comparator as loads, the circuit's clock generator and DAC drive, and the ideal loop's decisions for 0.3 FS from a source. After four cycles in reset it runs 16 cycles and reads the states 10 ns before each clk fall, where the whole-circuit run reads them. b1 and b2 are fitted to these states by least squares on Δv1 = b1 (x - y) and Δv2 = b2 v1, and the model's b1 and b2 are then set so that the same fit of the model's own states, fed the same decisions from the same start, gives the bench's values. With the drawn integrator 1 the static transfer reads b1 0.8% below the clocked bench at tt (b1_static 0.24646 against b1 0.24844), and 0.7% and 0.9% below at ss_cold and ff_hot (0.24686 against 0.24861, 0.24598 against 0.24823; `signoff sim signoff/drivermonitor.toml model --corner tt,ss_cold,ff_hot -j 2`, the working copy committed as db81f4c). With the schematic integrator 1 the two agree at tt (0.25001 and 0.24996, the same bench with `--schematic`), so the difference comes from the parasitics of the drawn integrator, which act on the static reference step and on the clocked loop differently. An earlier layout read 0.85% high, and removing groups of its parasitics found the coupling from Cs's input plate to the Cf node and from OTA1's input to its outputs (doc/failures.md). The present layout reads low, and which of its parasitics sets the sign was not studied. The replay below shows the clocked b1 matching the transistors and the static one failing b1_fit.

The static transfer bench holds OTA1's CMFB control node and integrator 1's floating nodes at their settled levels, because the switched-capacitor CMFB sets that node only when clocked and the bench's phases are static. In its operating point each hold is a 1 S conductance; from 1 ns to 2 ns it opens, so the nodes keep their operating-point charge while the integrators step. The clocked bench starts from the same holds and then clocks the CMFB itself. In the static transfer integrator 1 steps at 50 ns; integrator 2 leaves reset at 40 ns, samples until phi1 ends at 456 ns, and steps at 490 ns. The step is read only from a level that moved by at most 0.1% of the step in the 20 ns before it, so a start or a reset still settling stops the bench.

## Results

The model bench (`signoff sim signoff/drivermonitor.toml model --corner tt,ss_cold,ff_hot -j 2`, the working copy committed as db81f4c, 2026-12-24) gave in second-order mode:

| Corner | b1 | b2 | SNDR, worst of 8 seeds (dB) | SNDR, mean (dB) | Quantization (uV) | Switches (uV) | Op-amp (uV) | Distortion (uV) | Parts as SNDR (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.24844 | 0.25009 | 82.41 | 83.45 | 17.40 | 8.53 | 6.71 | 6.45 | 83.41 |
| ss_cold | 0.24861 | 0.24994 | 82.12 | 83.42 | 18.29 | 7.50 | 5.35 | 6.72 | 83.38 |
| ff_hot | 0.24823 | 0.25007 | 81.62 | 83.09 | 17.05 | 9.86 | 8.09 | 7.08 | 83.04 |

and in third-order mode, with integrator 3 on integrator 2's figures:

| Corner | SNDR, worst of 8 seeds (dB) | SNDR, mean (dB) | Quantization (uV) | Switches (uV) | Op-amp (uV) | Distortion (uV) | Parts as SNDR (dB) | Integrator 3's noise (uV) | Largest stable DC input (FS) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 88.19 | 89.05 | 2.62 | 8.53 | 6.71 | 1.47 | 89.03 | 0.11 | 0.80 |
| ss_cold | 89.54 | 90.26 | 2.96 | 7.50 | 5.35 | 1.37 | 90.25 | 0.09 | 0.80 |
| ff_hot | 86.50 | 87.67 | 3.08 | 9.86 | 8.09 | 1.50 | 87.64 | 0.13 | 0.80 |

sndr_db and sndr3_db are the worst of seeds 1 to 8, and the mean columns their mean in dB. The parts come from the same eight records. Switch and op-amp noise are the generators' in-band powers, distortion is the harmonic power that stays locked to the tone when the complex spectra of the eight records are averaged, and quantization is the rest of the records' mean in-band error, so the parts add up to the parts column. The loop with its noise generators off gives 20.27, 19.95 and 19.23 uV of quantization noise in second-order mode and 3.70, 4.12 and 3.79 uV in third-order mode (quiet_quantization_uv, quiet_quantization3_uv). Its limit cycles at this tone differ from those of the noisy records, so it is printed beside the parts and not among them. Ideal integrators with the same noise leave 6.3 to 7.3 uV of locked distortion in second-order mode and 1.5 to 1.6 uV in third-order mode (ideal_loop_distortion_uv), so nearly all of it is the 1-bit loop's own.

In third-order mode thermal noise sets the SNDR: quantization falls to about 3 uV against 9 to 13 uV of switch and op-amp noise together. Integrator 3's noise reaches the input through two integrators and adds about 0.1 uV. The stability search runs DC inputs of ±0.01 to ±0.90 FS in 0.01 FS steps for 16,384 cycles each with the noise generators on (seed 1), and stable_dc3_fs is the largest level below which no level of either sign overloads. Every corner holds to 0.80 FS, against the ±0.75 FS of the datasheet's input range. Both rows of the third-order mode are met (sndr3 at least 85 dB, stable_dc3 at least 0.75 FS).

The stretch SNDR of 82 dB is missed at ff_hot by 0.38 dB on the worst seed (81.62 dB) and met at tt and ss_cold by 0.41 and 0.12 dB. The kT/C terms now take the corner's capacitors, which at ff_hot are 13% under nominal, so the switch noise there rose from 9.22 to 9.86 uV. Run A of the README, with Cs at 1.5 pF at every corner, gave 82.46, 82.09 and 82.30 dB. The stretch row gates nothing and stays unmet at ff_hot; the sndr row (76 dB) holds with 5.6 dB to spare.

The words of a -6 dBFS sine through the reference decimator (1,024 words, tone coherent in the word record, periodic Hann window) have an SNR of 86.99, 87.07 and 86.56 dB in second-order mode and 90.16, 91.10 and 88.95 dB in third-order mode at tt, ss_cold and ff_hot (word_snr_db, word_snr3_db). The ideal third-order loop gives 95.8 dB in its words against 98.2 dB at its output (doc/loop.md), so the decimator's aliasing costs the third-order words 2.4 dB and the thermal noise the rest.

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

The model bench also runs the second-order loop's DC transfer through the reference decimator (model/decimator.py). At each of 37 DC levels from -0.9 to +0.9 FS in steps of 0.05 FS it runs the model from a wake-up (both states at zero) for 194 words, passes the bits to flagged_words and gets the 192 words flagged data_valid. The mean word of each level, in FS (word / 2^21), is fitted by a least-squares line against the input (model/transfer.py). The line at zero input is the offset, its slope less one the gain error, and the largest distance of a level's mean from the line the INL, all in ppm of FS. dc_residual_rms_ppm is the residuals' rms about the line, with the line's two degrees of freedom taken out. Word noise is the spread of each level's words about that level's own mean, in LSB of data (2^-21 FS, 0.43 uV at the input), and is given per level: the least, the median and the greatest over the 37 levels, with the level of each extreme. word_noise_thermal_lsb is the thermal part alone, the generators' white noise carried through the loop's linear transfers (as in circuit.in_band_power) and the sinc3 weights. The thermal part is taken to lead a level's words where their spread is under sqrt(2) times it, so that the thermal part exceeds the rest when the two add in power; the bench counts these levels and gives the largest of them. The same records with the noise generators off give the quiet figures. The per-level table goes to dc_transfer.txt in the run folder (the words' rms with the generators on and off), because transfer.txt there already holds the integrators' step.

These figures describe the record, not the converter. Nothing in the model bends the transfer or gives it an offset, and the DC figures that remain are what a finite record leaves:

- Offset. The model has no input offset, and the comparator's is suppressed by the loop's gain, so the quiet offset stays under 0.03 ppm. The noisy offset is the mean of seed 1's noise over the record, about 135 ppm rms a sample at integrator 1 over 24,576 samples (0.86 ppm rms). Weighted as the words weight the bits, that draw alone came to -1.60 ppm at tt (a one-off calculation from the generators), against -1.615 ppm measured. Every level takes the same seed, so this draw is common to the levels and lands in the offset and not in the gain error or the INL. Seeds 1 to 8 gave offsets from -1.6 to +1.4 ppm (on the first cut of the decimator, tt block figures). The converter's offset is the untrimmed mismatch offset of the datasheet's Offset section, -62 ppm FS mean and 41 ppm sigma at tt over three samples, which no figure of this bench contains.
- Gain error. Integrator 1 takes the input and the feedback through one b1 (u = x - y), so the model's DC gain is set by the ±1 FS feedback alone. Finite OTA gain leaks each integrator by (1/β_int - 1/β_hold)/A a cycle. For integrator 1 that is 3.6e-7 at tt, because its two feedback factors (0.7888, 0.7895) nearly match. Integrator 2 leaks 1.8e-4, but integrator 1's DC gain divides its effect. Incomplete settling leaves 0.012 ppm of a 0.375 FS step at tt (settling_residual_ppm), too little to show. The small negative gain error, with the generators on or off, comes from the wake-up. The states start at zero, and at ±0.9 FS v2 must charge to about ±0.18 FS, so the first flagged words read the input low in magnitude (the first by up to 43 ppm at ±0.9 FS in the quiet loop at tt). Over 192 words that tilts the line by a few hundredths of a ppm.
- INL. The residuals have no bow. They are the floor that 192 words leave on a level's mean: about 0.06 ppm rms at tt and 0.09 ppm at the other corners. The INL is the largest of 37 such values, 2.6 times the rms at tt. It lies at -0.9 FS at every corner, where the words spread by 88 to 100 LSB, near the most of any level, and it falls as the record grows. The ideal loop (model.loop) through the same decimator at the same levels with 64 words gives an offset of 2e-11 ppm, a gain error of 0.05 ppm and an INL of 0.41 ppm (the sweep of tests/test_transfer.py, printed once on 2026-12-24 with the decimator's registered integrators; the test requires under 0.01, 0.1 and 1 ppm). A real INL would come from what the model leaves out, such as the MIM capacitors' voltage coefficient and signal-dependent charge injection.
- Word noise. The words spread least near mid-scale, 22 to 27 LSB, where the thermal part alone is 16 to 22 LSB and leads at 2 to 11 of the 37 levels, none beyond ±0.35 FS. Elsewhere quantization leads. At 0 and ±0.2 FS the words spread by 36 to 43 LSB, about half again as much as at the levels beside them, and towards ±0.9 FS, as the loop nears overload, the spread rises to 93 to 100 LSB. Without noise each DC level settles into a limit cycle whose tones fall mostly in the sinc3 nulls at multiples of 8 kHz (at 0.5 FS and tt the quiet bits repeat every 8 clocks, a pattern whose words read exactly 2^20, and at 0 FS every quiet word is exact). A pooled figure would mix these regimes, so word noise is given per level.

The model bench (`signoff sim signoff/drivermonitor.toml model --corner tt,ss_cold,ff_hot -j 2`, the working copy committed as db81f4c, 2026-12-24) gave:

| Corner | Offset (ppm FS) | Gain error (ppm FS) | INL (ppm FS) | INL at (FS) | Residual rms (ppm FS) | Word noise, least (LSB) | Median (LSB) | Greatest (LSB) | Thermal alone (LSB) | Levels the thermal part leads, within (FS) | Quiet offset, gain error, INL (ppm FS) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -1.615 | -0.057 | 0.157 | -0.90 | 0.060 | 24.4 at 0.30 | 37.0 | 100.1 at -0.90 | 18.7 | 9, ±0.30 | -0.009, -0.052, 0.160 |
| ss_cold | -1.379 | -0.172 | 0.409 | -0.90 | 0.091 | 21.5 at 0.10 | 34.7 | 95.9 at -0.90 | 15.9 | 2, ±0.15 | -0.024, -0.184, 0.242 |
| ff_hot | -1.897 | -0.111 | 0.336 | -0.90 | 0.095 | 27.1 at 0.15 | 37.9 | 93.5 at 0.80 | 22.0 | 11, ±0.35 | 0.011, -0.091, 0.363 |

Run A of the README (the clean-clone `.ci/run` of commit 19ffbdc), with Cs at its nominal value at every corner and the 25-unit summer in the comparator's trip point, gave offsets of -1.616, -1.413 and -1.824 ppm, gain errors of -0.047, -0.119 and -0.029 ppm and INL of 0.142, 0.215 and 0.242 ppm at tt, ss_cold and ff_hot. The same bench with a new seed at each level and 256 words gave an INL of 1.7 ppm at tt, and one seed for all levels 0.13 to 0.26 ppm (a scratch script on the tt block figures, not kept). We take 192 words to keep the bench short. The residuals of the three corners follow one another level by level (doc/dc_inl.png), because the same seed and nearly the same loop give nearly the same bit patterns.

## Agreement with the transistors

The modulator bench runs the model beside the whole circuit at 0.3 FS, with its block figures simulated at the same corner. The model starts from the transistors' v1 and v2 at the first flagged bit and runs with no noise, because the transistors carry none in a transient. From zero the ideal loop meets an exact decision tie at bit 3. Four rows hold the model to the transistors over the same 256 cycles:

| Row | Figure | Limit |
|---|---|---|
| agreement | difference of the bitstream means | 1% FS |
| model_tracks_v1 | largest difference of v1, with the model's integrator 1 fed x and the transistors' decisions | 0.05% FS |
| model_tracks_v2 | largest difference of v2, with the model's integrator 2 fed the transistors' v1 | 0.02% FS |
| b1_fit, b2_fit | b1 and b2 fitted to the transistor states (Δv1 = b1 (x - y + offset1), Δv2 = b2 (v1 + offset2)) against the same fit of the model's tracked states | 0.5% |

Each integrator is tracked on its own inputs, so an error of one does not pile up in the other. Each also integrates whatever input offset the circuit has, which is untrimmed, differs from one mismatch sample to the next and is not modelled: the tt run below steps v1 by -2.3e-5 FS a cycle beyond b1 (x - y), and on a mismatch sample of `make mismatch` integrator 2 saw about 0.01 FS, which moved v2 by 0.7 FS against the model over the 256 cycles. So each tracking integrator takes the input offset of the record that leaves no steady drift against it (figures.own_offset), found in three rounds because the integrator's gain error depends on its state, and the bench prints it (v1_offset_fs, v2_offset_fs). A wrong b gives an error that follows the integrator's own excursion, not the cycle count, so the offset does not take it up. The fits of b1 and b2 carry an intercept for the same offsets (measure.fit_steps). The agreement row runs the model with no offset, as its block figures give it.

Run A of the README (the clean-clone `.ci/run` of commit d7becc4) gave at each corner:

| Corner | Bitstream means, transistors and model | Mean difference (% FS) | v1, v2 tracking (% FS) | b1 fitted, model's | b2 fitted, model's | Model's start v1, v2 (FS) |
|---|---|---|---|---|---|---|
| tt | 0.29688, 0.30469 | 0.78 | 0.0099, 0.0011 | 0.24835, 0.24834 | 0.24992, 0.24991 | 2.7e-4, -9.5e-7 |
| ss_cold | 0.29688, 0.30469 | 0.78 | 0.0047, 0.0013 | 0.24849, 0.24849 | 0.24977, 0.24976 | 2.3e-4, 9.1e-7 |
| ff_hot | 0.29688, 0.30469 | 0.78 | 0.0043, 0.0006 | 0.24813, 0.24813 | 0.24982, 0.24982 | 3.2e-4, -9.5e-6 |

The fit errors are at most 0.0023% for b1 and 0.0058% for b2. The mean difference is one bit of the window at each corner: the transistors give 166 ones in 256 and the model 167 (means of 0.2969 and 0.3047 in ±1 bits), where 0.3 FS would be 166.4. In the CI run of commit 8ec311f, whose whole-circuit decks used device bypass, v1 tracked to 0.033% FS and v2 to 0.021% FS, with b1 fit errors up to 0.032%, and the tracking integrators took input offsets up to 8.8e-5 FS for v1 and 2.9e-5 FS for v2; with ngspice's own tolerances and 1 fF a node (doc/runtime.md) they take at most 5.5e-5 and 1e-6 FS.

The tracking limits are set so that a 2% error in b1 or b2 fails its row. We ran `signoff sim signoff/drivermonitor.toml modulator --corner tt` on the working copy of commit a78f766 (2026-12-24). It gave the figures of run A at tt to the digits printed (v1 tracked to 0.0064% FS, v2 to 0.0016% FS, b1 fit error 0.0025%, b2 fit error 0.0058%). scripts/replay.py then replayed that run folder with b1 or b2 of the model scaled (figures.against_transistors with the record's own offsets, block figures read back from the folder's logs, no new simulation):

| Model | b1 | b2 | v1 tracking (% FS) | v2 tracking (% FS) | b1 fit error (%) | b2 fit error (%) | Mean difference (% FS) |
|---|---|---|---|---|---|---|---|
| as simulated | 0.24844 | 0.25009 | 0.0064 | 0.0016 | 0.003 | 0.006 | 0.78 |
| b1 +2% | 0.25341 | 0.25009 | 0.7517 | 0.0016 | 1.958 | 0.006 | 0.78 |
| b1 -2% | 0.24348 | 0.25009 | 0.7533 | 0.0016 | 2.043 | 0.006 | 0.78 |
| b1 +5% | 0.26087 | 0.25009 | 1.8805 | 0.0016 | 4.759 | 0.006 | 0.78 |
| b1 -5% | 0.23602 | 0.25009 | 1.8821 | 0.0016 | 5.266 | 0.006 | 0.78 |
| b2 +2% | 0.24844 | 0.25509 | 0.0064 | 0.1878 | 0.003 | 1.955 | 0.78 |
| b2 -2% | 0.24844 | 0.24509 | 0.0064 | 0.1895 | 0.003 | 2.047 | 0.78 |
| b2 +5% | 0.24844 | 0.26260 | 0.0064 | 0.4707 | 0.003 | 4.756 | 0.78 |
| b2 -5% | 0.24844 | 0.23759 | 0.0064 | 0.4725 | 0.003 | 5.269 | 0.78 |
| b1, b2 of the static transfer | 0.24646 | 0.25044 | 0.3010 | 0.0127 | 0.807 | 0.133 | 0.78 |

A 2% error moves the tracking figure of its own integrator 15 times over the v1 limit and 9 times over the v2 limit and leaves the other integrator's figure as it was. The earlier limits of 1.5% and 0.3% FS let a 2% error through (0.75% and 0.19% FS). The static transfer's b1, 0.8% low, fails model_tracks_v1 and b1_fit. The mean difference cannot see any of them. The six mismatch samples of the last `make mismatch` (doc/crossings.md) tracked to at most 0.015% and 0.008% FS, inside the new limits. tests/test_figures.py replays the 256-cycle window and the model's integrators of this run (tests/cases/modulator_window_tt.json, written by scripts/replay.py) and requires that each ±2% case exceeds its limit by four times, and repeats ±2% and ±5% on a record that the model makes itself, with the same v1 drift.

An earlier replay, of the working copy committed as 46add76, came before the tracking took the record's offsets and tracked v1 to 0.580% FS as simulated. Its run folder is not on this machine and was not replayed again, and no whole-circuit run at ss_cold or ff_hot was replayed.

### Third-order mode

The measurement takes an optional third integrator for the whole-circuit run in third-order mode, and its second-order calls are unchanged:

- measure.conversion reads v3 where the transient holds the columns v3p and v3n.
- window, follows_loop and wake take order=3, which judges each decision on u = x + 3.5 v1 + 4.5 v2 + 2.5 v3 and the step of v3 against b3 v2.
- fit_steps and fit_coefficients fit b3 to the steps of v3 where v3 is given.
- figures.against_transistors, given third= (the model's integrator 3) and v3, runs the model in third-order mode from the record's three states and tracks v3 with integrator 3 fed the record's v2. It adds the figures model_tracks_v3_pct, b3_fit, b3_model, b3_fit_error_pct and v3_offset_fs.

No whole-circuit run in third-order mode has been made yet, so these have no figures here.
