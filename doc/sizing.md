# Sizing of integrator 1

## Sampling capacitor

Cs is sized from the sampled-noise budget of the CDS integrator ("Σ∆ Modelling at Black-Box Level", section 3.6.1, eqs. 3.46 to 3.66). Each side samples, on Cs:

- kT/2Cs from the input switch S1 and again from S3 (eqs. 3.46, 3.47),
- the noise of S4 in the integrating phase through the closed-loop bandwidth (eq. 3.56),
- OTA noise, Nop ω/4, in both the integrating and the sampling network (eqs. 3.60, 3.65),
- the difference of the S3 noise held on Cs and on C_CDS, which are fully correlated (eq. 3.64).

The phases of the reference are named the other way round. Here φ1 samples and φ2 integrates.

Sampled noise is white up to fs/2, so 1/OSR of it lies in the band, and the two halves add in power. The OTA's differential input-referred density Nop, which an open-loop .noise gives, splits between the halves, so each side's OTA terms take Nop/2. With the planning values (Ron 3.2 kΩ, OTA unity-gain frequency 15 MHz, Nop = (10 nV)²/Hz, 85 C, Cf = 4 Cs, C_CDS = Cs, Cin = 0.25 pF), `python3 -m model.noise` gives:

| Cs | Switches | OTA | Total, in band |
|---|---|---|---|
| 1.0 pF | 11.9 uV | 5.1 uV | 12.9 uV |
| 1.5 pF | 10.3 uV | 5.2 uV | 11.5 uV |
| 2.0 pF | 9.4 uV | 5.3 uV | 10.8 uV |

We take Cs = 1.5 pF. It leaves margin under the design budget of 14 uV at the hot corner, which together with about 20 uV of quantization noise gives 81 to 82 dB at -6 dBFS. Larger Cs buys little because the OTA terms do not fall with it. The noise row itself is measured by the noise bench, which takes Ron, Nop and the two closed-loop bandwidths from simulations at its corner. The load table of OTA1 below was made while each side still took the whole of Nop, so its op-amp parts are sqrt(2) too high, though it ranks the loads all the same. The noise of the design as it stands is under its own heading below.

## Switch resistance

Every switch is the `tg` cell, an lvt transmission gate (NMOS 4/0.15, PMOS 8/0.35). Its on-resistance at ss, 1.62 V, -40 C, the worst case for a TG passing mid-rail, from `signoff sim signoff/drivermonitor.toml switch --corner ss_cold`:

| Level | 0.45 V | 0.6 V | 0.75 V | 0.9 V | 1.05 V | 1.2 V | 1.35 V |
|---|---|---|---|---|---|---|---|
| Ron | 0.36 k | 0.57 k | 1.74 k | 3.11 k | 1.58 k | 1.06 k | 0.82 k |

The sampling time constant 2 Ron Cs is then under 10 ns, and S4 adds about 3 kΩ in series with the feedback path of integrator 1 in φ2.

## Capacitor arrays

| Capacitor | Value per side | Units |
|---|---|---|
| Cs | 1.5 pF | 3 × 0.5 pF (cap_mim_m3_1, 15.6 × 15.6 um) |
| C_CDS | 1.5 pF | 3 × 0.5 pF |
| Cf | 6 pF | 12 × 0.5 pF |
| Cs2 | 0.25 pF | 1 × 0.25 pF (11 × 11 um) |
| Cf2 | 1 pF | 4 × 0.25 pF |
| Summer x, v1, v2 (second-order mode) | 52, 416, 832 fF | 1, 8, 16 × 52 fF (5 × 5 um) |
| Summer x, v1, v2, v3 (third-order mode) | 104, 364, 468, 260 fF | 2, 7, 9, 5 × 52 fF, from the same 31 units |
| Cs2, Cf2 of integrator 3 | 0.25, 1 pF | as integrator 2 |

## OTA1 bandwidth and noise

OTA1's sampled noise does not fall with its current. In a single-stage OTA the density Nop goes as 1/gm and the noise bandwidth as gm/C_L, so the in-band op-amp term is set by the load capacitance alone. The first OTA1, simulated from its schematic, drove only Cf in series with Cs and C_CDS, its wiring and the CMFB banks, and its loop reached 45.8 MHz unity gain at ff_hot, far beyond what settling to 0.1% in 400 ns needs. The noise bench at ff_hot then gave 24.97 uV, of which 23.10 uV came from the op-amp and 9.48 uV from the switches.

