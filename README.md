# DriverMonitor

DriverMonitor is a switched-capacitor ΔΣ modulator macro on SKY130, second order by default and third order when the order3 pin is high. It digitises the laser-bias and received-power monitor voltages of an optical-link transceiver: a 4 kHz band, sampled at 1.024 MHz with an OSR of 128, and a full scale of ±0.9 V differential set by the reference pins. Between readings the macro powers down, and after pd is released it flags its first valid bit with `valid`. A sinc3 decimator turns the bitstream into 22-bit words for the transceiver's monitor registers.

```
            +---------------------- summer (1 : 8 : 16, or 2 : 7 : 9 : 5 with order3) --------------+
            |                     |                        |                        |               |
 vinp/n ---+--> integrator 1 --v1--+--> integrator 2 --v2---+--> integrator 3 --v3---+--> comparator --> sequencer --> bs, valid, overload --> decimator --> data, drdy, data_valid
                (CDS, ota1)  ^                   (ota2)          (ota2, off unless order3)         |  q
                             +------- DAC (dacdrive, refp/refn) <----------------------------------+
 clk --> clockgen (phi1, phi1e, phi2, strobe)      pd --> levelshift --> bias, vcm      order3 --> sequencer --> mode3 --> levelshift --> summer, integrator 3
```

The loop is CIFF. In second-order mode NTF = (1 - z^-1)^2 (doc/loop.md). Integrator 1 is a correlated-double-sampling integrator around a folded-cascode OTA with switched-capacitor CMFB, integrators 2 and 3 are parasitic-insensitive integrators around a two-stage Miller OTA, and integrator 3 is powered down with its input switches open in second-order mode. A StrongARM comparator reads a passive summer whose unit groups are selected by the mode. The third-order loop has b1 = b2 = b3 = 1/4 and the weights 2 : 7 : 9 : 5, mapped from an NTF with zeros at DC and an out-of-band gain near 1.5 that pydsm synthesised (doc/loop.md). The wake-up sequencer is SystemVerilog, synthesised onto sky130_fd_sc_hd and routed by the kit's stock flow, and its routed netlist is simulated as the kit's transistor cells in the whole-circuit run. It registers the mode, restarts the loop when order3 changes while converting, and resets the loop after an overload in third-order mode. The decimator (sinc3, R = 128) is SystemVerilog beside it, checked in Icarus against a bit-exact model and routed by the same flow (doc/decimator.md).

## Modes

| | Second order (order3 low) | Third order (order3 high) |
|---|---|---|
| Input range | ±0.9 FS | ±0.75 FS, overload beyond |
| SNDR at -6 dBFS, model, worst corner and seed | 81.69 dB (ff_hot) | 86.72 dB (ff_hot) |
| Largest stable DC input, model | – | 0.80 FS at every corner |
| Input-referred in-band noise, estimate from .noise and sampled-noise terms, worst corner | 12.68 uV (ff_hot) | the same front end, 12.68 uV |
| Analog supply current at tt, converting (transistors) | 236.2 uA | 298.0 uA |
| Wake-up to the first valid bit (transistors, tt) | 7.207 us | 7.207 us |
| First flagged word after the first valid bit | 384 cycles | 384 cycles |

The figures are those of run A below. The 82 dB stretch SNDR is missed in second-order mode at ff_hot, where the kit's low MIM density makes the sampling capacitors smaller and the noise larger.

