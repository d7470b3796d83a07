# Run time of the whole-circuit transient

The whole circuit is about 330 MOSFETs of our own blocks plus the 27 sky130_fd_sc_hd cells of the sequencer (about 500 more), some 3,700 equations, simulated by ngspice on one thread.

## Integration method and simulator tolerances

ngspice's default trapezoidal rule rings on the stiff internal nodes of the kit's flops, which carry no junction or wire capacitance. At ff_hot this made the sequencer's flops capture the wrong value, so every configuration sets gear integration in its [spice] options. The whole-circuit benches add their own solver options in the deck (`.option klu` and the tolerances below), so the block benches keep ngspice's defaults.

We chose the settings from the 40-cycle slice at ff_hot (`make step-study`, 2026-12-23, with integrator 1 drawn and OTA1 at its final bias), each run compared with a strict gear run at a 1 ns maximum step. "Valid at edge" counts decisions from the pd release, and the v1 figure is the largest difference from the reference before the first bit that differs.

| Run (method, maximum step, options) | bs differs from q | valid at edge | first bit unlike the reference | largest v1 difference before it | CPU |
|---|---|---|---|---|---|
| gear, 1 ns, strict (reference) | 0 of 40 | 11 | none of 44 | 0 uV | 708 s |
| trapezoidal, 1 ns, strict | 38 of 40 | never | 5 | 64 uV | 731 s |
| gear, 10 ns, strict | 0 of 40 | 11 | 14 | 2 uV | 398 s |
| gear, 10 ns, bypass=1 | 0 of 40 | 11 | none of 44 | 190 uV | 318 s |
| gear, 10 ns, bypass=1 trtol=14 | 0 of 40 | 8 | 7 | 30 uV | 222 s |
| gear, 10 ns, bypass=1 trtol=30 | 0 of 40 | never | 12 | 3,639 uV | 185 s |
| gear, 10 ns, bypass=1 abstol=100p | 0 of 40 | 11 | 40 | 320 uV | 256 s |

The first bit that differs from the reference only marks where two correct runs part, because a decision near zero follows the smallest difference in v1. The CPU times were taken with six to eight other simulations on the 8-core machine.

- Device bypass (`bypass=1`, which ngspice leaves off) skips a transistor's model evaluation while its terminal voltages stay within the Newton tolerances. It keeps every bit of the reference. On the 10-cycle cut with `.option acct` it took the same 4,098 time points and 1% more Newton iterations as without it, and cut the load time from 58 s to 40 s and the analysis from 75 s to 57 s.
- A 100 pA current tolerance (`abstol=100p`, default 1 pA) beside bypass kept 40 of 44 bits. Its slice ran beside fewer other simulations than the rest, so its CPU time flatters it. On the 10-cycle cut it saved only 2% of the Newton iterations, so it is not kept.
- A looser truncation-error factor (trtol 14 and 30, default 7) upsets the kit's flops. Valid rose three cycles early at 14 and never at 30, and the wake_rails bench at ff_hot never raised valid under either, so trtol stays at its default. A looser reltol (2e-3) failed the same way on an earlier 10-cycle cut.
- The wake_rails bench at ff_hot under `bypass=1` woke as with the strict settings (valid and the first good bit at 7.207 us from both rails, no retiming error; `signoff sim` on a scratch configuration with `-D tolerances=...`).

The whole-circuit benches then used gear, a 10 ns maximum step, KLU and `bypass=1`. On 2026-12-24 a kit flop in the sequencer flipped with its inputs held, first in a mismatch run with bypass and then, with bypass dropped, in the CI run's wake_rails bench at ss_cold (doc/failures.md, A kit flop flipped with its inputs held). The whole-circuit benches now use gear, a 10 ns maximum step, KLU, ngspice's own tolerances and 1 fF from every node to ground (`cshunt=1e-15`); the rows of the cost tables below that name bypass were taken with it. The maximum step was first 25 ns. With integrator 1 drawn and KLU, the wake_rails run from vss at ff_hot then raised valid 2.3 us after the pd release, five cycles before the sequencer can release it, while 10 ns gave the right wake-up for 7% more CPU time. Steps above 25 ns gave nothing.

## Cost of a run

Each run is one ngspice process (in the last two rows Icarus and the OpenROAD flow), its CPU time taken by /usr/bin/time around `signoff sim ... --corner C -j 1`. Every one of these ran beside two to eight other simulations on the 8-core machine.

