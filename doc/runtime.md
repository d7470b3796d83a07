# Run time of the whole-circuit transient

The whole circuit is about 330 MOSFETs of our own blocks plus the 27 sky130_fd_sc_hd cells of the sequencer (about 500 more), some 3,400 equations, simulated by ngspice on one thread.

## Integration method and step

ngspice's default trapezoidal rule rings on the stiff internal nodes of the kit's flops, which carry no junction or wire capacitance. At ff_hot this made the sequencer's flops capture the wrong value, so every configuration now sets gear integration in its [spice] options. We chose the maximum step of the whole-circuit benches from the 40-cycle slice at ff_hot (`make step-study`), each run compared with gear at 1 ns:

| Run | bs differs from q | valid rises at bit | first bit unlike the reference | largest v1 difference before it | CPU |
|---|---|---|---|---|---|
| gear, 1 ns (reference) | 0 of 40 | 11 | none of 44 | 0 uV | 837 s |
| trapezoidal, 1 ns | 11 of 40 | 12 | 13 | 237 uV | 895 s |
| gear, 10 ns | 0 of 40 | 11 | 29 | 241 uV | 424 s |
| gear, 25 ns | 0 of 40 | 11 | 14 | 38 uV | 389 s |

The first bit that differs from the reference only marks where two correct runs part, because a decision near zero follows the smallest difference in v1. Up to that bit, v1 stays within the figure shown. These runs were made before OTA1's bias was doubled, with five to eight other simulations running beside them, so the CPU times are high against a quiet machine.

We first took a 25 ns maximum step. With integrator 1 drawn and the KLU solver, the wake_rails run from vss at ff_hot then raised valid 2.3 us after the pd release, five cycles before the sequencer can release it, with no retiming error. The same 40-cycle run repeated it exactly, while a 10 ns step with KLU gave the right wake-up (valid and the first good bit at 7.207 us) for 7% more CPU time (287 s against 269 s, `signoff sim` at ff_hot on the three settings side by side). The default solver at 25 ns raised valid on time but took four cycles more to obey the loop equations (wake at 11.1 us). The whole-circuit benches therefore use gear with a 10 ns maximum step.

## Cost of a run

Each run is one ngspice process (in the last two rows Icarus and the OpenROAD flow), its CPU time taken by /usr/bin/time around `signoff sim ... --corner C -j 1`. Every one of these ran beside two to eight other simulations on the 8-core machine.

| Run | Solver | Simulated time | CPU time |
|---|---|---|---|
| modulator bench at ff_hot (5 us of power-down, then 270 cycles) | default sparse | 269 us | 2,229 s |
| modulator bench at ss_cold | default sparse | 269 us | 2,243 s |
| modulator bench at tt | KLU | 269 us | 1,698 s |
| modulator bench on mismatch samples at tt and ss_cold (`make mismatch`, three runs side by side) | default sparse | 269 us | 32 to 38 minutes each (wall) |
| wake_rails bench at ff_hot, two runs of 40 cycles | default sparse | 88 us | 680 s |
| slice bench at ff_hot, 40 cycles | KLU | 44 us | 264 s |
| 10-cycle cut of the slice at ff_hot | default sparse | 15 us | 128 s |
| the same | KLU | 15 us | 94 s |
| sequencer bench, the testbench in Icarus on the RTL and on the gate netlist (2026-12-23) | Icarus | 2 × 49 ms (50,136 cycles each) | 5 s |
| flow bench, ORFS on sky130hd, the timing session and the testbench on the routed netlist (2026-12-23) | OpenROAD, 2 threads | | 123 s (104 s wall) |

KLU saves about a quarter, so the whole-circuit benches use it (`.option klu` in their deck; the noise bench keeps the default solver, because KLU breaks .noise). A run spends most of its time at the clock edges: about 85 time points follow each edge within 30 ns while the clock generator, the comparator and the sequencer switch, against about 40 points in the rest of a cycle at a 25 ns maximum step. Each time point costs about 25 ms for the 3,400 equations. Two looser settings were tried on the 10-cycle cut and not kept: reltol = 2e-3 saved a fifth but valid never rose, and abstol = 1e-10 saved a tenth.

We aimed at 10 CPU minutes for one modulator run at its slowest corner. That is missed: the runs above take 28 to 37 CPU minutes. The whole-circuit benches run one corner each, side by side, so CI's wall time is set by the slowest of them.

## CI

`.ci/run` on a clean clone with an empty HOME, with nothing else running, took 2,308 s on 2026-12-23, over the 30 minutes we aimed at. Its `signoff run signoff/drivermonitor.toml` spent 2,223 s in the spec check, which starts the three modulator runs first, so they set its length. The analog configuration of the drawn integrator 1 took about 1.5 minutes after it. The modulator runs took about 36 CPU minutes each there.