order3 may change only while pd is high. A change while converting restarts the loop as a wake-up: the integrators are reset, valid falls on the edge that sees the change and rises again about 6 cycles later, and no flagged bit or word mixes the two modes. In third-order mode, 32 equal decisions in a row mean overload: the integrators are reset, valid stays low for 17 cycles, the decimator drops data_valid, and overload stays high until the sequencer samples the decimator's data_valid high again, the first word after the recovery. Bits decided between the onset of an overload and its detection are still flagged, and so is a word that completes in that time: in the overload run at tt, 19 flagged bits saw an integrator beyond its amplifier's swing before the 32nd equal decision.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda | supply | analog, 1.62 to 1.98 V |
| vddd | supply | clock generator and sequencer, within 0.1 V of vdda |
| vss | ground | one ground for both |
| vinp, vinn | input | signal, common mode within 50 mV of the reference common mode |
| refp, refn | input | 1.35 V and 0.45 V |
| clk | input | 1.024 MHz, 50% duty |
| pd | input | power-down, active high, and high while the supplies ramp |
| order3 | input | third-order mode when high; change it only while pd is high |
| bs | output | bitstream, 1 for positive, retimed on the rising clk edge |
| valid | output | high from the first valid bit until pd, a mode change or an overload |
| overload | output | high from an overload in third-order mode until the first flagged word after the recovery |
| data[21:0] | output | decimated word, two's complement, round(x × 2^21) for a DC input x in FS |
| drdy | output | high for one clk cycle when a new word is on data, every 128 cycles |
| data_valid | output | high from the first word whose whole window follows the first valid bit, 384 cycles after valid rises |

## Results

Each figure is the worst over the corners that its row names (tt 1.8 V 27 C, ss_cold 1.62 V -40 C, ff_hot 1.98 V 85 C), and the status is the one that signoff gave the row in that run. The table is written by `make datasheet` (scripts/datasheet.py) from the runs listed under it, together with the electrical characteristics of the datasheet (doc/datasheet.md), so the two agree. Only the power-down row of both was entered by hand, from run E (below). Integrator 1 is drawn. Its extracted netlist (capacitance only), with OTA1 and the switches inside it, stands in every bench that uses it, and the Netlist column names the parts that were extracted in each run. The other blocks are simulated from their schematics with junction areas and estimated wire loads, so signoff labels these rows "on the schematic". Rows of the specification with no figure yet are listed in signoff/pending.

