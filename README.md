# DriverMonitor

DriverMonitor is a second-order switched-capacitor ΔΣ modulator macro on SKY130. It digitises the laser-bias and received-power monitor voltages of an optical-link transceiver: a 4 kHz band, sampled at 1.024 MHz with an OSR of 128, and a full scale of ±0.9 V differential set by the reference pins. Between readings the macro powers down, and after pd is released it flags its first valid bit with `valid`.

```
            +------------------------------------- summer (1 : 8 : 16) --+
            |                     |                       |              |
 vinp/n ---+--> integrator 1 --v1--+--> integrator 2 --v2---+--> comparator --> sequencer --> bs, valid
                (CDS, ota1)  ^                   (ota2)              |  q
                             +------- DAC (dacdrive, refp/refn) <----+
 clk --> clockgen (phi1, phi1e, phi2, strobe)      pd --> levelshift --> bias, vcm
```

The loop is CIFF with NTF = (1 - z^-1)^2 (doc/loop.md). Integrator 1 is a correlated-double-sampling integrator around a folded-cascode OTA with switched-capacitor CMFB, integrator 2 a parasitic-insensitive integrator around a two-stage Miller OTA. A StrongARM comparator reads a passive summer. The wake-up sequencer is SystemVerilog, synthesised onto sky130_fd_sc_hd and simulated as the kit's transistor cells in the whole-circuit run.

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
| bs | output | bitstream, 1 for positive, retimed on the rising clk edge |
| valid | output | high from the first valid bit until pd |

## Results

Figures from the test command (`.ci/run` on a clean clone with an empty HOME, 2026-12-23, 2,308 s), each the worst over the corners that its row names (tt 1.8 V 27 C, ss_cold 1.62 V -40 C, ff_hot 1.98 V 85 C). Integrator 1 is drawn. Its extracted netlist (capacitance only), with OTA1 and the switches inside it, stands in every bench that uses it. The other blocks are simulated from their schematics with junction areas and estimated wire loads, so signoff labels these rows "on the schematic". `signoff run signoff/drivermonitor.toml` ends SIGNOFF OPEN with only the rows of signoff/pending open, and `signoff run signoff/integrator1.toml` ends SIGNOFF PASS.

| Row | Limit | Result | Worst at | Netlist | Status |
|---|---|---|---|---|---|
| DC conversion at 0.3 FS, typical (256-bit mean error) | ≤ 2% FS | 0.31% FS | tt | integrator 1 extracted, rest schematic | met |
| DC conversion at 0.3 FS, every corner | ≤ 2% FS | 0.31% FS | all three | integrator 1 extracted, rest schematic | met |
| Wake-up to the first valid bit | ≤ 20 us | 7.21 us | all three | integrator 1 extracted, rest schematic | met |
| Wake-up, stretch | ≤ 10 us | 7.21 us | all three | integrator 1 extracted, rest schematic | met |
| Flagged bits before the loop obeys its equations | 0 | 0 | | integrator 1 extracted, rest schematic | met |
| Edges where bs differs from the decision | 0 | 0 of 270 | | integrator 1 extracted, rest schematic | met |
| Wake-up from OTA2 outputs at vss and at vdda, early bits, retiming | ≤ 20 us, 0, 0 | 7.21 us, 0, 0 | all three | integrator 1 extracted, rest schematic | met |
| Analog current, converting | ≤ 500 uA | 354.1 uA | tt | integrator 1 extracted, rest schematic | met |
| Analog current, power-down | ≤ 100 nA | 9.5 nA | ff_hot | integrator 1 extracted, rest schematic | met |
| Input-referred in-band noise (estimate, eq. 3.66 from .noise, .ac and .op) | ≤ 35 uV | 14.9 uV | ff_hot | OTA1 and switches extracted in the schematic network | met |
| Integrator 1 settling error at 400 ns, in the whole-loop bench | ≤ 0.1% | 2.2e-5% (6.7e-5% in 10 mismatch samples) | tt | integrator 1 extracted | met |
| Integrator 1 settling error at 400 ns, drawn integrator 1 alone (signoff/integrator1.toml) | ≤ 0.1% | 8.9e-5% | tt | extracted | met |
| OTA1 DC gain | ≥ 60 dB | 68.8 dB | ff_hot | OTA1 extracted | met |
| OTA1 phase margin, worst network | ≥ 60 deg | 73.2 deg | ss_cold | OTA1 extracted | met |
| OTA1 CM loop phase margin | ≥ 45 deg | 78.8 deg | ss_cold | OTA1 extracted | met |
| OTA2 phase margin, worst network | ≥ 60 deg | 78.5 deg | ff_hot | schematic | met |
| OTA2 CM loop phase margin | ≥ 45 deg | 60.9 deg | ff_hot | schematic | met |
| Bias start-up (also 20 mismatch samples) | ≤ 5 us | 0.007 us | ss_cold | schematic | met |
| SNDR, -6 dBFS (model) | ≥ 76 dB | model not built | | | open |
| Model against transistors | ≤ 1% FS | model not built | | | open |
| Sequencer testbench and reset test, cycles unlike the reference and unknown outputs | 0 | 0 | | RTL and Yosys gates | met |
| Routed sequencer, setup slack, 5% derate | ≥ 0 ns | 9.60 ns | slow Liberty | routed | met |
| Routed sequencer, hold slack, 5% derate | ≥ 0 ns | 0.095 ns | fast Liberty | routed | met |
| Routed sequencer, violations after detailed routing | 0 | 0 | | routed | met |