We band-limit OTA1 with a differential load of cap_mim_m3_1 units across its outputs, inside the OTA cell. A capacitor across the outputs loads the differential loop twice over and leaves the CM loop alone. Half of the units face each way, so both outputs carry the same bottom-plate parasitic. From `signoff sim signoff/drivermonitor.toml noise` on OTA1's schematic (its layout was not drawn yet), with the units added to its netlist by hand:

| Load across the outputs | Noise at ff_hot | Op-amp part | Switch part |
|---|---|---|---|
| none | 24.97 uV | 23.10 uV | 9.48 uV |
| 4 units (2 pF) | 16.30 uV | 13.50 uV | 9.14 uV |
| 6 units (3 pF) | 14.83 uV | 11.72 uV | 9.10 uV |
| 8 units (4 pF) | 13.87 uV | 10.49 uV | 9.07 uV |

Six units reach the 18 uV aim with margin. Settling then became slew-limited at ss_cold, where the constant-gm bias gives OTA1 half the current of ff_hot, so OTA1's bias current sets settling rather than its gain.

## OTA1 bias current

OTA1 draws about 12 times its bias input ib1 (M3 and M4 at 5 ib1 each, the MB3 branch at ib1 and the two diode branches at ib1/2 each). The bias cell makes ib1 with its output mirror M3, in fingers equal to those of its core device M1 (5 uA a branch at tt). We chose the number of fingers from the integrator1 bench at ss_cold with its 10 fixed-seed mismatch samples, on the schematic, a full-scale transfer (b1 (x - y) = 0.5 FS) in which the OTA slews. The bar was a worst sample at half the 0.1% limit. Each line is one run of `signoff sim signoff/drivermonitor.toml integrator1 --corner ss_cold --schematic -j 3` on a working copy of this design (2026-12-23), the first five with OTA1's diode branches as signed off, the next two with the diode branches at ib1/2 and the sources still at W/L 50, and the last with the final sizes below.

| Fingers of the bias cell's M3 | ib1 at tt | OTA1 diode branches | Settling error, nominal | Worst of 10 samples |
|---|---|---|---|---|
| 3 | 7.5 uA | as signed off | 0.381% | 2.13% |
| 4 | 10 uA | as signed off | 0.0071% | 0.062% |
| 5 | 12.5 uA | as signed off | 0.00013% | 0.0020% |
| 6 | 15 uA | as signed off | 0.0000% | 0.000044% |
| 8 (signed off) | 20 uA | as signed off | 0.000022% | 0.000022% |
| 4 | 10 uA | at ib1/2 | 0.0116% | 0.094% |
| 5 | 12.5 uA | at ib1/2 | 0.00027% | 0.0035% |
| 5 (chosen) | 12.5 uA | final | 0.00018% | 0.0022% |

Five fingers are the least that meet the bar. Four meet the limit but not the bar, and three slew through most of the 400 ns. With five, the ota1 bench on the schematic gives OTA1 150.3 uA at tt (ib1 12.9 uA), 101.8 uA at ss_cold and 215.4 uA at ff_hot, against 261 uA at tt with the bias as signed off.

## OTA1 headroom at the swing edge

The cascode bias vbpc is vdda less the Vsg of the diode MB5, so the voltage across the sources M3 and M4 is Vsg(MB5) - Vsg(M5). M5 carries more current density than MB5 but sits with 0.4 V of reverse body bias, so MB5 needs about 0.35 V of overdrive at tt for M3 to keep its saturation voltage with some margin. With the bias doubled, on the schematic the signed-off MB5 (W 2, L 1) had 0.58 V of overdrive at ff, 1.62 V, 85 C, vbpc sat near 0.14 V, and M6 was left with 0.09 V at +0.25 V on its output. The gain at the edge of the loop's largest swing (0.5 V differential, v1's bound for DC inputs up to 0.9 FS) was 39.6 dB there.