<!-- results begin -->
| Row | Limit | Result | Worst at | Netlist | Status | Run |
|---|---|---|---|---|---|---|
| Analog supply current, converting (transistors) | ≤ 500 uA at tt | 236.2 uA | tt | schematic, integrator 1 and switches extracted | met on the schematic | A |
| Analog supply current in power-down (schematic) | ≤ 100 nA at ff_hot | 56.35 nA | ff_hot | schematic, integrator 1 and switches extracted | met on the schematic | E |
| Power-down release to first valid bit (transistors) | ≤ 20 us | 7.207 us | all | schematic, integrator 1 and switches extracted | met on the schematic | A |
| Power-down release to first valid bit, stretch (transistors) | ≤ 10 us (stretch) | 7.207 us | all | schematic, integrator 1 and switches extracted | met on the schematic (stretch) | A |
| Flagged bits before the loop obeys its equations (transistors) | ≤ 0 | 0 | all | schematic, integrator 1 and switches extracted | met on the schematic | A |
| Rising clk edges after the pd release where bs differs from the comparator decision before the edge (transistors) | ≤ 0 | 0 | all | schematic, integrator 1 and switches extracted | met on the schematic | A |
| Power-down release to first valid bit, OTA2 outputs starting at vss and at vdda (transistors) | ≤ 20 us | 7.207 us | all | schematic, integrator 1 and switches extracted | met on the schematic | A |
| Flagged bits before the loop obeys its equations, OTA2 outputs starting at a rail (transistors) | ≤ 0 | 0 | all | schematic, integrator 1 and switches extracted | met on the schematic | A |
| As retiming, in the wake-ups with OTA2's outputs starting at vss and at vdda (transistors) | ≤ 0 | 0 | all | schematic, integrator 1 and switches extracted | met on the schematic | A |
| Whole modulator on transistors converts a DC input (0.3 FS), typical | ≤ 2 % FS at tt | 0.4688 % FS | tt | schematic, integrator 1 and switches extracted | met on the schematic | A |
| Whole modulator on transistors converts a DC input (0.3 FS), every corner | ≤ 2 % FS | 0.4688 % FS | tt | schematic, integrator 1 and switches extracted | met on the schematic | A |
| Input-referred in-band noise, rms (estimate from .noise and sampled-noise terms, schematic) | ≤ 35 uV | 12.68 uV | ff_hot | schematic, OTA1 and switches extracted | met on the schematic | A |
| Integrator 1 settling error at 400 ns into the integrating phase, against its settled value (extracted) | ≤ 0.1 % | 0.003896 % | ss_cold | extracted | met on the schematic | A |
| Integrator 1 settling error at 400 ns, mismatch samples | ≤ 0.1 % | 0.00041 % | tt_sample_1 | extracted | met on the schematic | A |
| Integrator 1 settling error at 400 ns into the integrating phase, against its settled value (extracted) | ≤ 0.1 % | 4.5e-05 % | tt | extracted | met | B |
| OTA1 DC gain (extracted) | ≥ 60 dB | 68.38 dB | ss_cold | extracted | met on the schematic | A |
| OTA1 gain at the edge of the loop's largest swing, 0.5 V differential (extracted) | ≥ 60 dB | 67.56 dB | ss_cold | extracted | met on the schematic | A |
| OTA1 differential loop phase margin, worst of its hold, integrate and reset networks | ≥ 60 deg | 76.67 deg | ss_cold | extracted | met on the schematic | A |
| OTA1 common-mode loop phase margin, worst phase | ≥ 45 deg | 80.85 deg | ss_cold | extracted | met on the schematic | A |
| OTA2 differential loop phase margin, worst of its hold, integrate and reset networks | ≥ 60 deg | 76.14 deg | ff_hot | schematic, switches extracted | met on the schematic | A |
| OTA2 common-mode loop phase margin, worst phase | ≥ 45 deg | 58.27 deg | ff_hot | schematic, switches extracted | met on the schematic | A |
| Constant-gm bias start-up to 95% of its current | ≤ 5 us | 0.007619 us | ss_cold | schematic | met on the schematic | A |
| Constant-gm bias start-up, mismatch samples | ≤ 5 us | 0.006042 us | tt_sample_14 | schematic | met on the schematic | A |
| SNDR in 4 kHz, -6 dBFS sine (model) | ≥ 76 dB | 81.69 dB | ff_hot | model | met on the schematic | A |
| SNDR in 4 kHz, -6 dBFS sine, stretch (model) | ≥ 82 dB (stretch) | 81.69 dB | ff_hot | model | missed on the schematic (stretch) | A |
| SNDR in 4 kHz, -6 dBFS sine, third-order mode, worst of 8 noise seeds (model) | ≥ 85 dB | 86.72 dB | ff_hot | model | met on the schematic | A |
| Largest DC input of either sign, in 0.01 FS steps, below which no level overloads the third-order loop in 16,384 cycles (model) | ≥ 0.75 FS | 0.8 FS | all | model | met on the schematic | A |
| Model against transistors, bitstream means over the same 256 cycles after wake-up, DC input at 0.3 FS | ≤ 1 % FS | 0.7812 % FS | ss_cold, ff_hot | schematic, integrator 1 and switches extracted | met on the schematic | A |
| Integrator 1 of the model fed the input and decisions, largest v1 difference over the 256 cycles, a 2% error in b1 fails (transistors against model) | ≤ 0.05 % FS | 0.007693 % FS | tt | schematic, integrator 1 and switches extracted | met on the schematic | A |
| Integrator 2 of the model fed v1, largest v2 difference over the 256 cycles, a 2% error in b2 fails (transistors against model) | ≤ 0.02 % FS | 0.001829 % FS | tt | schematic, integrator 1 and switches extracted | met on the schematic | A |
| b1 fitted to the v1 steps of the 256 cycles, against the same fit of the model (transistors against model) | ≤ 0.5 % | 0.00234 % | tt | schematic, integrator 1 and switches extracted | met on the schematic | A |
| b2 fitted to the v2 steps of the 256 cycles, against the same fit of the model (transistors against model) | ≤ 0.5 % | 0.01763 % | tt | schematic, integrator 1 and switches extracted | met on the schematic | A |
| Analog supply current, converting in third-order mode (transistors) | ≤ 300 uA at tt | 298 uA | tt | schematic, integrator 1 and switches extracted | met on the schematic | A |
| Power-down release to first valid bit, third-order mode (transistors) | ≤ 20 us | 7.207 us | all | schematic, integrator 1 and switches extracted | met on the schematic | A |
| Flagged bits before the loop obeys its equations, third-order mode (transistors) | ≤ 0 | 0 | all | schematic, integrator 1 and switches extracted | met on the schematic | A |
| Rising clk edges after the pd release where bs differs from the comparator decision, third-order mode (transistors) | ≤ 0 | 0 | all | schematic, integrator 1 and switches extracted | met on the schematic | A |
| Whole modulator on transistors converts a DC input (0.3 FS) in third-order mode, every corner | ≤ 2 % FS | 0.4688 % FS | tt | schematic, integrator 1 and switches extracted | met on the schematic | A |
| Model against transistors in third-order mode, bitstream means over the same 256 cycles, DC input at 0.3 FS | ≤ 1 % FS | 0.7812 % FS | tt, ff_hot | schematic, integrator 1 and switches extracted | met on the schematic | A |
| Integrator 1 of the model fed the input and decisions, largest v1 difference over the 256 cycles, third-order mode | ≤ 0.05 % FS | 0.005929 % FS | tt | schematic, integrator 1 and switches extracted | met on the schematic | A |
| Integrator 2 of the model fed v1, largest v2 difference over the 256 cycles, third-order mode | ≤ 0.02 % FS | 0.00261 % FS | tt | schematic, integrator 1 and switches extracted | met on the schematic | A |
| Integrator 3 of the model fed v2, largest v3 difference over the 256 cycles, third-order mode | ≤ 0.02 % FS | 0.003796 % FS | tt | schematic, integrator 1 and switches extracted | met on the schematic | A |
| b1 fitted to the v1 steps of the 256 cycles against the same fit of the model, third-order mode | ≤ 0.5 % | 0.002324 % | tt | schematic, integrator 1 and switches extracted | met on the schematic | A |
| b2 fitted to the v2 steps of the 256 cycles against the same fit of the model, third-order mode | ≤ 0.5 % | 0.02168 % | tt | schematic, integrator 1 and switches extracted | met on the schematic | A |
| b3 fitted to the v3 steps of the 256 cycles against the same fit of the model, third-order mode | ≤ 0.5 % | 0.03946 % | tt | schematic, integrator 1 and switches extracted | met on the schematic | A |
| Overload output rises when the third-order loop wakes at 0.95 FS (transistors) | ≥ 1 at tt | 1 | tt | schematic, integrator 1 and switches extracted | met on the schematic | A |
| Cycles of valid low after the overload (transistors) | ≥ 16 at tt | 17 | tt | schematic, integrator 1 and switches extracted | met on the schematic | A |
| Largest integrator state seen by the first flagged bit after the overload's reset (transistors) | ≤ 0.02 FS at tt | 0.00027 FS | tt | schematic, integrator 1 and switches extracted | met on the schematic | A |
| Flagged bits after the overload before the loop obeys its equations at 0.3 FS (transistors) | ≤ 0 at tt | 0 | tt | schematic, integrator 1 and switches extracted | met on the schematic | A |
| Flagged bits from the overload on with an integrator beyond its amplifier's swing (transistors) | ≤ 0 at tt | 0 | tt | schematic, integrator 1 and switches extracted | met on the schematic | A |
| As retiming, through the overload and its recovery (transistors) | ≤ 0 at tt | 0 | tt | schematic, integrator 1 and switches extracted | met on the schematic | A |
| Self-checking and reset benches of the sequencer RTL in Icarus | ≤ 0 at tt | 0 | tt | RTL and gates in Icarus | met | A |
| Routed sequencer, worst setup slack at slow and fast corners, 5% derate | ≥ 0 ns at tt | 9.534 ns | tt | routed | met | A |
| Routed sequencer, worst hold slack at slow and fast corners, 5% derate | ≥ 0 ns at tt | 0.1163 ns | tt | routed | met | A |
| Routed sequencer, violations after detailed routing | ≤ 0 at tt | 0 | tt | routed | met | A |
| Routed sequencer, slew, capacitance, fanout and pulse-width violations at slow and fast corners | ≤ 0 at tt | 0 | tt | routed | met | A |
| Shortest pd pulse (2 ns): reads of valid and rst after the pulse and at the restart that differ from a full wake-up (transistors) | ≤ 0 | 0 | all | routed sequencer, kit cells | met on the schematic | A |
| Self-checking and reset benches of the decimator RTL and its gate netlist in Icarus, against the reference model | ≤ 0 at tt | 0 | tt | RTL and gates in Icarus | met | A |
| Routed decimator, worst setup slack at slow and fast corners, 5% derate | ≥ 0 ns at tt | 482.3 ns | tt | routed | met | A |
| Routed decimator, worst hold slack at slow and fast corners, 5% derate | ≥ 0 ns at tt | 0.1023 ns | tt | routed | met | A |
| Routed decimator, violations after detailed routing | ≤ 0 at tt | 0 | tt | routed | met | A |
| Routed decimator, slew, capacitance, fanout and pulse-width violations at slow and fast corners | ≤ 0 at tt | 0 | tt | routed | met | A |
| Routed decimator, cells with the flow's buffers and clock tree (budget under 1,000) | ≤ 999 at tt | 953 | tt | routed | met | A |
| Routed decimator, VDDD current at 1.024 MHz from the flow's power report, worse Liberty corner, steady conversion | ≤ 20 uA at tt | 15.2 uA | tt | routed | met | A |

