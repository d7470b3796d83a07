# Design failures

Each entry gives what failed, its cause and the fix.

## Transmission gate too weak at mid-rail

- Failure: the first `tg` (NMOS 2/0.15, PMOS 4/0.35) had 6.3 kΩ at 0.9 V at ss, 1.62 V, -40 C, found by a DC operating point before the integrators were sized.
- Cause: at mid-rail both halves sit near threshold with body effect, and the lvt PMOS is slow at -40 C.
- Fix: both widths doubled (3.1 kΩ worst case, switch bench).

## Comparator memory offset

- Failure: the first comparator gave the wrong sign for ±1 mV at every corner.
- Cause: the NAND latch inputs sat directly on the StrongARM outputs, so their gate load depended on the previous decision and left an offset above 1 mV that followed it.
- Fix: one matched small inverter on each StrongARM output, then a second inverter into the NAND latch.

## Clock generator phases in power-down

- Failure: with clk running in power-down, the latched decision kept one DAC drive switching with φ2, about 2 uA from vdda at ff_hot.
- Cause: only the comparator strobe was gated by pd.
- Fix: pd also holds φ2 low. φ1 keeps following clk, so the integrators see only the open φ2 switches.

## OTA1 gain with lvt loads

- Failure: the first OTA1 had 52 dB of DC gain.
- Cause: the lvt PMOS current sources have an Early voltage of only 2 to 5 V.
- Fix: standard-Vt PMOS sources (about 13 V), 70 to 71 dB at the three corners.

## OTA1 output common mode off by the mirror

- Failure: the output CM sat 60 to 100 mV low.
- Cause: the PMOS mirror diode sat at a very different drain voltage from the current sources.
- Fix: a cascode on the PMOS diode (MB3C) and on its NMOS feed (MB2C).

## OTA1 bias deadlock after power-down

- Failure: in a wake transient OTA1 stayed off.
- Cause: vbnc was derived from vbp, while MB2C needed vbnc to pull vbp down.
- Fix: MB6 copies the vbpc diode instead.

## OTA1 CMFB held during reset

- Failure: with the SC CMFB capacitors held at their references during reset, the output CM sat 0.3 to 0.5 V off after power-down and took about 6 us to recover.
- Cause: holding a bank left the CM loop open in the reset φ1, while the gates were tied to the outputs.
- Fix: two CMFB banks that alternate every phase, with no reset gating. The output and gate CM are within 2 mV of 0.9 V 2.4 us after release. OTA1 has no reset pins.

## False operating point of the OTA1 bench

- Failure: at ss_cold the ota1 bench's operating point sometimes landed with a bias node at -0.74 V.
- Cause: the self-biased cascode network has a second DC solution.
- Fix: a .nodeset on the bias nodes of the bench.

## Slow bias start at ss_cold

- Failure: the constant-gm bias took 7.7 us to start at ss_cold, and some supply-ramp samples stayed near zero.
- Cause: the start-up current had to pass through both the PMOS and the NMOS diode, about 2 V in series, which does not fit in 1.62 V.
- Fix: the start-up device pulls pbias straight to vss.

## OTA2 held at vss in reset

- Failure: at ss_cold, with the inputs tied to outputs that sat at 0 V (reset after a long power-down), OTA2 stayed with its outputs at 0 V.
- Cause: the NMOS input pair was off, and nothing pulled the first-stage outputs down.
- Fix: a 2.5 uA sink on each first-stage output, so the CMFB can shut the loads off and bring the outputs up.

## VCM low by 10 mV

- Failure: the VCM divider gave 0.89 V.
- Cause: the refp-side PMOS switch had a much higher on-resistance than the refn-side NMOS switch.
- Fix: larger lvt switches, 0.5 mV error.

## VCM slow from 0 V

- Failure: VCM took 2.06 us to settle from 0 V at ss_cold.
- Fix: divider resistors about 10% shorter (4.5 uA at ff_hot).

## Whole-circuit run time and latch flips

- Failure: the first 20-cycle slice at ss_cold took 151 s, so a whole run would have taken about 30 minutes. With a 10 ns maximum step it took a fifth of that, but some runs then showed a comparator latch and a sequencer counter flip between two time points with nothing driving them, which broke the loop check and delayed valid by seven cycles.
- Cause: ngspice caps its internal step at the print step of `tran`, so every cycle took 1000 time points. With long steps through quiet spells, the Newton solution of a latched bistable node could land on its other state.
- Fix: at the time, a 1 ns maximum step. The flips came from trapezoidal integration (the entry on the ff_hot run below), and with gear integration the whole-circuit benches now use a 10 ns step (doc/runtime.md).

## Wrong decisions from comparator kickback