| Run | Solver | Simulated time | CPU time |
|---|---|---|---|
| modulator bench at ff_hot (5 us of power-down, then 270 cycles) | default sparse | 269 us | 2,229 s |
| modulator bench at ss_cold | default sparse | 269 us | 2,243 s |
| modulator bench at tt | KLU | 269 us | 1,698 s |
| modulator bench at ss_cold, with bypass=1 | KLU | 269 us | 1,496 s |
| modulator bench on mismatch samples at tt and ss_cold (`make mismatch`, three runs side by side) | default sparse | 269 us | 32 to 38 minutes each (wall) |
| wake_rails bench at ff_hot, two runs of 40 cycles | default sparse | 88 us | 680 s |
| slice bench at ff_hot, 40 cycles | KLU | 44 us | 264 s |
| 10-cycle cut of the slice at ff_hot | default sparse | 15 us | 128 s |
| the same | KLU | 15 us | 94 s |
| sequencer bench, the testbench in Icarus on the RTL and on the gate netlist (2026-12-23) | Icarus | 2 × 49 ms (50,136 cycles each) | 5 s |
| flow bench, ORFS on sky130hd, the timing session and the testbench on the routed netlist (2026-12-23) | OpenROAD, 2 threads | | 123 s (104 s wall) |

The rows above were taken on an earlier machine of the same kind (8 cores). The rows below are from a later one, on 2026-12-23, with the same decks and settings as the last row of the modulator above. The modulator bench now prints ngspice's total analysis time as `analysis_s`, a benchmark that no row reads.

| Run | Solver | Simulated time | CPU time |
|---|---|---|---|
| modulator bench at ss_cold, with bypass=1, alone on the machine (`/usr/bin/time` around `signoff sim ... --corner ss_cold -j 1`) | KLU | 269 us | 557 s for the whole bench, its block simulations included (8 min 28 s wall) |
| 12-cycle cut at ss_cold with `.option acct`, alone | KLU | 17 us | 36 s of analysis |
| the same, eight copies side by side | KLU | 17 us | 28 to 31 s of analysis each |
| modulator bench in the clean-clone `.ci/run` of commit 9513079, beside the rest of the spec check on 8 cores (`analysis_s`) | KLU | 269 us | 604 s at tt, 611 s at ss_cold, 588 s at ff_hot |
| the same in the clean-clone `.ci/run` of commit f5b7001 | KLU | 269 us | 677 s at tt, 662 s at ss_cold, 690 s at ff_hot |
| wake_rails bench in the same run, each of its two runs (`analysis_s`) | KLU | 44 us | 98 to 131 s |
| modulator bench in the clean-clone `.ci/run` of commit 8ec311f, with OTA1 at 150 uA, the wire loads and the sequencer's buffers (`analysis_s`) | KLU | 269 us | 574 s at tt, 570 s at ss_cold, 572 s at ff_hot |
| wake_rails bench in the same run, each of its two runs (`analysis_s`) | KLU | 44 us | 85 to 89 s |
| modulator bench in the clean-clone `.ci/run` of commit d7becc4, with ngspice's own tolerances and 1 fF a node in place of bypass (`analysis_s`) | KLU | 269 us | 951 s at tt, 969 s at ss_cold, 911 s at ff_hot |
| modulator bench in the clean-clone `.ci/run` of commit 2fd244d, the first with the routed sequencer, whose port buffers were the flow's clkdlybuf4s15_1 delay cells (`analysis_s`) | KLU | 269 us | 1,417 s at tt, 1,495 s at ss_cold, 1,466 s at ff_hot |
| wake_rails bench in the same run, each of its two runs (`analysis_s`) | KLU | 44 us | 216 to 255 s |
| modulator bench in the clean-clone `.ci/run` of commit 19ffbdc, the routed sequencer with buf_2 port buffers (`analysis_s`) | KLU | 269 us | 1,108 s at tt, 1,166 s at ss_cold, 1,120 s at ff_hot |
| wake_rails bench in the same run, each of its two runs (`analysis_s`) | KLU | 44 us | 152 to 189 s |
| slice bench at ff_hot, 40 cycles, the Yosys sequencer with the top cell's clock and reset buffers (a clone of commit a3d671f, 2026-12-24, beside the next run) | KLU | 44 us | 139 s of analysis |
| the same with the routed sequencer and clkdlybuf4s15_1 port buffers | KLU | 44 us | 191 s of analysis |
| the same with buf_2 port buffers (flow/config.mk), beside the decimator's flow | KLU | 44 us | 171 s of analysis |
| wake_rails bench in the same run, each of its two runs (`analysis_s`) | KLU | 44 us | 135 to 163 s |
| modulator bench on the six mismatch samples of `make mismatch` at commit 4150089, side by side with each other and with `make crossings` on 8 cores (`analysis_s`) | KLU | 269 us | 614 to 654 s at tt, 650 to 656 s at ss_cold; the whole run 662 s wall |