| Run | Command | Date (UTC) | Note |
|---|---|---|---|
| A | `signoff run signoff/drivermonitor.toml` | 2026-12-24 | the clean-clone .ci/run of commit ab8a1be, which passed in 5,138 s |
| B | `signoff run signoff/integrator1.toml` | 2026-12-24 | the same .ci/run |
| C | `signoff sim signoff/drivermonitor.toml switch comparator --corner tt,ss_cold,ff_hot -j 1 --out build/datasheet/blocks` | 2026-12-24 | – |
| D | `signoff sim corners/offsets.toml comparator_offset modulator_offset --samples 3 -j 1 --out build/signoff/offsets` | 2026-12-24 | – |
| E | `signoff sim signoff/drivermonitor.toml pd --corner ff_hot -j 1 --out build/pd-settled` | 2026-12-25 | the pd bench of commit 71c374f; its row entered by hand |
<!-- results end -->

Runs A and B are the clean-clone `.ci/run` of commit ab8a1be (2026-12-24, empty HOME, with one offset and block run beside it for part of the time), which passed in 5,138 s: `signoff run signoff/drivermonitor.toml` met all 60 spec items in 4,373 s, caught its five planted faults in 522 s and ended SIGNOFF PASS, and `signoff run signoff/integrator1.toml` ended SIGNOFF PASS beside it. Each whole-circuit transient took 2,856 to 3,075 s of analysis, and CI took far longer than the 30 minutes we aim at (doc/runtime.md). `make converter` has not been run yet. The 82 dB stretch SNDR is missed at ff_hot (81.69 dB).