- Failure: in the first whole-circuit run at tt, 18% of the decisions disagreed with the sign of x + 8 v1 + 16 v2, some with 55 mV at the comparator input, and the 256-bit mean was 1.1% FS off.
- Cause: the comparator was strobed after φ1 had opened the summer's bottom-plate switches. The summing node then floated on the bottom-plate parasitics, and the StrongARM's kickback moved it by up to 90 mV while it decided.
- Fix: the strobe rises with φ1e, 2 to 4 ns before φ1 opens, while the summer capacitors are still driven.

## Whole-circuit run at ff_hot

- Failure: at ff_hot the bitstream retimed by the sequencer disagreed with the decision that the DAC used in about a third of the cycles, so the 256-bit mean was -0.35 for a 0.3 FS input and the loop check found no valid bit. In the wake-up with OTA2's outputs starting at vss, the sequencer's second synchroniser flop never captured and valid never rose.
- Cause: ngspice's default trapezoidal integration, not the circuit. The comparator decided right, and the kit's flops (sky130_fd_sc_hd__dfrtp_1), whose internal nodes carry no junction or wire capacitance, mis-captured. The 40-cycle slice at ff_hot with trapezoidal integration at a 1 ns maximum step gave 11 of 40 edges where bs differed from the decision before it, and the loop check failed. The same slice with gear integration gave none at 1, 10 and 25 ns (doc/runtime.md).
- Fix: gear integration for every simulation, in the [spice] options of the configurations, and a row (retiming) that counts these edges over each whole-circuit run.

## Comparator flipped while held latched

- Failure: with the strobe held high from φ1e through φ2, the latched StrongARM flipped to the other state in some cycles while its input was unchanged, and the DAC and the sequencer then took opposite decisions.
- Cause: a latched StrongARM is bistable with its tail on, and in the whole-circuit run it was flipped at the phase edges. Whether this was the circuit or the simulator's long steps was not settled.
- Fix: the strobe now lasts only from the fall of φ1e to the fall of φ1 (2.5 to 4.9 ns over corners, against decisions of 1.2 to 2.4 ns), and the NAND SR latch holds the decision through φ2 while the StrongARM precharges.

## OTA1 slewing after its load was added

- Failure: with six 0.5 pF units across OTA1's outputs, the integrator1 bench at ss_cold settled to 0.119% at 400 ns, and to 0.65% in the worst of 10 mismatch samples.
- Cause: the load is there to band-limit OTA1's noise, but at ss_cold the constant-gm bias gives OTA1 half its ff_hot current, so v1 slewed for about 300 ns.
- Fix: OTA1's bias current doubled at the bias cell's ib1 mirror (doc/sizing.md).

## OTA1 bench lost its CM loop on the extracted netlist

- Failure: with OTA1 drawn, the ota1 bench measured no CM phase margin, so all three OTA1 rows went unmeasured.
- Cause: the CM loop probe read the transconductance of the CMFB sinks from the device XM11 by name, and the extraction renumbers the OTA's devices and splits XM11 into its fingers.
- Fix: the bench takes that transconductance from a copy of XM11 of its own, held at the sinks' gate and drain voltages.

## Loop check against a comparator offset

- Failure: on one mismatch sample the wake row found the first valid bit 10 cycles late at tt and 15 cycles late at ss_cold (21.86 us, over the 20 us limit), although valid rose at 7.21 us and every integrator step followed the loop equations.
- Cause: the loop check took the comparator's trip point at zero and allowed only 0.1 FS either side. That sample's comparator tripped at 0.19 FS of x + 8 v1 + 16 v2, which the summer's attenuation makes of a few millivolts of comparator offset. The loop shapes such an offset away, so the decisions were right for this comparator.
- Fix: the check reads the trip point from the flagged bits and judges each decision against it, with the same 0.1 FS margin and the same integrator-step tolerances (doc/crossings.md). A first version took the threshold that misread the fewest decisions with no margin. A few decisions near the trip point are of either sign, and in CI that version moved the trip point of the nominal tt run to -0.078 FS and failed its wake row. The trip point is now the one nearest zero that leaves the fewest decisions of the wrong sign outside the margin, so zero stands wherever it explains the decisions.

## Early valid in the wake from vss at ff_hot

- Failure: in CI's wake_rails run at ff_hot with OTA2's outputs starting at vss, valid rose 2.3 us after the pd release, five cycles before the sequencer can release it, and the row rails_valid_not_early failed. The other five wake-ups were right.
- Cause: the simulation of the sequencer's kit flops, not the circuit. valid depends only on clk and pd, which were clean, and the same run with a 10 ns maximum step released valid at 7.207 us. With a 25 ns step a latch node of the counter took its other state during a long step, as the trapezoidal runs did before.
- Fix: a 10 ns maximum step in the whole-circuit benches (doc/runtime.md).

## Model's transfer bench stopped at its start

