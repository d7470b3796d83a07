# Wake-up sequencer

The sequencer (rtl/sequencer.sv) holds the integrators in reset after a power-down, a mode change or an overload, retimes the comparator's decision onto bs and flags the valid bits. It also registers the loop's mode from the order3 input and raises the overload flag. It is synthesised by Yosys onto sky130_fd_sc_hd (57 cells, 13 of them flops) and placed and routed by the kit's stock flow (`make sequencer`). The routed netlist, with the clock tree, port buffers and hold cells that the flow added (75 cells), is converted to the kit's transistor cells by scripts/gates2spice.py, and that is what the whole-circuit benches simulate. The flow and the transistor runs thus share one netlist.

pd is asynchronous and active high. While it is high, rst is high and bs, valid, mode3 and overload are low. After pd falls, two flops synchronise the release, a counter holds rst for N_WAIT = 5 more cycles, and rst falls on a rising clk edge. The comparator takes its first decision after reset at the next clk fall, and the rising edge after that retimes it onto bs and raises valid. A pd pulse of 2 ns or longer, even one shorter than a cycle, clears every output flop and the synchroniser and so restarts the whole sequence.

## Ports

The top cell instantiates the routed block with its ports in this order.

| Port | Direction | Description |
|---|---|---|
| clk | input | 1.024 MHz, every flop is clocked on its rising edge |
| pd | input | power-down, active high and asynchronous; pulses of 2 ns or longer |
| order3 | input | asynchronous, 1 selects the third-order loop; should change only while pd is high |
| decision | input | comparator latch output (q), valid from a clk fall to the next clk fall |
| word | input | the decimator's data_valid, which clears the overload flag; tied low in the transistor top cell, which leaves the decimator out |
| rst | output | integrator reset, high from pd until 2 + N_WAIT rising edges after its release, and in every restart |
| rstb | output | complement of rst, for the PMOS halves of the reset switches |
| bs | output | the decision of the last comparator window, retimed on each rising clk edge, low in power-down |
| valid | output | high from the first valid bit until pd or the next restart |
| mode3 | output | the registered mode, 1 = third order, cleared by pd |
| overload | output | high from an overload until the rising edge after the decimator raises data_valid again, cleared by pd |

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

## Mode and overload

order3 passes a two-flop synchroniser whose second stage is mode3 itself. The first stage has no reset and keeps sampling while pd is high, so a mode set during power-down is in place at the release, and mode3 has pd as its reset. The restart compares the two stages, so the first stage has a whole clk period to settle before any flop takes the comparison, as long as a second synchroniser flop would give it. Once pd has passed its synchroniser, a sampled order3 that differs from mode3 restarts the loop. A change while the loop is converting holds rst for N_WAIT edges, as a wake-up does. A change while the loop is already held in reset keeps at least N_WAIT edges of reset after it, so integrator 3's OTA and the summer's unit groups have switched well before the first sample.

In third-order mode the sequencer counts the decisions of an unbroken run of equal ones. A decision counts only when it is taken with the loop released, and the run breaks at any edge that leaves valid low, so decisions taken in reset never count. The 32nd equal decision in a row, the 31 before it all flagged, is an overload. On the edge that retimes it, rst rises and valid falls, so that decision reaches bs unflagged. rst is held for 16 edges and then released as after a wake-up, and the overload flag rises on the same edge. The flag falls on the first rising edge that samples the decimator's data_valid high, the edge after the one on which the decimator raises it, 385 edges after valid rose, provided valid stayed high throughout. data_valid falls with valid, so it is low from the overload on until the decimator's first flagged word after the recovery. An overload on that very edge keeps the flag high. The sequencer testbench runs the decimator's RTL beside the sequencer, so that its data_valid drives word as in the macro. In second-order mode the run counter stays at zero, and a run of any length is no overload.

Edge n is the rising edge of each event.