Run E is the pd bench alone at ff_hot. It starts from the operating point with pd high, the state after a long power-down, keeps clk running and averages i(vdda) over cycles 40 to 59, whose two halves differed by 0.012%. Run A ran an earlier pd deck. The clean-clone `.ci/run` of commit 2972cd9 (2026-12-25, empty HOME) read the same 56.35 nA and passed.

The drawn integrator 1 is clean in the kit's KLayout deck and in Magic's full rules, matches its schematic in LVS, and measures 264.7 × 223.8 um (59,238 um², OTA1 7,921 um², run B). The planted faults were caught in the same runs: OTA2's Miller capacitors at a quarter (OTA2 phase-margin row), a reset counter started from the first synchroniser stage, so valid rises a cycle early (sequencer bench), the decimator's saturation left out, so a window of all ones reads -2^21 (decimator bench), integrator 2's feedback capacitor at half, so b2 is 1/2 (SNDR row), and a C_CDS unit on the wrong side of the array map (LVS). The crossing corners, the design-review runs, the mismatch runs of the whole modulator and the offsets are in doc/crossings.md and doc/design_review.rst.

![Integrator 1 as drawn](doc/layout.png)

## Use

The whole modulator at the typical corner, in second- and third-order mode side by side, with their figures (wake time, DC error, supply current, retiming errors; the third-order ones under the prefix third_):

    make modulator