The same deck at ss_cold took 1,496 CPU s on the earlier machine and about 500 s of transient on the later one. Eight copies of the cut ran no slower than one, so the load of the other benches does not explain the difference; the earlier machine was slower.

KLU saves about a quarter, so the whole-circuit benches use it (`.option klu` in their deck; the noise bench keeps the default solver, because KLU breaks .noise). A run spends most of its time at the clock edges: about 85 time points follow each edge within 30 ns while the clock generator, the comparator and the sequencer switch, against about 40 points in the rest of a cycle. The 10-cycle cut at ff_hot with `.option acct` shows where the time goes: 3,685 equations, 4,098 accepted and 1,125 rejected time points, 5.5 Newton iterations an accepted point, and 77% of the analysis in loading the matrix, that is in evaluating the transistor models. Device bypass attacks that part.

We aimed at 10 CPU minutes for one modulator run at its slowest corner, ss_cold. On the earlier machine that was missed after the attempts above (KLU kept, a longer step, looser reltol and trtol, a looser abstol, and device bypass kept): with bypass the bench at ss_cold took 1,496 CPU s (25 minutes) beside three to five other jobs. On the later machine, alone, the whole bench at ss_cold took 557 CPU s, within the aim. In the CI run of 9513079, beside the other benches, its transient took 611 s at ss_cold and 604 s at tt, 2% over the aim; in the CI run of f5b7001, with the same deck, 662 s at ss_cold and 690 s at ff_hot, 15% over it. The aim is missed by that much beside the other benches, and met alone; it is a benchmark, and no row reads it. Since commit d7becc4 the whole-circuit decks run without bypass (doc/failures.md, A kit flop flipped with its inputs held), and the CI run's transients took 911 to 969 s, about 60% over the aim; a wrong flop state costs more than the time. The whole-circuit benches run one corner each, side by side, so CI's wall time is set by the slowest of them.

## Third-order mode

The third-order mode added integrator 3, 16 switches in the summer and a second level shifter, and its mode and overload logic took the routed sequencer from 37 to 75 cells (430 to 756 transistors). On a 10-cycle cut of the whole circuit at tt with `.option acct` (ngspice by hand on a copy of the slice deck, three runs side by side, 2026-12-24), the circuit with the 37-cell block and the new analog blocks took 38.0 s of analysis and the one with the 75-cell block 69.2 s, at 4,286 and 4,307 time points. The analog additions cost little and the sequencer's cells most. A first version of the logic, 116 routed cells, took the whole modulator run at tt past signoff's 60-minute time-out (doc/sequencer.md).

| Run (commit ab6fdc9, `signoff sim ... --corner C`, 2026-12-24, three to seven simulations side by side) | Simulated time | Analysis time |
|---|---|---|
| modulator bench at tt, second-order mode | 269 us | 2,349 s |
| modulator3 bench at tt | 269 us | 2,330 s |
| overload bench at tt, 110 cycles | 112 us | 992 s |
| overload bench at ss_cold and at ff_hot (`make overload-corners`, commit 961b27d) | 112 us | 1,030 s and 1,018 s |
| wake_rails bench at tt, each of its two runs | 44 us | 349 to 389 s |

A whole-circuit run thus takes about twice as long as before the third-order mode, and CI holds seven of them beside each other.

## CI

`.ci/run` on a clean clone with an empty HOME, with nothing else running, took 2,308 s on 2026-12-23, over the 30 minutes we aimed at. Its `signoff run signoff/drivermonitor.toml` spent 2,223 s in the spec check, which starts the three modulator runs first, so they set its length. The analog configuration of the drawn integrator 1 took about 1.5 minutes after it. The modulator runs took about 36 CPU minutes each there.

A clean-clone `.ci/run` of the state with bypass, the model and the sequencer (2026-12-23, empty HOME, started beside no other simulation) spent 1,770 s in the spec check of `signoff run signoff/drivermonitor.toml`, all 26 items met, and 259 s in its faults, where the Cf2 fault failed on the transfer bench's start (doc/failures.md). With the build, that run took about 35 minutes, over the 30 we aim at. It stopped with exit 1 on that fault, so it printed no total.