| Event | rst | valid | mode3 | overload |
|---|---|---|---|---|
| pd rises (asynchronous) | high | low | low | low |
| order3 changes while converting (n is the edge after the first that samples it) | rises on n, falls on n + 5 | falls on n, rises on n + 6 | new value on n | unchanged |
| order3 changes while the loop is held in reset | falls at n + 5 or at the end of the reset under way, whichever is later | rises on the edge after rst falls | new value on n | unchanged |
| 32nd equal decision in a row in third-order mode (n retimes it) | rises on n, falls on n + 16 | falls on n, rises on n + 17 | unchanged | rises on n |
| valid has been high for 385 edges since it rose on edge E (n = E + 385, the first edge that samples data_valid high) | unchanged | unchanged | unchanged | falls on n, unless an overload falls on n |

At the DC levels of the testbench's grid (steps of 0.05 FS) up to ±0.75 FS, the input range of that mode, the ideal third-order loop repeats one decision at most 10 times in 4,096 cycles, and it holds to about 0.81 FS. At 0.85 and 0.9 FS it first gives 32 equal decisions after 125 and 38 cycles. At full scale it repeats one decision for ever, so the loop restarts every 48 cycles (32 decisions and 16 edges of reset). The second-order loop's longest run is 30, at ±0.9 FS, and endless at full scale.

## Counter

One 5-bit counter serves the reset and then the run of equal decisions, which never overlap. It takes 11 while pd is being synchronised and after a mode change while converting, and 0 after an overload, counts every edge while the loop is held in reset, and releases rst on the edge on which it reads 15. Once the loop is released it holds the run of equal flagged decisions in third-order mode less one, and it reads zero on every edge that leaves valid low. An overload is the 32nd equal decision, the edge on which it reads 30 with the next equal decision flagged. It takes its start values on the clock, so it needs no reset, and the first order3 stage needs none either. The other 8 flops (pd synchroniser, release, mode3, overload, bs and valid) are reset by pd.

## Shortest pd pulse

A pd pulse must last 2 ns or longer. It passes the routed block's input buffer and each flop's reset inverter, and must then hold the latches long enough to flip them. The Liberty minimum pulse width on RESET_B is 0.37 ns at ss, 1.60 V, 100 C.

The pd_pulse bench (benches/pd_pulse.sp) runs the routed sequencer as the kit's transistor cells through a wake-up in second-order mode, then gives it a 2 ns pd pulse a quarter cycle after a clk fall. It reads valid and rst just after the pulse and valid around the eighth rising edge after it, and counts the reads that differ from a full restart (row pd_pulse_clears, every corner). The deck puts 1 fF from every node to ground, as the whole-circuit decks do, and loads rst, rstb and mode3 with the SDC's loads (Place and route). `signoff sim signoff/drivermonitor.toml pd_pulse --corner tt,ss_cold,ff_hot -j 2` (2026-12-24, the earlier routed block of 116 cells, before its counters were merged) gave 0 reads unlike a restart at each corner. CI runs the same bench on the 75-cell block. `make pd-pulse-sweep` runs it at ss, 1.62 V and 100 C, beyond the specification's 85 C, on shorter pulses (the same sweep with `-j 2`, 2026-12-24, the same block):

| Pulse at pd (ns) | 0.23 | 0.33 | 0.43 | 0.63 | 1.04 | 2.03 |
|---|---|---|---|---|---|---|
| Reads unlike a restart | 3 | 3 | 0 | 0 | 0 | 0 |

The two shortest pulses cleared no flop, so valid stayed high. The target ends with exit 1 on those two, by design. From 0.43 ns every flop was cleared and the wake-up restarted, so 2 ns leaves a margin of about five over both the Liberty figure and the transistor run. The second-order block of 37 cells with the former loads gave the same pattern, cleared from 0.44 ns.

## Testbench

benches/sequencer_tb.sv drives the sequencer and compares it with a reference model written from the description above, not from the RTL. The model counts rising clk edges since pd fell and keeps the edge on which rst falls, which each restart moves. It keeps the last 31 flagged decisions and the order3 samples of the last two edges, and takes the overload flag's fall from a count of consecutive edges with valid high. The bench (benches/sequencer.py, bench `sequencer`) runs the testbench in Icarus Verilog on the RTL and on the Yosys gate netlist, the latter with the kit's functional cell models and a 1 ns delay on each flop. The flow bench runs it once more on the routed netlist.