The transient of both integrators that gives the model its b1, b2 and slopes stopped on "timestep too small" within the first picosecond at ff_hot: with a 0.1 ns first step on the design, and with a 10 ps first step on the copy with the Cf2 fault, so the fault's sndr row gave no value in the CI run and was no catch. The start from the operating point, with the bench's 1e12 H operating-point inductors, is stiff. A 1 ps first step ran the design and the fault at all three corners, and is kept. In the clean-clone `.ci/run` of commit 9513079 the faults check then caught the Cf2 fault with the other two.

## Model's transfer read b1 7% low at ff_hot

- Failure: after the CI run of commit 9513079, the transfer waveform at ff_hot showed integrator 1's output common mode falling from 0.91 V to 0.53 V at the start, and a step of 0.4179 V where the other corners gave 0.4502 V, so the model at ff_hot ran with b1 7% low. On mismatch samples (make mismatch) the same transient stopped on a timestep too small at the start, and integrator 2, stepped 60 ns after leaving reset, had not settled (steps of 0.19 to 0.42 V for 0.112 V).
- Cause: the bench held the CMFB control node and integrator 1's floating nodes through 1e12 H inductors in the transient too. An inductor sets its node from L di/dt, so the solver's tolerance on its current, times L, became volts: with 1e7 H the output still drifted by 2 mV before the step, and with 1e9 H by 100 mV. Integrator 2's reset release came too close to its step.
- Fix: in the transient each hold is a conductance that opens between 1 and 2 ns (benches/blocks.py); the level before a step must be steady to 0.1% of the step or the bench stops (model/figures.py); integrator 2 samples for 415 ns before its step. At ff_hot the step is now 0.45001 V, flat to 3 uV before the step, and the model's SNDR there 83.39 dB (signoff sim of the model bench at ff_hot, this working copy).

## OTA1 rows off centroid and Cs turned the wrong way

- Failure: a design review of the drawn integrator 1 found XM3 and XM4 at centroids 5.8 and 6.2 units in row 6 (about 1 um apart), XM9 and XM10 facing opposite ways, XM11 and XM12 splitting their fingers 2 : 1 against 1 : 2, and Cs with its bottom plate on the summing side xp (79 fF to vss against 50 fF on ap). LVS was clean throughout, because it counts units and not places.
- Cause: the row orders were written by hand in each row's code, and nothing checked a centroid. Single fingers of XM9 and XM10, and three fingers of XM11 and XM12, cannot share a centroid in one row at all.
- Fix: the orders are one list in the script, which tests/test_layout.py checks, row 6 is A B B A B C A A B A B, XM9 and XM10 are two fingers of W = 2 each, XM11 and XM12 four fingers of W = 3 each, and Cs has its bottom plate on ap and an (doc/layout.md).

## OTA1 common-mode margin read a turn high

- Failure: with OTA1 at its new bias, the ota1 bench on the extracted OTA1 printed a common-mode phase margin of 437 deg at ss_cold (446 to 452 deg in the other networks), which the row took as met.
- Cause: ngspice's cph unwraps the phase from the first point at 100 Hz, where the bench's DC holds shape the loop gain. At ss_cold the phase there sat just above +180 deg instead of just below -180 deg, so every later phase, and the margin 180 deg plus the phase at the crossover, came out one turn high.
- Fix: the bench takes the phase at each crossover within one turn below zero before adding 180 deg, for the differential and the common-mode loops. The margin at ss_cold is now 77.0 deg, in line with 80.0 deg at tt and 82.8 deg at ff_hot (`signoff sim signoff/drivermonitor.toml ota1 --corner tt,ss_cold,ff_hot`, extracted OTA1).

## OTA1 gain at the edge of its swing

- Failure: at ff, 1.62 V, 85 C, a crossing that the specification's ranges allow, OTA1 gave 61.7 dB at balance and 39.6 dB at 0.5 V differential, the edge of v1's swing for DC inputs up to 0.9 FS. No row watched the gain over the swing.
- Cause: OTA1's bias had been doubled against slewing while its diodes kept their sizes. MB5 (W 2, L 1) then needed a Vsg of 1.47 V, vbpc sat at 0.14 V, and the cascode M6 kept 0.09 V at +0.25 V on its output. The sources M3 and M4 (W/L 50) also needed 0.23 V of saturation voltage at that current, so the 0.47 V above a 1.15 V output could not hold both devices.
- Fix: the bias multiple from a recorded sweep (2.5 times the core branch in place of 4), the diode branches at half current with MB5 and MB6 sized for the swing edge, and the sources at W/L 100 (doc/sizing.md). The schematic gives 62.0 dB at the swing edge at that crossing. A project row holds the swing-edge gain at 60 dB at every corner, and a row of the crossings configuration at the crossings.

## OTA1 current over its budget