The four sequencer rows come from `signoff sim signoff/drivermonitor.toml sequencer flow` (2026-12-23), not yet from the test command (doc/sequencer.md).

The drawn integrator 1 is clean in the kit's KLayout deck and in Magic's full rules, matches its schematic in LVS, and measures 264.8 × 218.7 um (57,914 um², OTA1 7,021 um²). The planted faults (OTA2's Miller capacitors at a quarter, caught by the OTA2 phase-margin row, and a C_CDS unit on the wrong side of the array map, caught by LVS) were caught in the same run. The crossing corners, the design-review runs, the mismatch runs of the whole modulator and the offsets are in doc/crossings.md and doc/design_review.rst.

![Integrator 1 as drawn](doc/layout.png)

## Use

The whole modulator at the typical corner, with its figures (wake time, DC error, supply current, retiming errors):

    make modulator

The test command, which builds everything from source and runs the project's tests and `signoff run` on each configuration in signoff/ (the whole macro, and integrator 1 as drawn):

    make test

`signoff` is a required tool. The last line of each `signoff run` is its verdict, and only SIGNOFF PASS is signed off. Open items are listed in signoff/pending and printed by the test command. The tools used are the ones on the project's machines: ngspice, xschem, Yosys with read_slang, Icarus Verilog (12 or later), OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Magic, Netgen, KLayout, and the sky130A PDK under $PDK_ROOT. Python needs numpy and pytest.

Runs outside CI, each recorded in doc/:

| Target | What it runs | Record |
|---|---|---|
| `make layout` | draws integrator 1 (layout/integrator1.tcl) into build/layout; part of `make all` | |
| `make layout-png` | the plot of the drawn integrator 1 | doc/layout.png |
| `make step-study` | the 40-cycle slice at ff_hot under several integration settings | doc/runtime.md |
| `make crossings` | each block's shortest bench at the crossing corners | doc/crossings.md |
| `make review` | design-review findings 1 and 4: input CM at ss_cold, supply skew at ff_hot | doc/design_review.rst |
| `make mismatch` | the whole modulator on three mismatch samples at tt and ss_cold | doc/crossings.md |
| `make offsets` | comparator offset and untrimmed input-referred offset on mismatch samples | doc/crossings.md |

## Layout of the repository

| Folder | Contents |
|---|---|
| schematics/ | leaf blocks as xschem schematics |
| spice/ | integrators, summer and the top cell, as SPICE above the leaf blocks |
| layout/ | the script that draws integrator 1 with OTA1 in Magic, and its plot |
| rtl/ | the wake-up sequencer |
| flow/ | the sequencer's OpenROAD flow: its configuration, SDC and script |
| benches/ | ngspice decks, the command benches and the sequencer's testbench |
| model/ | the loop's difference equations, the noise model and the measurement code |
| scripts/ | netlist conversion of the synthesised sequencer |
| signoff/ | sign-off configurations, locked limits and the pending list |
| corners/ | configurations for the crossing corners, mismatch and offset runs, kept out of CI |
| tests/ | tests of the measurement code, and the planted faults (tests/faults) |
| doc/ | design notes, design review, failures, crossings, run time |