The decisions come from the ideal loop of the mode that the sequencer's mode3 selects, in closed loop: 2 ns after every clk fall the testbench evaluates y = sgn(2 x + 7 v1 + 9 v2 + 5 v3) in third-order mode or y = sgn(x + 8 v1 + 16 v2) in second-order mode, then updates the integrators with b = 1/4, and holds them at zero while rst is high. A test in tests/test_sequencer.py has the testbench print each decision with its input and mode, and requires every stretch out of reset to equal model/loop.py in second-order mode and the third-order equations in benches/sequencer.py in third-order mode, decision for decision.

The stimulus is seeded (seed 1 for the inputs, seed 2 for the power-down schedule) and runs 100,000 cycles in rounds, each entered by a power-down:

- a pd glitch shorter than a cycle (2 ns, the shortest pd pulse, up to a cycle less 21 ns), which keeps the mode, or a pulse across 1 to 20 rising edges, during which order3 takes the round's mode
- a fifth of the rounds cut short 0 to 7 edges after the release, mostly in the wake-up
- 15% excursions of 600 to 2,000 cycles beyond ±0.75 FS and back, mostly in third-order mode: a sine of 0.8 to 0.9 FS amplitude and a period of 1,500 to 4,000 cycles, or a step to ±0.9 FS for 50 to 400 cycles and back to a level within ±0.7 FS
- the other rounds hold a DC level for 40 to 400 cycles, taken with its mode from a shuffled deck of every (mode, level) pair: -0.9 to +0.9 FS in steps of 0.05 FS and ±1 FS, in both modes. A pair that a round left short of 31 flagged decisions is dealt again first
- in a third of the DC rounds order3 changes once, in half of them within the first five edges after the release, so during the wake-up's reset, and otherwise anywhere in the round
- pd and order3 edges kept at least 10 ns from both clk edges, so that the reference is unambiguous and no read 5 ns after a clk edge falls within a flop delay of a pd edge

Outputs are read 5 ns after every clk edge and every pd edge. A cycle counts as failed if rst, rstb, bs, valid, mode3 or overload differs from the model at any of its reads, unknown values included. The bench refuses a run that is short of its stimulus, and fails when a tool, file or summary line is missing.

| Count | Least a run | Meaning |
|---|---|---|
| wakeups | 150 | power-downs released |
| glitches | 50 | pd pulses shorter than a cycle |
| stopped_waking | 20 | power-downs that cut a wake-up short |
| stopped_converting | 100 | power-downs in mid-conversion |
| crossings | 20 | excursions beyond ±0.75 FS and back |
| overloads | 60 | restarts after 32 equal decisions |
| recoveries | 10 | overload flags cleared by the decimator's first flagged word |
| overloads_cleared_by_pd | 5 | overload flags cleared by pd |
| changes_converting | 10 | mode changes that restarted a running loop |
| changes_in_reset | 5 | mode changes during a reset |
| changes_powered_down | 60 | mode changes while pd was high |
| second_order_runs | 10 | edges in second-order mode that end 32 equal flagged decisions, which must raise no overload |
| levels_converted | 78 | (mode, level) pairs with at least 31 flagged decisions, every pair of the deck |

The reset test opens each run. Every flop starts unknown, pd is driven high 0.5 ns in, held for eight cycles and released, and for the first 40 cycles the bench counts every read at which an output is unknown. The figure `failures` is the sum, over both netlists, of the failed cycles and the unknown reads.

Icarus 13 returns 1 for `$isunknown` of a concatenation even when every bit is known, so each output is tested on its own.

`signoff sim signoff/drivermonitor.toml flow sequencer -j 2 --corner tt --out build/scratch/flow3` (2026-12-24) gave, on the RTL and on the Yosys gate netlist alike, and on the routed netlist in the flow bench:

| Cycles | Wake-ups | Glitches | Cut short | In mid-conversion | Crossings | Overloads | Recoveries | Cleared by pd | Changes converting, in reset, powered down | Second-order run edges | Pairs | Failed cycles | Unknown reads |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 100,138 | 274 | 81 | 52 | 221 | 40 | 138 | 27 | 16 | 32, 27, 136 | 898 | 78 | 0 | 0 |