- Failure: OTA1 drew 261 uA at tt against the 150 uA of its budget in the architecture, and the analog supply reached 354 uA at tt and 506 uA at ff_hot, while the settling error at 400 ns was four orders of magnitude under its limit.
- Cause: the bias current had been doubled in one step without a sweep.
- Fix: the smallest multiple whose worst ss_cold mismatch sample settles to half the limit (doc/sizing.md), and the diode branches at half current. OTA1 draws 150 uA at tt.

## Model's b1 read 0.9% high by the static transfer

- Failure: b1 fitted by least squares to the v1 steps of the whole-circuit runs in the CI run of commit 57a6cc6 was 0.2480, 0.2482 and 0.2477 (the design review of the landed macro) at tt, ss_cold and ff_hot, against the model's 0.2502 to 0.2503, which the static transfer bench gave. The agreement row could not see it, because every 256-bit window at 0.3 FS holds 166 or 167 ones.
- Cause: two parasitics of the drawn integrator 1 that the static bench reads differently from the clocked circuit, found at tt by removing groups of them from a copy of the extracted netlist and running the clocked bench below and the static one on each copy (ngspice run by hand on the modulator run's header and netlist, outside signoff, with scripts kept out of the repository). The input plate of Cs couples to the Cf node y (ap to yp 47 fF, an to yp 16 fF, and the same on the other side). In the static bench, whose only step is on the reference, that coupling adds to Cs. In the loop the input plate returns to vin every phi1, so the coupling gives its charge back and integrates nothing. Removing it lowered the static b1 by 2.0% and left the clocked one unchanged. OTA1's input G couples to the outputs (gp to outp 41 fF, gp to outn 17 fF). Removing that raised the clocked b1 by 1.1% and the static one by 2.3%, because the static bench reads the integrating phase and the loop reads the hold phase, where part of the charge comes back. Together the static b1 came out 0.85% above the clocked one. With the schematic integrator 1 both benches gave 0.2499.
- Fix: b1 and b2 now come from the clocked bench (benches/blocks.py). It runs the circuit's clock generator and DAC drive with set decisions for 16 cycles after a reset, reads the states 10 ns before each clk fall as the whole-circuit run does, and sets b1 and b2 so that the model's own fit equals the bench's. The static transfer still gives the slopes. The clocked bench gives b1 0.24807, 0.24829 and 0.24781 at tt, ss_cold and ff_hot (model bench, `signoff sim signoff/drivermonitor.toml model --corner C`, the working copy committed as 46add76), and the fit of the tt whole-circuit run agrees with the model's own to 0.02% (doc/model.md).
- Since then: on the present layout the static transfer reads b1 0.8% low at tt (0.24646 against the clocked 0.24844, model bench at tt, the working copy committed as db81f4c), while with the schematic integrator 1 the two agree (0.25001 and 0.24996, the same bench with `--schematic`). The difference is still the drawn integrator's parasitics, and which of them now sets its sign was not studied. The clocked b1 still matches the whole-circuit run to 0.003% (doc/model.md).

## Op-amp noise counted twice

- Failure: the noise row and the model's op-amp generators took the whole differential input-referred density Nop of OTA1 on each side of the integrator, and then added the two sides in power.
- Cause: the open-loop .noise gives the differential density. Each half of a fully differential integrator carries Nop/2.
- Fix: each side's op-amp terms (eqs. 3.60 and 3.65) take Nop/2 (model/noise.py), with a test that a differential integrator with only op-amp noise gives the single-ended formula with the differential density. The noise row at ff_hot fell from 14.91 uV to 12.35 uV (`signoff sim signoff/drivermonitor.toml noise --corner ff_hot`, the working copy committed as 46add76).

## Dummy ib diodes swapped

- Failure: the block benches of the model and noise benches loaded the bias cell's ib1 output with a copy of OTA2's ib diode (nfet_01v8 W=10 nf=4) and ib2 with a copy of OTA1's (nfet_01v8_lvt W=8), and the ota2 deck loaded ib1 with OTA2's diode.
- Cause: the two strings were written under each other's names.
- Fix: each dummy is now the diode of the OTA whose bias output it loads, with its junction areas, in benches/blocks.py and benches/ota2.sp. They only keep the bias mirrors in saturation.

## SNDR from one noise seed

- Failure: the model's SNDR row read the record of seed 1, and over seeds 1 to 8 that seed gave the highest SNDR at ff_hot. The parts printed beside it came from other records and did not add up to it.
- Fix: the model bench runs eight seeds and sndr_db is the worst, with sndr_mean_db beside it. The parts come from the same eight records and add up to parts_sndr_db (doc/model.md).

## Model rows on mismatch samples

- Failure: in `make mismatch` four of six whole-modulator runs gave no model figures, because the model refused OTA2's swing-edge gains taken at +0.712 V and -0.691 V, and the two that ran tracked v1 to 1.5 and 3.1% FS and v2 to 69 and 73% FS against limits of 1.5 and 0.3% FS.
- Cause: each sample's own offsets. The ota2 bench sets the swing edges by offsets in its DC feedback, so OTA2's offset moves the two edges apart, and the model took one level for both. The tracking integrators had no input offset, so an integrator 2 offset of about 0.01 FS drifted v2 by b2 times 0.01 FS a cycle.
- Fix: each edge gain holds at its own level (figures.swing_edges), and each tracking integrator takes the record's own input offset, the one that leaves no steady drift, while the fits of b1 and b2 carry an intercept. tests/test_figures.py has a record with 0.01 FS at integrator 2 of either sign, which must pass, beside the 5% coefficient errors, which must still fail.

## Sequencer woke early at ff_hot_rc_high

- Failure: with the estimated wire loads, the 40-cycle slice at the ff_hot_rc_high crossing raised valid 4.28 us after the pd release, three cycles before the reset counter allows, and mismatch sample 1 at tt woke one cycle early. No row was missed, because the loop obeyed its equations from the first flagged bit.
- Cause: the synthesised sequencer has no clock buffer, so its eight flops take clk straight from the pin, whose edge the bench's 100 Ω source and the clk wire load slow. At the fast corner the reset counter has a hold race and skips counts (0, 1, 3, 4). A 1 ns step gives the same, so it is the circuit.
- The same race stopped the clean-clone CI run of commit 2448c7c: at ff_hot the modulator bench woke at 3.30 us, and at tt valid fell for a cycle at 72.8 us, so every row of that run gave no value.
- Fix: the top cell drives the sequencer's clk through a kit clock buffer (sky130_fd_sc_hd__clkbuf_4), and its rst and rstb outputs through kit buffers (sky130_fd_sc_hd__buf_4), so every flop sees one sharp edge and the reset flop no longer drives the switch gates itself. The 40-cycle slice then woke at 7.207 us at ff_hot and tt, where it had woken at 3.30 us at ff_hot (`signoff sim signoff/drivermonitor.toml slice --corner C` on working copies with and without the buffers). The routed sequencer, with its own clock tree, is still to replace the synthesised netlist in the whole-circuit runs.

## A kit flop flipped with its inputs held

- Failure: in `make mismatch` after the sequencer's buffers (the clone of commit 8ec311f, 2026-12-24), mismatch sample 1 at ss_cold gave one retiming error, and through it a v1 tracking of 32.9% FS (limit 1.5) and a b1 fit error of 0.57% (limit 0.5), so the run ended SIGNOFF FAIL. At the rising clk edge at 226.07 us bs took q (low) correctly, and 19 ns later, with clk, q and the flop's reset steady, bs rose again with no clock edge. The model's tracking integrators take the transistors' decisions from bs, so one wrong bit moved the tracked v1 by 2 b1.
- First attempt: the same deck without device bypass (`.option bypass=1`, which the whole-circuit benches had used since the step study), or with bypass at a 5 ns step, gave no retiming error in 270 cycles (ngspice in scratch folders). With bypass dropped, the clean-clone CI run of commit 20a3a79 failed: the wake_rails run from vss at ss_cold showed the same flip 18 ns after a rising clk edge at 15.14 us, so its first 4 flagged bits did not obey the loop and one edge was a retiming error.
- Cause: the kit's cell netlists carry no junction or wire capacitance. Probes of the bs flop (sky130_fd_sc_hd__dfrtp_1) in the failing deck show the node between the two series PMOS of its slave keeper pumped to 1.87 V, above the 1.62 V supply, and then both latches changing state within one time point when the analog blocks switch at φ1, with every input of the flop steady. That is no behaviour of a circuit whose nodes have capacitance; it is a Newton step that lands on the latch's other state where almost nothing holds the node.
- Fix: the whole-circuit decks add 1 fF from every node to ground (`.option cshunt=1e-15`, benches/modulator.py and the tolerances variable of signoff/drivermonitor.toml), of the order of the diffusion and wire capacitance of an internal node of the kit's cells, and keep ngspice's own tolerances. The failing wake_rails deck, cut to 16 us, ran clean with it, and also with reltol tightened to 1e-4 in place of it, at 1.8 times the run time; with 1 fF it ran no slower. With it the wake_rails bench at tt, ss_cold and ff_hot (`signoff sim signoff/drivermonitor.toml wake_rails --corner tt,ss_cold,ff_hot`) woke at 7.207 us from both rails with no early bit and no retiming error, and the 40-cycle slice at the ff_hot_rc_high crossing, which had woken two cycles early with the buffered sequencer (doc/crossings.md), woke at 7.207 us. The analog nodes already carry tens of fF of extracted or estimated load, so 1 fF moves them little.

## Unbuffered sequencer netlist in the transistor runs

- Failure: the whole-circuit benches simulated the Yosys netlist of the sequencer, which has no buffers, so a dfrtp_1 drove rstb and the internal logic directly. OpenSTA at ss with the project's SDC gave 0.16 pF on that flop's output against the cell's 0.11 pF limit and a 2.16 ns slew against 1.5 ns, and the same slow edge reached the valid flop's D input (tests/cases/flow_electrical.log). The hand-placed buffers of the top cell (Sequencer woke early at ff_hot_rc_high) mended the outputs but left the transistor run on a netlist that the flow never timed. The flow script counted these violations but failed only on constraint warnings.
- Fix: `make all` routes the sequencer with the stock flow first, and the whole-circuit benches simulate the routed netlist (build/sequencer/sequencer_routed.v) converted to the kit's cells, with the flow's clock tree and port buffers, so the flow and the transistor runs share one netlist and the hand buffers are gone. The electrical count is now a printed figure held at zero by the rows sequencer_electrical and decimator_electrical, and a report line that the script cannot read fails the bench. With the routed netlist the modulator bench at ff_hot woke at 7.207 us with no early bit and no retiming error (`signoff sim signoff/drivermonitor.toml modulator --corner ff_hot`, 2026-12-24).

## A 0.2 ns pd pulse cleared no flop

- Failure: the datasheet promised that a pd pulse of any length clears every flop, and the sequencer's testbench drew glitches down to 0.2 ns. The Liberty minimum pulse width on RESET_B at ss, 1.60 V, 100 C is 0.37 ns, and the functional cell models in Icarus have no such limit, so the testbench could not see it.
- Cause: a pd pulse must pass the routed block's input buffer and each flop's reset inverter and hold the flop's latches long enough to flip them.
- Fix: the datasheet states a shortest pd pulse of 2 ns, and the testbench's glitches start there. The pd_pulse bench gives the routed sequencer, as transistors, a 2 ns pulse in a running conversion at every corner and counts reads that differ from a full restart (row pd_pulse_clears). `make pd-pulse-sweep` at ss, 1.62 V, 100 C (2026-12-24, buf_2 port buffers, 1 fF from every node to ground) found the block cleared by 0.44 ns and above and not at all at 0.23 and 0.33 ns.

## Sequencer testbench read too close to a pd edge

- Failure: the sequencer's testbench failed a correct gate netlist on some seeds (pd seed 11 gave gates_mismatch_cycles = 1, and 6 of the seed pairs 1 to 30 failed).
- Cause: pd edges were kept 10 ns from rising clk edges only. pd rose 4.43 ns after a clk fall, and the read 5 ns after that fall came before the flops' 1 ns model delay had passed.
- Fix: pd edges are kept 10 ns from both clk edges. `make sequencer-seeds` runs the testbench on 40 seed pairs (2026-12-24) with no failure.

## gates2spice left a port unconnected

- Failure: scripts/gates2spice.py read `assign y = _0_;` the wrong way round. It renamed every pin on y to _0_, while the cell that drives _0_ kept it, so port y of the subcircuit was connected to nothing, without an error.
- Fix: an assign joins the internal net onto the port in either direction, chains resolve, and any other assign (a constant, an expression, two ports) is refused. The subcircuit takes its port order from the Yosys netlist, since the routed netlist lists its ports in another order than the RTL. tests/test_gates2spice.py holds each case.

## Decimator power estimate eight times its budget

- Failure: the first routed decimator gave 171 uA on VDDD in the flow's power report (0.5 activity on every input, slow corner), against the plan's 20 uA.
- Cause: the integrators were in direct form, each adding the new value of the one before, and the differentiators took integrator 3 on every clock, so six 23-bit adders were chained and switched every cycle. The estimate propagates activity through every level of such a chain.
- Fix: each integrator adds the registered output of the one before, and the differentiators' input is held at zero between words. The same estimate gave 24 uA, and 14.9 uA with valid held, as in a steady conversion (row decimator_vddd_current). The reference model follows, and the first flagged word still starts at the first valid bit.

## Delay cells as port buffers

- Failure: in the clean-clone CI run of commit 2fd244d, the first with the routed sequencer, each modulator run took 1,417 to 1,495 s of analysis against 911 to 969 s before, and the pd_pulse_clears row was refused because its deck has no vdd supply and the row did not say so.
- Cause: the flow's port buffering chose the delay cell clkdlybuf4s15_1 for the sequencer's inputs and outputs and for the decimator's outputs, whose slow internal edges the whole-circuit transients had to follow at every clk edge. The row's refusal was a missing reason in the configuration.
- Fix: flow/config.mk names buf_2 as the port buffer, and the row says that the sequencer runs on vddd alone. The 40-cycle slice at ff_hot took 171 s of analysis with buf_2 against 191 s with the delay cells, and the next CI run, of commit 19ffbdc, passed in 1,651 s with the modulator runs at 1,108 to 1,166 s.

## Integrator 3's bias switch as a PMOS

- Failure: the first bias switch of integrator 3, a pfet_01v8 (W 8, L 0.5) with its gate at vss in third-order mode, dropped 0.53 V at tt and 0.55 V at ss_cold (integrator3 bench). At ss_cold it left 0.36 V across the bias cell's M13, and integrator 3's OTA2 got 7.04 uA against 7.15 uA on the ib2 leg.
- Cause: OTA2's bias input is an NMOS diode about 0.7 V above vss, so a PMOS with its gate at vss has only that much gate drive, less its threshold raised by about 0.6 V of body bias.
- Fix: an lvt NMOS (W 4, L 0.5) with its gate on m3_a. It drops 10 mV at tt and 13 mV at ss_cold, and the two legs agree to 0.03%.

## Noise estimate at nominal capacitors

- Failure: the noise bench and the model's noise generators took Cs, C_CDS and Cf at their nominal values (1.5, 1.5 and 6 pF a side) at every corner, while the corners use the kit's low MIM parameters at ff_hot and its high ones at ss_cold. The noise row's worst corner, ff_hot, read low.
- Cause: the capacitors were constants in benches/noise.py and model/figures.py. A corner's cap setting reaches a command bench only through the kit's parameter file in its header.
- Fix: both benches simulate one MIM unit of each size (15.6 and 11 um) through the corner's header and build the arrays from it (benches/blocks.py). Cs is then 1.309, 1.488 and 1.680 pF at ff_hot, tt and ss_cold, because the kit changes the unit's edge as well as its density (1.78, 2.00 and 2.23 fF/um²). The noise row moved from 12.24 to 12.675 uV at ff_hot, from 10.75 to 10.774 uV at tt and from 9.474 to 9.189 uV at ss_cold (`signoff sim signoff/drivermonitor.toml noise --corner C` on the working copy of this change, against run A of the README).

## Tracking rows blind to a 2% coefficient error

- Failure: the rows model_tracks_v1 and model_tracks_v2 (1.5% and 0.3% FS) passed a model with b1 or b2 off by 2%. Replayed against the whole-circuit run at tt, such a model tracked v1 to 0.75% FS and v2 to 0.19% FS.
- Cause: the rows were written so that a 5% error would fail them, beside a run that tracked v1 to 0.58% FS before the tracking integrators took the record's own offsets. With the offsets taken, the design tracks to 0.0064% and 0.0016% FS.
- Fix: limits of 0.05% and 0.02% FS, which a 2% error exceeds by 15 and 9 times, and the mismatch samples of `make mismatch` meet (at most 0.015% and 0.008% FS). tests/test_figures.py replays the recorded window of that run with each coefficient 2% off (doc/model.md).

## Word SNR read at the window's floor

- Failure: the first word SNR of the model bench read 79.0 and 79.4 dB in the two modes, and the ideal loops gave the same through the decimator, whatever their order.
- Cause: band_powers took np.hanning, the symmetric Hann window, which is not periodic in the record. On a coherent tone in 1,024 words it leaks -70 dB into the bins two away and more beyond, which set the floor. In 2^16 samples the same leakage lies far under the loop's noise.
- Fix: the periodic Hann window, which leaves a coherent tone in its own bin and the two beside it. The ideal third-order loop then gives 95.8 dB in the words, and the 2^16-sample SQNR of the ideal loops moved by 0.003 dB (second order) and 0.07 dB (third order). tests/test_loop.py reads a tone 80 dB under a -6 dBFS one in 1,024 samples.

## DC figures of the model read as the converter's

- Failure: the datasheet gave the model's DC offset (-1.6 ppm FS) and INL (0.14 to 0.24 ppm FS) as properties of the converter, and one word noise pooled over all levels.
- Cause: nothing in the model gives an offset or bends the transfer. The offset was seed 1's noise over the record (seeds 1 to 8 gave -1.6 to +1.4 ppm) and the INL the floor that 192 words leave on a level's mean. The pooled word noise mixed mid-scale levels, where the thermal part leads, with levels near ±0.9 FS, where quantization gives four times the spread.
- Fix: the datasheet's offset rows are the mismatch offset of `make offsets`, its DC transfer rows say what bounds them, the bench prints the residuals' rms beside the INL, and word noise is given per level (least, median, greatest and where, and the levels that the thermal part leads).

## Reset line loads taken too low

- Failure: the sequencer's SDC and the pd_pulse deck loaded rst with 40 fF and rstb with 150 fF, figures from the reset switches' gates and the top cell's wires, while the switches' integrators and wiring present more than that.
- Cause: integrator 1 is drawn, and its extracted wiring carries most of the load. rst and rstb run side by side and swing in opposite directions, so their coupling counts twice, and integrator 3 adds three more switches.
- Fix: the reset_load bench drives both lines into the extracted integrator 1, two instances of integrator 2 and the top cell's wires, and measures the charge over a full swing. It gave 179.9 and 230.7 fF at ff_hot, the largest of the three corners, and the SDC and the pd_pulse deck take 180 and 235 fF (doc/sequencer.md).

## order3's synchroniser left untimed

- Failure: the first routing with the order3 input gave `constraint_warnings = 2` in the flow bench, one unconstrained endpoint at the D input of order3's first synchroniser flop, so the bench failed.
- Cause: order3 took pd's constraints, a 10 ns max delay and no hold check, and no input delay. pd reaches only reset pins, which check_setup does not count as endpoints, but order3 reaches a data pin, which is untimed without an input delay.
- Fix: order3 has an input delay of 0 from the rising edge beside the 10 ns bound. check_setup then reported nothing, and the path has 9.5 ns of slack at the slow corner.

## Sequencer testbench released pd near a clk edge

- Failure: on seed pair 14 of `make sequencer-seeds` the gate netlist failed one cycle, read 5 ns after a pd edge, with bs low where the model had a retimed decision. The RTL passed.
- Cause: in a power-down across one rising edge, the testbench set order3 at a clear instant after that edge and then waited a second clear instant before releasing pd, without a rising edge between them. The release could land anywhere, here within a flop delay of a rising edge.
- Fix: order3 takes the round's mode as pd rises, and pd falls at a clear instant after its last rising edge. All 40 seed pairs then passed on both netlists.

## Whole-circuit runs past the time-out with the first overload logic

- Failure: with the first version of the mode and overload logic (23 flops, 116 routed cells, 1,219 transistors), the modulator and modulator3 benches at tt had not finished after signoff's 60-minute time-out (`signoff sim`, 2026-12-24), where the second-order runs had taken about 1,100 s of analysis.
- Cause: the sequencer's kit cells, not the analog additions, set the cost of the whole-circuit transient. On a 10-cycle cut the new analog blocks with the old 37-cell sequencer took 38.0 s of analysis and the same circuit with a 75-cell sequencer 69.2 s, at nearly the same time points. The first version also counted the 384 cycles to the decimator's first word itself, in a 9-bit counter.
- Fix: the overload flag is cleared by the decimator's data_valid (input word), mode3 is the second stage of the order3 synchroniser, and one 5-bit counter holds the reset and then the run of equal decisions. The block has 13 flops and 75 cells, and the whole-circuit runs took 2,856 to 3,075 s of analysis in the CI run of ab8a1be, with 80 to 100 minutes allowed before signoff's time-out.

## Power-down current read before it settled

- Failure: the pd bench gave 39.92 nA at ff_hot in the clean-clone CI run of commit ab8a1be, 29% below the settled current between readings. The crossing runs' 22.61 and 12.99 nA came from the same deck.
- Cause: the deck converted for 10 us, raised pd at 12 us and averaged i(vdda) over 30 to 32 us. The conversion leaves vcm at 0.90 V, and in power-down vcm floats up towards vdda over about 200 us at ff_hot with the current following it, as a trace of cycle averages after pd showed when the reading was questioned. The 2 us window was also 2.048 clock periods, so the charge of one clock edge was not balanced out.
- Fix: the bench starts from the operating point with pd high, the state after a long power-down, and averages cycles 40 to 59 in two windows of ten whole periods. It read 56.35 nA at ff_hot, the windows 0.012% apart, 59.03 nA at ff_hot_1v62, and 50.54 nA at ff_hot_rc_high, whose windows differed by 1.17% (doc/crossings.md). No circuit changed.

## CI past its time limit

- Failure: the CI of the submission that ended at commit ed5d398 was stopped at its 7,200 s limit during `signoff run signoff/drivermonitor.toml`. A clean-clone `.ci/run` of commit 2972cd9 on this project's machine passed in 7,913 s.
- Cause: on that machine each whole-circuit transient took about 4,300 s of analysis, against about 2,950 s in the run of ab8a1be with the same decks. signoff starts benches in the order in which rows first name them, so the third-order runs, named by project rows, started 30 to 40 minutes after the second-order ones and finished alone. The model bench's eight block simulations ran one after another, and the fault that reruns it came after the spec check.
- Fix: one modulator bench runs both modes side by side at each corner on one set of block simulations, and the model bench runs its block simulations three at a time (doc/runtime.md, CI time limit). No circuit, row or limit changed. The clean-clone `.ci/run` of commit e405ab1 passed in 6,477 s on the same machine, 723 s inside the limit.