A clean-clone `.ci/run` of commit 9513079 (2026-12-23, empty HOME, nothing else running, on the later machine) passed in 741 s, which it printed. `signoff run signoff/drivermonitor.toml` met all 26 spec items in 620 s and caught all three faults in 112 s, and `signoff run signoff/integrator1.toml` passed beside it. The CI that landed commit 3300a51, whose code differs from 9513079 only in the model's b (doc/model.md) and the printed analysis time, passed in 2,088 s on a machine we do not see. The time of a CI run thus depends on its machine by a factor of about three, and the same state can fall either side of the 30 minutes we aim at.

A clean-clone `.ci/run` of commit f5b7001 (2026-12-23, empty HOME, nothing else running, the same machine as 9513079) passed in 801 s, which it printed: `signoff run signoff/drivermonitor.toml` met all 26 spec items in 699 s and caught all three faults in 93 s, and `signoff run signoff/integrator1.toml` passed beside it.

A clean-clone `.ci/run` of commit 8ec311f (2026-12-24, empty HOME, nothing else running, on the same kind of 8-core machine) passed in 775 s, which it printed: `signoff run signoff/drivermonitor.toml` met all 31 spec items in 581 s and caught all three faults in 183 s, and `signoff run signoff/integrator1.toml` passed beside it.

A clean-clone `.ci/run` of commit d7becc4 (2026-12-24, empty HOME, nothing else running), the first with ngspice's own tolerances and 1 fF from every node to ground in the whole-circuit decks, passed in 1,198 s, which it printed: `signoff run signoff/drivermonitor.toml` met all 31 spec items in 977 s and caught all three faults in 210 s, and `signoff run signoff/integrator1.toml` passed beside it. Dropping device bypass made the modulator runs about 65% longer than in the run of 8ec311f (911 to 969 s of analysis against 570 to 574 s), and the CI run 423 s longer, inside the 30 minutes we aim at on this machine.

A clean-clone `.ci/run` of commit 2fd244d (2026-12-24, empty HOME, nothing else running), the first with the routed sequencer in the whole-circuit runs and with the decimator, failed: the pd_pulse_clears row was refused because its deck has no vdd supply and the row did not say so. Its spec check took 1,504 s, because the routed sequencer's port buffers were the flow's delay cells, and its faults 278 s. The next run, of commit 19ffbdc with buf_2 port buffers and the row's reason, passed in 1,651 s, which it printed: `signoff run signoff/drivermonitor.toml` met all 40 spec items in 1,173 s and caught all four faults in 272 s, and `signoff run signoff/integrator1.toml` passed beside it. The build now routes both logic blocks before the benches, and the routed sequencer makes each modulator run about 20% longer than the Yosys netlist with the top cell's three buffers did (1,108 to 1,166 s of analysis against 911 to 969 s in the run of d7becc4). The run stays inside the 30 minutes we aim at on this machine, by about 2.5 minutes.

A last clean-clone `.ci/run` of commit 57e4e90 (2026-12-24, empty HOME, nothing else running), after the review's mends (1 fF a node in the pd_pulse deck, the sequencer's port order from its Yosys netlist, the third-order parts in signoff/pending), passed in 1,508 s: `signoff run signoff/drivermonitor.toml` met all 40 spec items in 1,082 s, with the modulator runs at 1,060 to 1,075 s of analysis, and caught all four faults in 230 s, and `signoff run signoff/integrator1.toml` passed beside it. The README and datasheet figures stay those of the run of 19ffbdc.

A clean-clone `.ci/run` of commit ab8a1be (2026-12-24, empty HOME), the first with the third-order mode, passed in 5,138 s, far over the 30 minutes we aim at. `signoff run signoff/drivermonitor.toml` met all 60 spec items in 4,373 s and caught all five faults in 522 s. Its whole-circuit transients took 2,986, 3,017 and 2,858 s of analysis (modulator at tt, ss_cold and ff_hot), 2,917, 3,075 and 2,856 s (modulator3), 1,197 s (overload at tt) and 475 to 571 s for each wake_rails run. signoff started the modulator3 runs 6 to 16 minutes after the modulator runs, once slots were free, so the spec check took about one and a half transient lengths. The offset and switch and comparator runs of the datasheet ran beside it on one core for part of that time.

## CI time limit