CI runs one seed pair. `make sequencer-seeds` runs the testbench on the seed pairs 1 to 40 (the same seed for the inputs and for pd), and gave no failure and no run short of its stimulus on either netlist (2026-12-24). Runs of 50,000 cycles of an earlier form of this stimulus converted only 57 to 62 of the 78 pairs (five seed pairs), while 100,000 cycles converted all of them on every one of the 40 pairs, so CI runs 100,000 cycles. The testbench takes about 2 s a netlist.

The planted faults are applied to a scratch copy and rebuilt with `make build/sequencer/sequencer.v`. tests/faults/sequencer_sync_bypass.patch starts the reset counter from the first synchroniser stage, so rst falls and valid rises a cycle early, and gave 432 failed cycles on each netlist (`failures = 864`). tests/faults/sequencer_overload_short_run.patch compares the run counter one short, so the loop restarts after 31 equal decisions, and gave 449 failed cycles on each netlist (`failures = 898`). The tests in tests/test_sequencer.py also run the testbench on RTL with bs retimed on the falling edge, bs left out of the reset, overload armed in second-order mode, the flag cleared when valid rises, a run that also counts decisions taken in reset, and a mode change that does not restart the loop, and expect each to fail.

## Place and route

flow/run.py runs the stock OpenROAD-flow-scripts from $FLOW_HOME on sky130hd, one design at a time (`route sequencer` in `make all`, flow/config.mk, flow/sequencer.sdc), with its work folders under build/flow/sequencer and a HOME of its own there. The flow runs no synthesis. It takes build/sequencer/sequencer.v, and the script checks that the flow's copy equals it. The routed netlist it writes is the one that the whole-circuit benches simulate.

| Setting | Value |
|---|---|
| Clock | clk, 976.5625 ns (1.024 MHz), 0.2 ns uncertainty |
| decision | input delay from the clk fall, 0 to 20 ns, captured on the rising edge |
| pd | asynchronous with no input delay, at most 10 ns to every reset pin, no hold check |
| order3 | asynchronous, input delay 0 from the rising edge so that its synchroniser's first flop is timed, at most 10 ns, no hold check |
| Outputs | half a period allowed outside |
| Output loads | 5 fF (bs, valid, overload), 180 fF (rst), 235 fF (rstb), 55 fF (mode3) |
| Liberty corners | ss_100C_1v60 (slow) and ff_n40C_1v95 (fast), repaired and timed together |
| Derate | 5%, early and late, on cells and nets |
| Hold margin of the repair | 0.1 ns |
| Floorplan | 70 × 70 um die, 60 × 60 um core, placement density 0.5 |
| Threads | 2 |