The test command, which builds everything from source and runs the project's tests and `signoff run` on each configuration in signoff/ (the whole macro, and integrator 1 as drawn):

    make test

`signoff` is a required tool. The last line of each `signoff run` is its verdict, and only SIGNOFF PASS is signed off. Open items are listed in signoff/pending and printed by the test command. The tools used are the ones on the project's machines: ngspice, xschem, Yosys with read_slang, Icarus Verilog (12 or later), OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Magic, Netgen, KLayout, and the sky130A PDK under $PDK_ROOT. Python needs numpy, pytest and pydsm (which builds against Debian's libopenblas-dev; .ci/run installs both), and `make datasheet` also needs matplotlib.

Runs outside CI, each recorded in doc/:

| Target | What it runs | Record |
|---|---|---|
| `make layout` | draws integrator 1 (layout/integrator1.tcl) into build/layout; part of `make all` | |
| `make layout-png` | the plot of the drawn integrator 1 | doc/layout.png |
| `make sweep` | the model's SNDR against input level and its spectrum at -6 dBFS, each corner | doc/model.md |
| `make datasheet` | the tables of the datasheet and of this page from the runs of `make test`, the switch and comparator benches, and the datasheet's curves (after `make sweep`) | doc/datasheet.md |
| `make step-study` | the 40-cycle slice at ff_hot under several integration settings | doc/runtime.md |
| `make crossings` | each block's shortest bench at the crossing corners | doc/crossings.md |
| `make review` | design-review findings 1 and 4: input CM at ss_cold, supply skew at ff_hot | doc/design_review.rst |
| `make mismatch` | the whole modulator on three mismatch samples at tt and ss_cold | doc/crossings.md |
| `make sequencer-seeds` | the sequencer's testbench on 40 seed pairs | doc/sequencer.md |
| `make pd-pulse-sweep` | the routed sequencer on transistors under pd pulses of 0.2 to 2 ns at ss, 1.62 V, 100 C | doc/sequencer.md |
| `make converter` | the whole circuit at five DC levels in each mode, its bitstream through the decimator's gate netlist in Icarus | doc/decimator.md |
| `make overload-corners` | the third-order overload run at ss_cold and ff_hot | doc/crossings.md |
| `make offsets` | comparator offset and untrimmed input-referred offset on mismatch samples | doc/crossings.md |

## Layout of the repository

| Folder | Contents |
|---|---|
| schematics/ | leaf blocks as xschem schematics |
| spice/ | integrators, summer and the top cell, as SPICE above the leaf blocks |
| layout/ | the script that draws integrator 1 with OTA1 in Magic, and its plot |
| rtl/ | the wake-up sequencer and the decimator |
| flow/ | the OpenROAD flow of both logic blocks: its configuration, their SDC and the script |
| benches/ | ngspice decks, the command benches and the testbenches of the logic |
| model/ | the loop's difference equations, the noise model, the decimator's reference and the measurement code |
| scripts/ | netlist conversion of the routed sequencer, and the tables and curves of the datasheet |
| signoff/ | sign-off configurations, locked limits and the pending list |
| corners/ | configurations for the crossing corners, mismatch and offset runs, kept out of CI |
| tests/ | tests of the measurement code, their small cases (tests/cases), and the planted faults (tests/faults) |
| doc/ | datasheet, design notes, design review, failures, crossings, run time, and the datasheet's plots |
