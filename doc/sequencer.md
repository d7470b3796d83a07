# Wake-up sequencer

The sequencer (rtl/sequencer.sv) holds both integrators in reset after a power-down, retimes the comparator's decision onto bs and flags the first valid bit. It is synthesised by Yosys onto sky130_fd_sc_hd (27 cells) and placed and routed by the kit's stock flow (`make sequencer`). The routed netlist, with the clock tree and port buffers that the flow added (37 cells), is converted to the kit's transistor cells by scripts/gates2spice.py, and that is what the whole-circuit benches simulate. The flow and the transistor runs thus share one netlist.

pd is asynchronous and active high. While it is high every flop is cleared, so rst is high and bs and valid are low. After pd falls, two flops synchronise the release, a counter holds rst for N_WAIT = 5 more cycles, and rst falls on a rising clk edge. The comparator takes its first decision after reset at the next clk fall, and the rising edge after that retimes it onto bs and raises valid. A pd pulse of 2 ns or longer, even one shorter than a cycle, clears every flop and so restarts the whole sequence.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | 1.024 MHz, every flop is clocked on its rising edge |
| pd | input | power-down, active high and asynchronous, clears every flop; pulses of 2 ns or longer |
| decision | input | comparator latch output (q), valid from a clk fall to the next clk fall |
| rst | output | integrator reset, high from pd until 2 + N_WAIT rising edges after its release |
| rstb | output | complement of rst, for the PMOS halves of the reset switches |
| bs | output | the decision of the last comparator window, retimed on each rising clk edge, low in power-down |
| valid | output | high from the first valid bit until pd |

## Wake-up timing

Edges are counted from the release of pd.

| Rising clk edge | Event |
|---|---|
| 1, 2 | pd release passes the synchroniser |
| 3 to 7 | reset counter, rst high |
| 7 | rst falls |
| between 7 and 8 | the comparator takes the first decision after reset at the clk fall |
| 8 | bs carries that decision and valid rises |

valid therefore rises 7 to 8 cycles after the release (6.8 to 7.8 us), depending on where the release falls within a cycle. In the whole-circuit run at tt it rose at 7.21 us (README).

## Shortest pd pulse

A pd pulse must last 2 ns or longer. It passes the routed block's input buffer and each flop's reset inverter, and must then hold the latches long enough to flip them. The Liberty minimum pulse width on RESET_B is 0.37 ns at ss, 1.60 V, 100 C.

The pd_pulse bench (benches/pd_pulse.sp) runs the routed sequencer as the kit's transistor cells through a wake-up, then gives it a 2 ns pd pulse a quarter cycle after a clk fall. It reads valid and rst just after the pulse and valid around the eighth rising edge after it, and counts the reads that differ from a full restart (row pd_pulse_clears, every corner). The deck puts 1 fF from every node to ground, as the whole-circuit decks do. `make pd-pulse-sweep` runs it at ss, 1.62 V and 100 C, beyond the specification's 85 C, on shorter pulses (2026-12-24, the routed sequencer with buf_2 port buffers):

| Pulse at pd (ns) | 0.23 | 0.33 | 0.44 | 0.63 | 1.03 | 2.03 |
|---|---|---|---|---|---|---|
| Reads unlike a restart | 3 | 3 | 0 | 0 | 0 | 0 |

The two shortest pulses cleared no flop, so valid stayed high. The target ends with exit 1 on those two, by design. From 0.44 ns every flop was cleared and the wake-up restarted, so 2 ns leaves a margin of about five over both the Liberty figure and the transistor run.

## Testbench

benches/sequencer_tb.sv drives the sequencer and compares it with a reference model written from the description above, not from the RTL. The model keeps one count, the rising clk edges since pd fell, and derives rst, valid and bs from it. The bench (benches/sequencer.py, bench `sequencer`) runs the testbench in Icarus Verilog on the RTL and on the Yosys gate netlist, the latter with the kit's functional cell models and a 1 ns delay on each flop. The flow bench runs it once more on the routed netlist.

The stimulus is seeded (seeds 1 and 2) and runs 50,000 cycles:

- a new random decision 2 ns after every clk fall
- rounds of power-down, each a pd glitch shorter than a cycle (2 ns, the shortest pd pulse, up to a cycle less 21 ns) or a pulse across 1 to 20 rising edges
- 1 to 8 rising edges from a release to the next power-down, which mostly cut the wake-up short, or 9 to 401, which assert pd in mid-conversion
- pd edges kept at least 10 ns from both clk edges, so that the reference is unambiguous and no read 5 ns after a clk edge falls within a flop delay of a pd edge

Outputs are read 5 ns after every clk edge and every pd edge. A cycle counts as failed if rst, rstb, bs or valid differs from the model at any of its reads, unknown values included. The bench refuses a run that is short of its stimulus (fewer than 100 wake-ups, 50 glitches, 20 interrupted wake-ups or 50 power-downs in mid-conversion), and fails when a tool, file or summary line is missing.

The reset test opens each run. Every flop starts unknown, pd is driven high 0.5 ns in, held for eight cycles and released, and for the first 40 cycles the bench counts every read at which an output is unknown. The figure `failures` is the sum, over both netlists, of the failed cycles and the unknown reads.

Icarus 13 returns 1 for `$isunknown` of a concatenation even when every bit is known, so each output is tested on its own.

