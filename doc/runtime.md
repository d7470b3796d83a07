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

The first bit that differs from the reference only marks where two correct runs part, because a decision near zero follows the smallest difference in v1. Up to that bit, v1 stays within the figure shown. We use gear with a 25 ns maximum step. These runs were made before OTA1's bias was doubled, with five to eight other simulations running beside them, so the CPU times are high against a quiet machine.

## Cost of a run

RUN_TABLE
