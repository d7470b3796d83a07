# Sinc3 decimator

The decimator (rtl/decimator.sv) turns the sequencer's retimed bitstream into 22-bit words for the transceiver's monitor registers. It is a sinc3 filter that decimates by R = 128, with three integrators at the clk rate followed by three differentiators that run once every 128 cycles. bs = 1 counts +1 and bs = 0 counts -1. The DC gain is R^3 = 2^21, so a DC input x in FS gives data = round(x × 2^21). Yosys synthesises it onto sky130_fd_sc_hd (881 cells), and the kit's stock flow places and routes it (`make decimator`, 953 cells).

Every register is 23 bits wide and wraps around, which holds every sum exactly. The sum over one window lies within ±2^21, so +2^21 (a window of all ones) is the only result that 22 bits cannot hold. It is saturated to 2^21 - 1, while -2^21 (all zeros) fits as it is. Each integrator adds the registered output of the one before it, so no carry ripples through more than one adder in a cycle. On the edge of phase 127 the differentiators take the new value of integrator 3. The word loaded at edge n therefore covers bits n - 383 to n - 2, a 382-bit window that ends two bits before its edge. Between words the differentiators' input is held at zero, so their subtractors switch twice a word rather than on every clock.

At a rising edge with valid low every register is cleared. The outputs are the registers gated by the live valid input, so they fall to zero as soon as valid falls, even within a cycle and even before the first edge with every flop unknown. The three subtractors and the saturation chain combinationally within the cycle of phase 127, which the 1.024 MHz clock leaves ample time for.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | 1.024 MHz, every flop is clocked on its rising edge |
| bs | input | retimed bitstream from the sequencer, sampled on the next rising edge |
| valid | input | from the sequencer, low in power-down and while the loop is held in reset. pd clears it asynchronously |
| data[21:0] | output | two's complement word, round(x × 2^21) for a DC input x in FS, saturated at 2^21 - 1 |
| drdy | output | high for one cycle when a new word is on data, every 128 cycles |
| data_valid | output | high from the first word whose whole window (3 × 128 - 2 bits) follows the last rise of valid |

## Registers

| Register | Bits | Loads |
|---|---|---|
| integrator1 to integrator3 | 3 × 23 | every edge with valid high |
| delay1 to delay3 | 3 × 23 | the new integrator 3, difference 1 and difference 2 on the edge of phase 127 |
| phase | 7 | every edge with valid high |
| words | 2 | counts words since valid rose and stops at 3, the flagged word |
| word | 22 | difference 3, saturated, on the edge of phase 127 |
| ready | 1 | high on the edge after phase 127, drives drdy |

The delays, the word and the word count load on phase 127 or while valid is low, with the clear folded into their data, so Yosys maps them onto enable flops. Written with an if on valid, the clear cost a mux a bit (949 cells in the first synthesis). data_valid is decoded from the word count.

## Timing

Edges are counted from the first one that samples valid high, which samples the first valid bit.

| Rising clk edge | Event |
|---|---|
| 128 | first word (a partial window), drdy |
| 256 | second word (a partial window), drdy |
| 384 | third word, whose 382-bit window starts at the first valid bit, drdy and data_valid |
| 128 n | every later word, data_valid stays high |

The first flagged word therefore comes a fixed 384 cycles (375 us) after valid rises. valid low at even one edge clears the integrators, the delays, the phase, the word and the flag, so a word never mixes bits from before a wake-up or a loop reset. The next flagged word is again the third after valid returns.

## Testbench

benches/decimator_tb.sv drives the decimator and compares it with the bit-exact reference model (model/decimator.py), not with the RTL. The model states each word by its definition rather than by the RTL's registers: the ±1 stream of the valid stretch, zero before its first bit, convolved with the sinc3 kernel (three boxes of 128 ones, 382 taps), read on every 128th edge counted from the first edge that samples valid high, two bits behind that edge, and saturated to 2^21 - 1, with data_valid from the third word. A misreading of the register structure shared by the RTL and the model cannot pass that way. The bench (benches/decimator.py, bench `decimator`) writes the stimulus and the model's outputs into its run folder, and the testbench reads them with $readmemh. It runs the testbench in Icarus Verilog on the RTL and on the Yosys gate netlist, the latter with the kit's functional cell models and a 1 ns delay on each flop, as the sequencer's bench does.