The clean-clone `.ci/run` of commit 2972cd9 (2026-12-25, empty HOME, nothing else running) passed in 7,913 s, and the CI of that submission was stopped at its 7,200 s limit while signoff was still running. Its whole-circuit transients took 4,205 to 4,356 s of analysis, against 2,856 to 3,075 s in the run of ab8a1be, and the decks were the same but for the pd bench. The run folders' times show where the rest went:

- signoff starts a bench when a slot frees, in the order in which the rows first name it, and the locked rows come first. The modulator runs started with the spec check and took 73 minutes. The modulator3 runs, named first by a project row near the end, started 30 to 40 minutes later, and for the last 39 minutes of the spec check they ran alone on three of the eight cores.
- The model bench ran its eight block simulations one after another, 9.5 minutes a corner beside the other runs. The fault integrator2_cf_half reruns that bench at every corner after the spec check, and took 13.7 of the faults' 13.8 minutes.
- Each modulator and modulator3 run also ran the same block simulations beside its transient.

The transient itself was cut on a 15 us slice at tt (ngspice by hand on a copy of the slice deck with signoff's start-up file and `.option acct`, six runs side by side, 2026-12-25). The reference took 237 s of analysis: 4,379 accepted and 1,277 rejected time points, 24,523 iterations, 68% of the time in loading the matrix. itl4 at 30 and at 5 gave the same time points and iterations, so no time point failed to converge and every rejection is the truncation-error test's. A 10 ns print step in place of 1 ns took 246 s, maxord=3 245 s and noopiter 236 s. Without cshunt the slice took 142 s against 137 s with it (both runs without signoff's start-up file, so on more than one thread). Alone, the 40-cycle slice bench at tt took 740.5 s of analysis (`signoff sim ... slice --corner tt`), 16.8 s a simulated microsecond, against 16.2 s in the CI run's modulator runs with seven other simulations beside them: the machine, not the load, made the transients longer than in the run of ab8a1be.

No setting cut the transient, so the CI run was rearranged:

- The modulator bench runs both modes side by side at each corner (`benches/modulator.py --both-orders`), two ngspice processes on one set of block simulations, and prints the third-order figures under the prefix third_. A locked row names that bench, so all six long transients start with the spec check, and three corners' block simulations are no longer run twice.
- The model bench runs its block simulations three at a time (`--jobs 3`). Alone at tt it took 2 min 8 s of wall time and printed the same figures as the CI run's model bench at tt.
- A build with `make -j 3` was tried so that the two logic blocks route side by side. The flow's own make took the job server and failed on a missing floorplan file, so the build stays serial.

A clean-clone `.ci/run` of commit e405ab1 (2026-12-25, empty HOME, nothing else running), the first with this arrangement, passed in 6,477 s, against 7,913 s for 2972cd9 on the same machine. `signoff run signoff/drivermonitor.toml` met all 60 spec items in 5,674 s and caught all five faults in 373 s (825 s before), and `signoff run signoff/integrator1.toml` passed beside it. The six transients started together and ended 91 to 95 minutes later, at 5,254 to 5,650 s of analysis (modulator at tt, ss_cold and ff_hot: 5,431, 5,474 and 5,254 s; third_ 5,480, 5,650 and 5,460 s), and printed the figures of the earlier runs (at tt: wake 7.207 us in both modes, DC error 0.4688% FS, VDDA 236.2 and 298.0 uA). The overload run took 1,990 s and each wake_rails run 876 to 1,026 s.

The transients took longer than the 4,205 to 4,356 s of the run of 2972cd9 because signoff fills its eight slots with one bench each, and each modulator bench holds two transients: for the first 55 minutes eleven simulations or more shared the eight cores. Twelve copies of a 7 us cut side by side (2026-12-25) each took about 90 s of CPU time and 135 s of wall time, where one copy alone took 67 s: beyond eight at once, the simulations not only share the cores but cost about a third more CPU time each. Fewer signoff slots keep the count near eight. A clean-clone `.ci/run` of commit 350e805 (2026-12-25, empty HOME, nothing else running), whose make test ran `signoff run -j 6`, held about nine simulations on the cores. Its six transients took 5,177 to 5,628 s of analysis and ended 90 to 94 minutes after the spec check started, no earlier than with eight slots. The other benches had three slots, so the overload run started 66 minutes in and ended at 98 minutes, last of all. The run passed in 6,694 s (spec check 5,892 s, faults 367 s), against 6,477 s with eight slots, and that commit was not kept. A rough model of the queue had given about 10% off the spec check. Putting the longest project rows (overload, wake_rails) first in the queue was not tried.