The loads of rst, rstb and mode3 come from the reset_load bench (benches/reset_load.sp, no row). It drives rst and rstb in opposite directions, with 1 ns edges, into integrator 1 (extracted), two instances of integrator 2 (the second standing for integrator 3) and the top cell's wire estimates of 30 fF a line, so the eight reset switches and their wiring are the real ones. The OTAs are powered down and every phase switch is open. mode3 drives pd's level shifter cell, one input of a kit nand2_1 (integrator 3's phi1 gate) and 30 fF of wire, estimated as rst's run to the integrators. Each load is the charge drawn over a full swing divided by the swing. `signoff sim signoff/drivermonitor.toml reset_load --corner tt,ss_cold,ff_hot` (2026-12-24):

| Line | tt | ss_cold | ff_hot | SDC and pd_pulse deck |
|---|---|---|---|---|
| rst | 174.7 fF | 172.9 fF | 179.9 fF | 180 fF |
| rstb | 224.2 fF | 192.3 fF | 230.7 fF | 235 fF |
| mode3 | 49.4 fF | 48.0 fF | 50.6 fF | 55 fF |

Integrator 1 alone with the top cell's wires gave 117.2 and 122.5 fF at tt, and integrator 2 alone with them 58.8 and 81.5 fF, so most of the load is integrator 1's extracted wiring, and rst and rstb are coupled so that their opposite swings count their coupling twice. The SDC formerly took 40 fF and 150 fF. tests/test_sequencer.py requires the pd_pulse deck to carry the SDC's loads.

The bench `flow` (`check sequencer`) times the final database in one OpenROAD session with both Liberty corners, the project's SDC and the flow's extraction (the platform's OpenRCX rules, one RC corner for both). It prints the worst setup and hold slack over both corners, the slew, capacitance, fanout and pulse-width violations (report_check_types, where a line it cannot read fails the bench), the violations after detailed routing from the route step's metrics, the cells of the routed netlist and the VDDD current of the power report. The power report takes a steady conversion, with an activity of 0.5 toggles a cycle on decision and none on pd and order3. The bench also runs the sequencer's testbench on the routed netlist and fails if that differs from the model or if check_setup reports anything.

`signoff sim signoff/drivermonitor.toml flow sequencer -j 2 --corner tt --out build/scratch/flow3` (2026-12-24):

| Figure | Slow | Fast | Row |
|---|---|---|---|
| Setup slack | 9.534 ns | 9.872 ns | sequencer_setup, 9.534 ns |
| Hold slack | 0.830 ns | 0.116 ns | sequencer_hold, 0.116 ns |
| Violations after detailed routing | | | sequencer_route, 0 |
| Slew, capacitance, fanout and pulse-width violations | | | sequencer_electrical, 0 |
| Cells | | | 75 |
| VDDD current at 1.024 MHz | 1.50 uA | 1.45 uA | |

The worst setup path is the 10 ns bound on order3 into its synchroniser, and the next the same bound on pd. The paths from decision have about 465 ns of setup slack and the output paths about 486 ns. The worst hold paths are the counter's own bit loops at the fast corner. These figures are from `signoff sim signoff/drivermonitor.toml flow sequencer decimator --out build/lead2/logic -j 2` on commit e02ce40 (2026-12-24). The routed netlist passed the testbench with no failed cycle. The flow's own KLayout DRC was not run on this routing, and the kit's full DRC decks were not run on this block.

## What the flow adds

The routed netlist holds the 57 cells of the Yosys netlist and adds:

- 3 clock buffers (clkbuf_8), the clock tree
- port buffers: buf_2 on the inputs and on bs, valid, mode3 and overload, and buf_4 on rst and rstb
- 4 hold delay cells (dlygate4sd3_1)
- tap and fill cells, which carry no logic and are not in the netlist

The port buffers are buf_2 cells, named in flow/config.mk, where the flow's repair sized up the two reset lines. The flow's own choice was the delay cell clkdlybuf4s15_1, whose slow edges made the transistor runs of the whole circuit slower (doc/runtime.md). scripts/gates2spice.py turns this netlist into a subcircuit of the kit's cells with its ports in the order of the RTL, which the top cell's instance follows, and the whole-circuit benches simulate it with the wire loads of the top cell. In the routed block, bs and valid settle 0.57 ns (fast) to 1.70 ns (slow) after the rising clk edge, and rst and rstb 0.87 to 2.34 ns after it (OpenSTA on the final database with the project's SDC).

## Cost

The testbench takes about 2 s a netlist at 100,000 cycles. The flow bench took 4.5 s, the routed testbench included (`signoff sim signoff/drivermonitor.toml flow`, 2026-12-24). Routing runs once in `make all`, on two threads, in about 80 s.

The mode and overload logic took the block from 27 to 57 cells before the flow and from 37 to 75 routed (756 transistors of the kit's cells against 430). Each added flop and gate is simulated as transistors in every whole-circuit run, and the sequencer's cells, not the analog blocks, set the cost of those runs. On a 10-cycle cut of the whole circuit at tt with `.option acct` (ngspice run by hand on a copy of the slice bench's deck, three runs side by side, 2026-12-24), the circuit with integrator 3, the new summer and the 75-cell block took 69.2 s of analysis and 6,559 equations, and the same circuit with the 37-cell second-order block 38.0 s and 4,817 equations, at 4,307 and 4,286 time points. A first version of the mode and overload logic counted the 384 cycles to the decimator's word itself, in 23 flops and 116 routed cells (1,219 transistors), and its whole-circuit runs at tt did not finish within signoff's 60-minute time-out. Its overload flag now takes the decimator's data_valid instead, and one counter holds both the reset and the run.