The stimulus is seeded (seed 1 for the dither, seed 2 for the schedule) and runs 60,000 cycles:

- bitstreams of the loop model (model/loop.py) at DC inputs of -0.9, -0.5, 0, +0.3 and +0.9 FS and for a -6 dBFS sine at 1 kHz, each with a Gaussian dither of 1e-4 FS rms a sample
- windows of all ones and of all zeros, 4 to 6 words long
- segments in a seeded order, each entered from a wake-up of 8 to 20 cycles with valid low
- 0 to 2 synchronous valid drops of 1 to 6 cycles inside each DC segment and one inside each sine segment, after which the loop restarts from reset, as after a loop reset
- about half the segments left by pd, where valid and bs fall asynchronously at a seeded instant within a cycle, at least 10 ns from a rising edge, and stay low for a wake-up
- drops that land on the edge of a word, on the edge after it or one later in about half the cases, and anywhere in a word otherwise
- random bs while valid is low, which the decimator must ignore

bs and valid change 3 ns after each rising edge, as the sequencer's outputs do. Outputs are read 6 ns and 400 ns after every rising edge, 2 ns after every asynchronous fall, and twice before the first edge. The asynchronous falls are kept at least 2 ns from the 400 ns read. The model's outputs are those of `outputs` in model/decimator.py, with the valid that the testbench drives at each read. After an asynchronous fall every output must read zero.

The testbench counts, for each cycle:

| Count | Meaning |
|---|---|
| mismatched_drdy_cycles | drdy differs from the model at some read |
| mismatched_words | the model has drdy, and data or data_valid differs |
| mismatched_held_cycles | no word, and data or data_valid differs (the held word, the flag, or outputs not zero while valid is low) |
| unknown_reads | reads at which any output is unknown, the reset test included |

The figure `failures` is the sum of these four counts over both netlists. The held cycles are counted so that an output left ungated by valid cannot pass. The bench refuses a run that is short of its stimulus (fewer than 300 words, 150 flagged words, 4 words of all ones or all zeros, 20 synchronous or 20 asynchronous drops, or a cycle count other than the one asked for), and fails when a tool, file or summary line is missing or the testbench cannot read the whole stimulus.

The reset test opens each run. Every flop starts unknown, valid is low from time 0 with the clock running, and the outputs are read before the first edge and through the first wake-up. Any unknown output at any read of the run counts in unknown_reads.

`signoff sim signoff/drivermonitor.toml decimator --out build/decimator-check` (2026-12-24):

| Netlist | Cycles | Words | Flagged words | Words of all ones | Words of all zeros | Synchronous drops | pd drops | Failures |
|---|---|---|---|---|---|---|---|---|
| RTL | 60,000 | 417 | 282 | 20 | 16 | 56 | 23 | 0 |
| Yosys gate netlist | 60,000 | 417 | 282 | 20 | 16 | 56 | 23 | 0 |

CI runs one seed pair. On 2026-12-24 `python3 benches/decimator.py --cycles N --seeds S S+1` ran on five more pairs, RTL and Yosys netlist, with no failure: S = 3 and 11 at 60,000 cycles (426 and 427 words), and S = 5, 7 and 9 at 80,000 cycles (561 to 562 words), because at 60,000 cycles these three held only 18 or 19 pd drops and the bench refused them as short of their stimulus.

The stimulus of seeds 1 and 2 holds 79 falls of valid, of which 36 are drops of 1 to 6 cycles and 43 start a wake-up. Eight of them fall on the edge of a word, six on the edge after it and four one edge later.

The planted fault (tests/faults/decimator_no_saturation.patch) leaves out the saturation, so a window of all ones reads -2^21, the failure that the design review found in a 22-bit design. Applied to a scratch copy and rebuilt with `make build/decimator/decimator.v`, it gave 20 mismatched words (every flagged word of all ones) and 2,116 mismatched held cycles on each netlist (`failures = 4272`). The unpatched copy gave 0. tests/test_decimator_bench.py also runs the testbench on RTL with other faults and expects it to fail (counts of a run of these cases on 2026-12-24):