The diode branches now run at ib1/2 (MB4 half of MB1), which saves 13 uA at tt. We tried the sizes below at the ff, 1.62 V, 85 C crossing, where the headroom is least, each with `signoff sim signoff/drivermonitor.toml ota1 --corner ff_hot --schematic --at vdd=1.62 --at vddd=1.62` on a working copy with five bias fingers (2026-12-23). The gains are the lowest of the four networks at balance and the worse of the two swing edges. M3 and M4 are W 50 and MB3 W 10 unless the line says otherwise.

| MB5 and MB6 | Other change | Gain at balance | Gain at the swing edge |
|---|---|---|---|
| W 2 at ib1 (signed off) | bias as signed off | 61.7 dB | 39.6 dB |
| W 2 at ib1 | | 67.0 dB | 48.1 dB |
| W 3 at ib1 | | 65.0 dB | 55.9 dB |
| W 3.5 at ib1 | | 63.2 dB | 57.0 dB |
| W 4 at ib1 | | 61.4 dB | 56.7 dB |
| W 4.5 at ib1 | | 59.7 dB | 55.8 dB |
| W 3.5 at ib1 | M3, M4 and MB3 at L 0.8 | 64.6 dB | 58.4 dB |
| W 4 at ib1 | M3, M4 and MB3 at L 0.8 | 63.2 dB | 58.5 dB |
| W 1.5 at ib1/2 | | 63.3 dB | 57.0 dB |
| W 1.3 at ib1/2 | | 64.7 dB | 56.2 dB |
| W 1.2 at ib1/2 | | 65.3 dB | 55.3 dB |
| W 1.3 at ib1/2 | M3, M4 at W 100 (nf 20), MB3 at W 20 | 67.0 dB | 59.1 dB |
| W 1.6 at ib1/2 | M3, M4 at W 100 (nf 20), MB3 at W 20 | 66.2 dB | 61.0 dB |
| W 1.6 at ib1/2 | M3, M4 at W 150 (nf 30), MB3 at W 30 | 67.3 dB | 62.3 dB |
| W 1.45 at ib1/2 | M3, M4 at W 100 (nf 10), MB3 at W 20 (nf 2) | 67.5 dB | 61.3 dB |
| W 1.6 at ib1/2 (chosen) | M3, M4 at W 100 (nf 10), MB3 at W 20 (nf 2) | 67.1 dB | 62.0 dB |
| W 1.8 at ib1/2 | M3, M4 at W 100 (nf 10), MB3 at W 20 (nf 2) | 66.5 dB | 62.3 dB |

At 1.62 V the 0.47 V between vdda and a 1.15 V output must hold the saturation voltages of M4 and M6. In those runs, with W/L 50, M4 needed 0.23 V at 86 uA and 85 C and M6 0.13 V, which left about 0.1 V of margin to share, so a wider MB5 only moved headroom from M3 to the cascode and shorter sources gained at most 2 dB. Doubling the sources' W/L brings M4's saturation voltage to 0.17 V there, and the swing edge then clears 60 dB. MB3 stays a fifth of M3. We kept ten fingers of W 10 rather than twenty of W 5, so that the drawn row keeps its order and only grows taller. At the chosen sizes the schematic gives:

| Corner | Gain at balance | Gain at the swing edge | OTA1 current |
|---|---|---|---|
| tt | 70.0 dB | 69.3 dB | 150.3 uA |
| ss_cold | 68.4 dB | 67.6 dB | 101.8 uA |
| ff_hot | 70.2 dB | 68.6 dB | 215.4 uA |
| ff, 1.62 V, 85 C | 67.1 dB | 62.0 dB | 205.5 uA |

## OTA1 operating point

The comments of OTA1's schematic take their figures from an operating point of the ota1 bench's hold network on the schematic, with the gate common mode at 0.91 V and, for the tail, at 0.81 V. Each figure below was read from `@m` parameters by a copy of the ota1 deck with an .op in place of its analyses, run through `signoff sim ... --schematic` at each corner on the circuits of commit 440c7dd. Device parameters are only named in the schematic, so none of these figures is from the extraction.

