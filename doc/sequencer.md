# Wake-up sequencer

The sequencer (rtl/sequencer.sv) holds both integrators in reset after a power-down, retimes the comparator's decision onto bs and flags the first valid bit. It is synthesised by Yosys onto sky130_fd_sc_hd (`make sequencer`, 27 cells), and that gate netlist is what the whole-circuit benches simulate, as the kit's transistor cells.

pd is asynchronous and active high. While it is high every flop is cleared, so rst is high and bs and valid are low. After pd falls, two flops synchronise the release, a counter holds rst for N_WAIT = 5 more cycles, and rst falls on a rising clk edge. The comparator takes its first decision after reset at the next clk fall, and the rising edge after that retimes it onto bs and raises valid. A pd pulse of any length, even shorter than a cycle, clears every flop and so restarts the whole sequence.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | 1.024 MHz, every flop is clocked on its rising edge |
| pd | input | power-down, active high and asynchronous, clears every flop |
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

## Testbench

benches/sequencer_tb.sv drives the sequencer and compares it with a reference model written from the description above, not from the RTL. The model keeps one count, the rising clk edges since pd fell, and derives rst, valid and bs from it. The bench (benches/sequencer.py, bench `sequencer`) runs the testbench in Icarus Verilog on the RTL and on the Yosys gate netlist, the latter with the kit's functional cell models and a 1 ns delay on each flop.

The stimulus is seeded (seeds 1 and 2) and runs 50,000 cycles:

- a new random decision 2 ns after every clk fall
- rounds of power-down, each a pd glitch shorter than a cycle (0.2 ns up to a cycle less 21 ns) or a pulse across 1 to 20 rising edges
- 1 to 8 rising edges from a release to the next power-down, which mostly cut the wake-up short, or 9 to 401, which assert pd in mid-conversion
- pd edges kept at least 10 ns from a rising clk edge, so that the reference is unambiguous

Outputs are read 5 ns after every clk edge and every pd edge. A cycle counts as failed if rst, rstb, bs or valid differs from the model at any of its reads, unknown values included. The bench refuses a run that is short of its stimulus (fewer than 100 wake-ups, 50 glitches, 20 interrupted wake-ups or 50 power-downs in mid-conversion), and fails when a tool, file or summary line is missing.

The reset test opens each run. Every flop starts unknown, pd is driven high 0.5 ns in, held for eight cycles and released, and for the first 40 cycles the bench counts every read at which an output is unknown. The figure `failures` is the sum, over both netlists, of the failed cycles and the unknown reads.

Icarus 13 returns 1 for `$isunknown` of a concatenation even when every bit is known, so each output is tested on its own.

`signoff sim signoff/drivermonitor.toml sequencer --out build/seq-check` (2026-12-23):

| Netlist | Cycles | Wake-ups | Glitches | Wake-ups cut short | pd in mid-conversion | Failed cycles | Unknown reads in the reset test |
|---|---|---|---|---|---|---|---|
| RTL | 50,136 | 318 | 120 | 85 | 232 | 0 | 0 |
| Yosys gate netlist | 50,136 | 318 | 120 | 85 | 232 | 0 | 0 |

The planted fault (tests/faults/sequencer_sync_bypass.patch) starts the counter from the first synchroniser stage, so rst falls and valid rises a cycle early. Applied to a scratch copy and rebuilt with `make sequencer`, it gave 493 failed cycles on each netlist (`failures = 986`). The tests in tests/test_sequencer.py also run the testbench on RTL with bs retimed on the falling edge and with bs left out of the reset, and expect it to fail.

## Place and route

flow/run.py runs the stock OpenROAD-flow-scripts from $FLOW_HOME on sky130hd (flow/config.mk, flow/sequencer.sdc), with its work folders under build/flow and a HOME of its own there. The flow runs no synthesis. It takes build/sequencer/sequencer.v, the netlist that the whole-circuit benches simulate, and the script checks that the flow's copy equals it.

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

After the flow, the script times the final database in one OpenROAD session with both Liberty corners, the project's SDC and the flow's extraction (the platform's OpenRCX rules, one RC corner for both). It prints the worst setup and hold slack over both corners, and takes the violations after detailed routing from the route step's metrics. It also runs the sequencer's testbench on the routed netlist and fails if that differs from the model or if check_setup reports anything.

`signoff sim signoff/drivermonitor.toml flow --out build/seq-check` (2026-12-23):

| Figure | Slow | Fast | Row |
|---|---|---|---|
| Setup slack | 9.602 ns | 9.838 ns | sequencer_setup, 9.602 ns |
| Hold slack | 0.712 ns | 0.095 ns | sequencer_hold, 0.095 ns |
| Violations after detailed routing | | | sequencer_route, 0 |

The worst setup path is the 10 ns bound on pd. The flop-to-flop and port paths have about 468 ns of setup slack, half a period less the budgets. The worst hold path runs from the counter's release flop to the valid flop at the fast corner. The flow found no slew, capacitance or fanout violation, and the routed netlist passed the testbench with no failed cycle. The flow's own KLayout DRC (its `make drc` target, the platform's deck) found 0 violations in the routed GDS, run once outside CI. The kit's full DRC decks were not run on this block.

## What the flow adds

The routed netlist holds the 27 cells of the Yosys netlist unchanged and adds:

- 3 clock buffers (clkbuf_8), the clock tree
- 6 port buffers, on decision, pd, bs, rst, rstb and valid
- 1 hold delay cell (dlygate4sd3_1) between the two synchroniser flops
- 30 tap cells and 272 fill cells, which carry no logic

The tie cell for the synchroniser's constant input is already in the Yosys netlist. The flow only re-creates it.

The whole-circuit benches keep simulating the Yosys netlist, so they leave out these buffers and the wires. The logic is the same, since the routed netlist passes the same testbench. What changes is delay. In the routed block, outputs settle at most 2.5 ns after the rising clk edge at the slow corner, of which the clock tree and the output buffer make about 1.3 ns. Against the 488 ns between a rising edge and either clk fall, this changes none of the retiming or wake-up figures of the whole-circuit run.

## Cost

The testbench takes 5 s for both netlists. The flow bench takes 104 s wall and 123 s CPU on two threads, in the run above.