| Fault in the RTL | Result |
|---|---|
| delays 22 bits wide | 171 mismatched words |
| data_valid from the second word | 63 mismatched words |
| no saturation | 20 mismatched words |
| data not gated by valid | 71 mismatched held cycles, 2 unknown reads |
| ready left out of the clear | 7 mismatched drdy cycles, 2 unknown reads |

## The converter on transistors

`make converter` runs the whole circuit on transistors at five DC levels (-0.7, -0.35, 0, 0.35 and 0.7 FS) in each mode (benches converter and converter3), each with 5 us of power-down and 520 cycles after the release. The bench reads the retimed bs and valid that the circuit presents to each rising clk edge and drives the decimator's gate netlist with them in Icarus (benches/converter_tb.sv), with the kit's functional cell models. For the first flagged word at each level it prints the word, round(x × 2^21) and the difference in ppm FS, the reference decimator's word of the same bits (gates_against_reference counts the levels where the two differ), and the model's word, from the model run with its noise generators off from the transistors' integrator states at the first flagged bit. The five transients of a mode run side by side.

tests/test_converter.py runs the testbench on records of the ideal loop at 0.35 and -0.7 FS: the gate netlist gives drdy on edges 135, 263, 391 and 519 after the start of the record, flags the third, and its word equals the reference decimator's and lies within 0.1% FS of x × 2^21.

The bench has not been run on the whole circuit yet, in either mode, so no word of the transistor macro is recorded. Each 520-cycle transient costs about twice a modulator run, which the sequencer's cells have made about twice as long as before (doc/runtime.md).

## Cost

The Yosys netlist holds 881 cells and 9,400 um² (tt Liberty). Its 170 flops (77 dfxtp, 93 edfxtp) and the adders of the three integrators and three differentiators make most of it. ABC leaves out the kit's lpflow cells, which the stock flow does not place.

We first fed each integrator the new value of the one before (direct form) and the differentiators on every clock. The flow then estimated 171 uA on VDDD with an activity of 0.5 on every input, because activity propagated through six chained 23-bit adders. Registered integrator inputs and the held differentiator input brought the same estimate to 24 uA, and 14.9 uA with valid held. With buf_2 port buffers in place of the flow's delay cells it is the 15.2 uA below.

The bench took 35 s for both netlists. The gate netlist takes most of it.

## Place and route

flow/run.py routes the decimator as it routes the sequencer (doc/sequencer.md), with `route decimator` in `make all` and `check decimator` as the bench `decimator_flow`. The floorplan is sized by the flow at 40% core utilization with a placement density of 0.5. The SDC (flow/decimator.sdc) takes bs and valid 0.4 to 3 ns after the rising clk edge, from the routed sequencer's output buffers (0.42 ns at the fast corner, 1.55 ns at the slow one), and gives data, drdy and data_valid half a period to the monitor registers. The asynchronous fall of valid under pd clears the outputs through gates and is not timed. The power report takes a steady conversion: an activity of 0.5 toggles a cycle on bs, none on valid, and the clock.

`signoff sim signoff/drivermonitor.toml decimator_flow flow -j 2 --out build/logic-check3` (2026-12-24):

| Figure | Slow | Fast | Row |
|---|---|---|---|
| Setup slack | 482.3 ns | 484.1 ns | decimator_setup, 482.3 ns |
| Hold slack | 0.291 ns | 0.102 ns | decimator_hold, 0.102 ns |
| Violations after detailed routing | | | decimator_route, 0 |
| Slew, capacitance, fanout and pulse-width violations | | | decimator_electrical, 0 |
| Cells | | | decimator_cells, 953 (budget under 1,000) |
| VDDD current at 1.024 MHz | 15.20 uA | 13.58 uA | decimator_vddd_current, 15.20 uA (budget 20) |

The routed netlist adds to the 881 cells of the Yosys netlist 17 clock buffers and 15 clock-tree load cells, 26 port buffers (buf_2, named in flow/config.mk), 11 buffers from placement and 3 hold delay cells. It passed the decimator's testbench with no failure (`routed_failures`). The power figure is Liberty's, from propagated activity. It holds no glitch power of the adders' carry chains, and no transistor simulation of the decimator was run. Of the 15.2 uA at the slow corner, leakage at 100 C makes 3.8 uA.