| Figure (schematic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| MB5 overdrive, Vsg - \|Vth\| | 0.320 V | 0.236 V | 0.412 V |
| Vsd of M3 and M4 | 0.22 V | 0.16 V | 0.29 V |
| M1, M2 Vgs - Vth | 0.084 V | 0.042 V | 0.132 V |
| M1, M2 gm/Id | 14.6 /V | 18.8 /V | 11.7 /V |
| M1, M2 cgg | 96.7 fF | 98.5 fF | 96.6 fF |
| Tail voltage at 0.81 V gate CM | 0.204 V | 0.172 V | 0.225 V |
| Tail voltage less M0's Vdsat, at 0.81 V gate CM | 0.066 V | 0.077 V | 0.040 V |

The input pair is in moderate inversion at every corner, not in weak inversion. The tail voltage is lowest at ss_cold, but M0's saturation voltage rises with the bias current, so the tail's margin is least at ff_hot. At the ff, 1.62 V, 85 C crossing, with the outputs at 1.156 V and 0.656 V, M6 keeps 0.19 V against its Vdsat of 0.13 V. The input capacitance of 89 fF in the noise table above is the extracted OTA1's, seen at its input in open loop, and not a device's cgg.

The ota1 bench on both netlists, on the circuits of commit 440c7dd (`signoff sim signoff/drivermonitor.toml ota1 --corner C`, with `--schematic` for the schematic):

| Corner | Netlist | Gain at balance | Gain at the swing edge | Phase margin | CM phase margin | OTA1 current |
|---|---|---|---|---|---|---|
| tt | schematic | 69.97 dB | 69.34 dB | 82.27 deg | 83.27 deg | 150.3 uA |
| tt | extracted | 69.93 dB | 69.30 dB | 82.69 deg | 82.25 deg | 150.3 uA |
| ss_cold | schematic | 68.44 dB | 67.63 dB | 76.09 deg | 84.00 deg | 101.8 uA |
| ss_cold | extracted | 68.38 dB | 67.56 dB | 76.67 deg | 80.85 deg | 101.7 uA |
| ff_hot | schematic | 70.23 dB | 68.59 dB | 85.04 deg | 84.41 deg | 215.4 uA |
| ff_hot | extracted | 70.20 dB | 68.58 dB | 85.18 deg | 83.92 deg | 215.5 uA |

## Noise of the design

With OTA1 at its new bias and each half taking Nop/2, the noise bench on the extracted OTA1 and switches gives (`signoff sim signoff/drivermonitor.toml noise --corner C`, this working copy, 2026-12-23):

| Corner | Noise | Op-amp part | Switch part | OTA1 unity gain (bench load) | OTA1 input capacitance |
|---|---|---|---|---|---|
| tt | 10.75 uV | 6.79 uV | 8.34 uV | 9.8 MHz | 89 fF |
| ss_cold | 9.47 uV | 5.39 uV | 7.79 uV | 7.7 MHz | 90 fF |
| ff_hot | 12.24 uV | 8.23 uV | 9.06 uV | 12.7 MHz | 89 fF |

In the CI run of the signed-off design (commit 57a6cc6) the row read 14.91 uV at ff_hot. Nearly all of the fall is the op-amp part, which had counted the differential density once on each side. OTA1's lower bias moved its unity gain from 17.6 to 12.7 MHz at ff_hot, which changes the op-amp part little, because its sampled noise is set by the load and not by gm. The switch part stays near 9 uV, as Cs, C_CDS and Cf are unchanged.

## Extracted MIM units

Magic counts the met4 over met3 overlap inside each MIM unit a second time. We extracted one bare cap_unit cell (the kit's cap_mim_m3_1 at W = L = 15.6 um, drawn by layout/integrator1.tcl) alone with the kit's magicrc, capacitance only (`extract all`, `ext2spice cthresh 0`). It gives the device, which ngspice models at the kit's value, and beside it a capacitance of 22.17 fF from the top plate to the bottom plate.

| Source | Top to bottom plate |
|---|---|
| Kit device, combined models at tt (ngspice AC run of one unit) | 496.1 fF |
| Kit device, older ngspice model at typical (2.00 fF/um² area and 0.19 fF/um perimeter, from its parameters) | 497.0 fF |
| Magic, extra capacitance beside the device | 22.17 fF |
| Of which met4 over met3 area in Magic's rules (84.03 aF/um² × 231.3 um² of capm contact) | 19.44 fF |

The rest of the 22.17 fF is the met4 edge fringe to met3. Over the capm area the top plate lies between met4 and met3 and shields them from each other, and the kit's value already holds the whole device, so this is a double count. An extracted unit is therefore 518 fF, 4.5% above the kit's device. Every unit carries it, so the ratios Cs : C_CDS : Cf hold, but the absolute capacitances in the extracted benches are 4.5% high. We leave signoff's extraction as it is.

## Wire loads

Every block that is not drawn carries estimated wire loads, as plain capacitors to vss on the nets that run long (the `cw` lines of the SPICE cells and the `Cw` capacitors of the schematics). Each load is the capacitance per unit length of integrator 1's drawn lines times an estimated length. The lengths are estimates from a floor plan that has not been drawn, so the loads must be replaced by extraction once a block is laid out.

The capacitance per unit length comes from integrator 1 as drawn. We extracted it with Magic, capacitance only and hierarchically, so that the nets of its top cell hold only its own routing (`gds read build/layout/integrator1.gds`, `load integrator1`, `extract all`, `ext2spice cthresh 0` in a scratch folder, on the layout of commit 57a6cc6). The 17 control, clock, reference and bias lines of its channel (phi1, phi1b, phi1e, phi1eb, phi2, phi2b, rst, rstb, dp, dpb, dn, dnb, refp, refn, vcm, pd_a, pdb_a) are 0.4 um met2 at 1 um pitch with 0.5 um met3 bus lines. Their lengths, taken as each net's met2 and met3 area over its width, add up to 7,674 um, and their extracted capacitance, coupling to the neighbouring lines included, to 1,134 fF. That is 0.148 fF/um, from 0.11 to 0.16 fF/um line by line, and we use 0.15 fF/um. Loads on the top cell are rounded to 5 fF, and those inside a block to 1 fF.

Block sizes are scaled from OTA1, whose 61 devices take about 60 × 56 um as drawn, with the MIM capacitors and long resistors added by their own area:

| Block | Devices | Estimated size |
|---|---|---|
| ota2 | 31, two 1.25 pF MIM, 1 mm of 0.35 um resistor | 70 × 70 um |
| comparator | 27 | 35 × 35 um |
| clockgen | 78, three MIM | 60 × 55 um |
| bias | 14 | 40 × 35 um |
| vcm | 9, 4 pF MIM, four 81 um resistors | 55 × 55 um |
| dacdrive | 20 | 30 × 30 um |
| levelshift | 10 | 20 × 15 um |
| integrator 2 | OTA2, 11 switches, 10 MIM units of 11 um | 120 × 100 um |
| summer | 34 switches, 62 MIM units of 5 um | 90 × 90 um |
| integrator 3 | the integrator 2 cell, two kit gates, one bias switch | 120 × 100 um |
| sequencer | 27 standard cells | 40 × 30 um |

In the floor plan, integrator 1 (265 × 219 um) sits at the left. Its channel lines reach both of its side edges, so the clocks, DAC drives, resets, bias and vcm enter it at its right edge, about 70 um above its bottom. Integrator 2 sits to its right at the top, and the summer to the right of integrator 2. The comparator, the DAC drive and the sequencer are placed below the summer, and the clock generator, bias, level shifter and vcm divider below integrator 2. Integrator 3 sits to the right of the summer at the top, so v2 crosses the summer to reach it, and the second level shifter sits beside the first. The macro is then about 610 × 220 um. Integrator 1 has its outp on its left bus line, so v1p (and likewise vinp) crosses the whole of integrator 1 and is the longest signal line.

| Net group | Length | Load |
|---|---|---|
| phi1 (clock generator to integrators 1 and 2, the summer and integrator 3's phase gate) | 370 um | 55 fF |
| phi1b (clock generator to integrators 1 and 2 and the summer) | 250 um | 40 fF |
| phi2b (clock generator to integrators 1 to 3 and the summer) | 400 um | 60 fF |
| phi2 (the same, and the DAC drive) | 440 um | 65 fF |
| phi1e, phi1eb (to integrators 1 to 3) | 340 um | 50 fF |
| strobe (to the comparator) | 100 um | 15 fF |
| sp, sn (summer to comparator) | 20 um | 5 fF |
| q (comparator to DAC drive and sequencer), qb | 50, 20 um | 10, 5 fF |
| dp, dpb, dn, dnb (DAC drive to integrator 1) | 220 um | 35 fF |
| rst, rstb (sequencer to integrators 1 to 3) | 330 um | 50 fF |
| v1p, v1n (integrator 1 to integrator 2 and the summer) | 500, 260 um | 75, 40 fF |
| v2p, v2n (integrator 2 to the summer, and across it to integrator 3) | 110 um | 15 fF |
| v3p, v3n (integrator 3 to the summer) | 20 um | 5 fF |
| vcm (divider to integrators 1 to 3 and the summer) | 450 um | 70 fF |
| ib1, ib2, ib3 (bias to integrators 1, 2 and 3) | 100, 65, 200 um | 15, 10, 30 fF |
| pd_a, pdb_a (level shifter to bias, vcm, integrators 1 and 2) | 250 um | 40 fF |
| m3_a, m3b_a (second level shifter to the summer's static switches and integrator 3) | 200 um | 30 fF |
| mode3 (sequencer to the second level shifter and integrator 3's phase gate) | 200 um | 30 fF |
| vinp, vinn (pins to integrator 1 and the summer) | 500, 300 um | 75, 45 fF |
| refp, refn, clk, pd, order3 (pins to their blocks) | 100 to 170 um | 15 to 25 fF |
| integrator 2: ap, an, bp, bn, gp, gn | 65 um | 10 fF |
| integrator 2: outp, outn (across Cf2 to the reset switch) | 130 um | 20 fF |
| integrator 2: clocks, rst, rstb, vcm (both switch banks) | 100 um | 15 fF |
| summer: sp, sn (top plates of 31 units, 5 × 5 at 7 um pitch) | 260 um | 40 fF |
| summer: bottom plates of the 7 and 9 units of v1 and v2; of the 7 second-order v2 units; of the 5 v3 units | 60, 65; 50; 35 um | 10, 10; 8; 5 fF |
| summer: clocks, m3_a, m3b_a and vcm (switch bank) | 80 um | 12 fF |
| integrator 3: m3_a, m3b_a (to its OTA's power-down devices and the bias switch); ibo | 70, 10 um | 10, 2 fF |
| ota2: ib; outp, outn | 70 um | 10 fF |
| ota2: drive_p, drive_n, cmfb, sense; pdb_a | 35, 40 um | 5, 6 fF |
| comparator: strobe; q, qb; xp, xn | 35, 20, 15 um | 5, 3, 2 fF |
| clockgen: pd; req1, fb1, fb2; clk_n, hold1, phi1, phi1b, phi1e, phi2 | 50, 40, 30 um | 8, 6, 5 fF |
| clockgen: phi2b, phi1eb, strobe (to the cell edge) | 20 um | 3 fF |
| bias: pbias; nbias, pdb_a; ib1, ib2, ib3 | 40, 30, 20 um | 6, 5, 3 fF |
| vcm: vcm; top, bottom, pd_a, pdb_a | 55, 40 um | 8, 6 fF |
| dacdrive: phi2; pn, nn; dp, dpb, dn, dnb | 30, 20, 15 um | 5, 3, 2 fF |
| levelshift: pd, pd_a, pdb_a | 15 um | 2 fF |

Integrator 2 kept the loads it had, which agree with these lengths, and gained its clock, reset and vcm lines. The summer's top plates went from 10 to 30 fF. The load on sp and sn attenuates the three weights alike, so the comparator's sign does not change.

The loads moved the block benches little. We ran each bench once before and once after the loads, on commit 57a6cc6 and on commit 5af7dff (`signoff sim signoff/drivermonitor.toml BENCH --corner C`):

| Bench, corner | Figure | Before | After |
|---|---|---|---|
| clockgen, tt | gap12_ns, gap21_ns | 12.83, 12.88 ns | 12.95, 13.08 ns |
| clockgen, ss_cold | gap12_ns, gap21_ns | 20.66, 21.36 ns | 20.85, 21.70 ns |
| comparator, tt | t_decide_ns, kick_mv | 1.56 ns, 0.29 mV | 1.74 ns, 0.37 mV |
| comparator, ss_cold | t_decide_ns, kick_mv | 2.37 ns, 0.23 mV | 2.71 ns, 0.30 mV |
| ota2, tt | pm_deg, cm_pm_deg | 80.46, 65.60 deg | 80.16, 64.87 deg |
| bias, tt | start_us (worst mismatch sample) | 0.00547 (0.00557) us | 0.00572 (0.00582) us |
| pd, tt | ipd_na | 5.68 nA | 6.01 nA |
| switch, tt | ron_900 | 563.4 Ω | 563.4 Ω |

The clockgen bench loads the phases with its own switch-gate capacitors and not with the top cell's wiring. A copy of its ss_cold deck with the top cell's clock wiring added (65 to 75 fF on each main phase, 30 fF on the early phases, 15 fF on the strobe), run in ngspice in a scratch folder, gave gaps of 20.97 and 21.79 ns, inside the 8 to 25 ns budget. The whole modulator at tt (`signoff sim signoff/drivermonitor.toml modulator --corner tt`, commit 5af7dff) woke in 7.207 us with no early valid bit and no retiming error, a DC error of 0.31% FS and 354.3 uA from vdda, and its bitstream mean differed from the model's by one bit in 256 (0.78% FS).

## Third-order mode

### Summer units

The summer keeps its 52 fF unit and holds 31 units a side. Each weight has its own phase switches (to its input in φ1, to VCM in φ2), and a group that only one mode uses hangs from its weight's bottom plate through a static transmission gate on m3_a or m3b_a. In the other mode that gate is open and a second static gate parks the group at VCM, so the group still loads the top plates alike in both phases and only attenuates the sum.

| Group, per side | Units | Used in | Switches |
|---|---|---|---|
| x | 1 | both modes | phase switches |
| x, third-order part | 1 | third order | static cut and park |
| v1 | 7 | both modes | phase switches |
| v1, second-order part | 1 | second order | static cut and park |
| v2 | 9 | both modes | phase switches |
| v2, second-order part | 7 | second order | static cut and park |
| v3 | 5 | third order | static cut from v3, phase switches, park |

Second-order mode thus samples 1 : 8 : 16 (25 of 31 units) and third-order mode 2 : 7 : 9 : 5 (23 of 31). The v3 group is cut from its input as well, because integrator 3's outputs float in second-order mode.

### Integrator 3

Integrator 3 is a second instance of the integrator 2 cell. Its OTA2 is powered down by m3b_a, its S1 switches take φ1 AND mode3 from a nand2_2 and an inv_1 on VDDD, and its bias leg ib3, a copy of the ib2 leg, passes a switch that opens in second-order mode. OTA2's power-down clamp ties its ib node to vss, so without that switch the ib3 leg would still draw 10 uA into the clamp. The switch is an lvt NMOS with its gate on m3_a. A PMOS with its gate at vss, the first choice, has only the NMOS diode's 0.7 V of gate drive and dropped 0.53 V at tt (Design failures, Integrator 3's bias switch as a PMOS).

The integrator3 bench runs the bias cell, both level shifters, the clock generator, the vcm divider, integrator 3, the summer and the comparator, with v2 held at the common mode, and changes the mode from second to third order on a rising clk edge with rst held for five edges. Integrator 3 has its own VDDA source, and its bias leg is read by a zero-volt source. On the circuits of commit 440c7dd (`signoff sim signoff/drivermonitor.toml integrator3 --corner C`):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VDDA current of integrator 3 and its bias leg, second-order mode | -4.8 nA | -7.2 nA | 6.2 nA |
| The same, third-order mode | 61.75 uA | 42.64 uA | 87.61 uA |
| Of which its OTA2 | 51.46 uA | 35.49 uA | 73.04 uA |
| Of which the ib3 leg, against the ib2 leg | 10.288, 10.290 uA | 7.147, 7.149 uA | 14.564, 14.566 uA |
| Drop across the bias switch | 10 mV | 13 mV | 13 mV |
| Highest level of the gated S1 phase in second-order mode | 1.2 mV | 0.6 mV | 2.2 mV |
| S1 opening after φ1 falls | 0.35 ns | 0.53 ns | 0.29 ns |
| S1 opening ahead of φ2 rising | 10.77 ns | 16.82 ns | 8.37 ns |

In second-order mode integrator 3 draws nothing within a few nA. At tt a scratch copy of the deck with the switches' wells on a source of their own showed 7.1 nA flowing from the wells into the supply, so the negative figure there is that net current and not a draw. In third-order mode integrator 3 adds OTA2's share and its bias leg, as the power budget of the third-order mode expects.

### OTA2 stability with integrator 3

The ota2 bench takes each OTA's hold, integrate and reset networks with the real loads, returned to VCM as before: integrator 2 in second-order mode drives the summer's 16 v2 units and integrator 3's open S1, integrator 2 in third-order mode the 9 v2 units and integrator 3's Cs2 in φ1, and integrator 3 the 5 v3 units behind their static switch. Integrator 3's OTA takes ib3 without its bias switch, whose 13 mV drop leaves the mirror saturated. The loads now carry the top cell's and the summer's wires. The worst of the three networks of each case, on the circuits of commit 440c7dd (`signoff sim signoff/drivermonitor.toml ota2 --corner C`):

| Corner | Integrator 2, second order | Integrator 2, third order | Integrator 3 | pm_deg (row ≥ 60 deg) | cm_pm_deg (row ≥ 45 deg) |
|---|---|---|---|---|---|
| tt | 78.05, 63.01 deg | 79.63, 64.40 deg | 87.58, 71.24 deg | 78.05 deg | 63.01 deg |
| ss_cold | 81.63, 74.38 deg | 82.73, 75.30 deg | 90.24, 79.60 deg | 81.63 deg | 74.38 deg |
| ff_hot | 76.14, 58.27 deg | 77.66, 59.62 deg | 85.69, 66.61 deg | 76.14 deg | 58.27 deg |

Each cell gives the differential and then the common-mode margin, and the reset network is the worst of the three at every corner. Integrator 2 in second-order mode stays the worst case, because its 16 units outweigh 9 units and Cs2. The rows read 78.19 and 60.09 deg at ff_hot in the CI run of commit 19ffbdc, before the wire loads were added to the bench. The planted fault with OTA2's Miller capacitors at a quarter still applies, and on a scratch copy it gave 43.52 and 10.45 deg at tt.

### Clock load

Integrator 3 and the summer's v3 switches, with their wires, add an estimated 25, 40, 40, 145, 40 and 75 fF of gate and wire load to φ1, φ1b, φ2, φ2b, φ1e and φ1eb, taking 3.4 fF for a tg's NMOS gate and 20.8 fF for its PMOS gate when on (their cgg from an operating point at tt, 0.9 V, on the schematic). A scratch copy of the clockgen bench with about 45, 65, 65, 210, 55 and 105 fF of MIM units added to its loads gave gaps of 21.02 and 21.80 ns at ss_cold (20.85 and 21.70 ns without them) and 9.98 and 9.97 ns at ff_hot (9.92 and 9.93 ns), inside the 8 to 25 ns budget, because the non-overlap feedback taps the loaded phases.

### Power-down

The pd bench holds order3 high, so that integrator 3's bias leg is turned off by pd alone and not also by the mode. Its figure is given under Power-down current below.

## Power-down current

The pd bench starts from the operating point with pd high, the state after a long power-down, in which vcm has floated up to 1.81 V at ff_hot. clk runs at 1.024 MHz, order3 is high and the input is 0.3 FS. The operating point itself draws 19.1 uA from vdda, so the bench skips the first 40 cycles. It averages i(vdda) over cycles 40 to 59 in two windows of ten whole clock periods, so that the charge of every clock edge falls inside, and prints their mean (ipd_na) and the change between them (ipd_drift_pct). At ff_hot it read 56.35 nA with the two windows 0.012% apart (run E of the README, 2026-12-25), a margin of 1.8 times on the 100 nA limit. No row holds the drift. After a conversion vcm starts from 0.90 V and floats up slowly, and the current rises with it, so a reading taken soon after pd rises is low (Design failures, Power-down current read before it settled).

An operating point of the pd deck of commit d7becc4, before the third-order mode, at ff_hot with pd held high and the clock stopped (ngspice in a scratch folder, 2026-12-24), gave 26.9 nA from vdda and named the paths. OTA2's M7 and M8 carried 13 nA each with no gate drive, nearly all of it, through the summer's switches to the common-mode line, and from there 16 nA left through vcm's low-Vt XM3 (off, 1.33 V across it) into refn and 7 nA through XM1 into refp. What the third-order mode and the routed sequencer added to the settled current was not traced.