`signoff sim signoff/drivermonitor.toml decimator decimator_flow flow sequencer -j 4 --out build/logic-check` (2026-12-24):

| Netlist | Cycles | Wake-ups | Glitches | Wake-ups cut short | pd in mid-conversion | Failed cycles | Unknown reads in the reset test |
|---|---|---|---|---|---|---|---|
| RTL | 50,107 | 322 | 123 | 85 | 236 | 0 | 0 |
| Yosys gate netlist | 50,107 | 322 | 123 | 85 | 236 | 0 | 0 |

CI runs one seed pair. `make sequencer-seeds` runs the testbench on the seed pairs 1 to 40 (the same seed for the decisions and for pd), and gave no failure on either netlist (2026-12-24). Before pd edges were kept clear of the clk falls, 6 of the pairs 1 to 30 failed the gate netlist (doc/failures.md).

The planted fault (tests/faults/sequencer_sync_bypass.patch) starts the counter from the first synchroniser stage, so rst falls and valid rises a cycle early. Applied to a scratch copy and rebuilt with `make build/sequencer/sequencer.v`, it gave 502 failed cycles on each netlist (`failures = 1004`). The tests in tests/test_sequencer.py also run the testbench on RTL with bs retimed on the falling edge and with bs left out of the reset, and expect it to fail.

## Place and route

flow/run.py runs the stock OpenROAD-flow-scripts from $FLOW_HOME on sky130hd, one design at a time (`route sequencer` in `make all`, flow/config.mk, flow/sequencer.sdc), with its work folders under build/flow/sequencer and a HOME of its own there. The flow runs no synthesis. It takes build/sequencer/sequencer.v, and the script checks that the flow's copy equals it. The routed netlist it writes is the one that the whole-circuit benches simulate.

| Setting | Value |
|---|---|
| Clock | clk, 976.5625 ns (1.024 MHz), 0.2 ns uncertainty |
| decision | input delay from the clk fall, 0 to 20 ns, captured on the rising edge |
| pd | asynchronous with no input delay, at most 10 ns to every reset pin, no hold check |
| Outputs | half a period allowed outside, loads of 5 fF (bs, valid), 40 fF (rst) and 150 fF (rstb) |
| Liberty corners | ss_100C_1v60 (slow) and ff_n40C_1v95 (fast), repaired and timed together |
| Derate | 5%, early and late, on cells and nets |
| Hold margin of the repair | 0.1 ns |
| Floorplan | 60 × 60 um die, 50 × 50 um core |
| Threads | 2 |

The bench `flow` (`check sequencer`) times the final database in one OpenROAD session with both Liberty corners, the project's SDC and the flow's extraction (the platform's OpenRCX rules, one RC corner for both). It prints the worst setup and hold slack over both corners, the slew, capacitance, fanout and pulse-width violations (report_check_types, where a line it cannot read fails the bench), the violations after detailed routing from the route step's metrics, the cells of the routed netlist and the VDDD current of the power report. The power report takes a steady conversion, with an activity of 0.5 toggles a cycle on decision and none on pd. The bench also runs the sequencer's testbench on the routed netlist and fails if that differs from the model or if check_setup reports anything.

`signoff sim signoff/drivermonitor.toml decimator_flow flow -j 2 --out build/logic-check3` (2026-12-24):

| Figure | Slow | Fast | Row |
|---|---|---|---|
| Setup slack | 10.019 ns | 9.989 ns | sequencer_setup, 9.989 ns |
| Hold slack | 0.716 ns | 0.098 ns | sequencer_hold, 0.098 ns |
| Violations after detailed routing | | | sequencer_route, 0 |
| Slew, capacitance, fanout and pulse-width violations | | | sequencer_electrical, 0 |
| Cells | | | 37 |
| VDDD current at 1.024 MHz | 0.80 uA | 0.76 uA | |

The worst setup path is the 10 ns bound on pd. The flop-to-flop and port paths have about 468 ns of setup slack, half a period less the budgets. The worst hold path runs from the counter's release flop to the valid flop at the fast corner. The routed netlist passed the testbench with no failed cycle. The flow's own KLayout DRC (its `make drc` target, the platform's deck) found 0 violations in the routed GDS of 2026-12-23, run once outside CI. The kit's full DRC decks were not run on this block.

## What the flow adds

The routed netlist holds the 27 cells of the Yosys netlist unchanged and adds:

- 3 clock buffers (clkbuf_8), the clock tree
- 6 port buffers, on decision, pd, bs, rst, rstb and valid
- 1 hold delay cell (dlygate4sd3_1) between the two synchroniser flops
- tap and fill cells, which carry no logic and are not in the netlist

The six port buffers are buf_2 cells, named in flow/config.mk. The flow's own choice was the delay cell clkdlybuf4s15_1, whose slow edges made the transistor runs of the whole circuit slower (doc/runtime.md). scripts/gates2spice.py turns this netlist into a subcircuit of the kit's cells with its ports in the order of the top cell's instance, and the whole-circuit benches simulate it with the wire loads of the top cell. In the routed block, bs and valid settle 0.42 ns (fast) to 1.55 ns (slow) after the rising clk edge.

## Cost

The testbench takes 5 s for both netlists. The flow bench took 2.4 s, the routed testbench included (`python3 flow/run.py check sequencer`, 2026-12-24). Routing runs once in `make all`, on two threads.
