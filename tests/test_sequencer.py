import re
from pathlib import Path

import numpy as np
import pytest

from benches import icarus, sequencer
from model import decimator, loop

COUNTS = {"cycles": 100136, "wakeups": 271, "glitches": 81, "stopped_waking": 50, "stopped_converting": 222,
          "crossings": 42, "overloads": 121, "recoveries": 23, "overloads_cleared_by_pd": 16, "changes_converting": 31,
          "changes_in_reset": 15, "changes_powered_down": 144, "second_order_runs": 852, "levels_converted": 78,
          "mismatch_cycles": 3, "reset_unknowns": 7}
RTL = Path(sequencer.ROOT / "rtl/sequencer.sv")
DECIMATOR = Path(sequencer.ROOT / "rtl/decimator.sv")
CYCLES = sequencer.CYCLES


def summary_text(counts):
    return "".join(f"SUMMARY {name} = {value}\n" for name, value in counts.items())


# SUMMARY
def test_summary_reads_every_count():
    text = "MISMATCH cycle 12 at 100.000 ns\n" + summary_text(COUNTS) + "sequencer_tb.sv:188: $finish called\n"
    assert sequencer.summary(text) == COUNTS


def test_summary_refuses_a_missing_count():
    # the parser's other refusals are tested in tests/test_icarus.py
    with pytest.raises(ValueError):
        sequencer.summary(summary_text({name: value for name, value in COUNTS.items() if name != "recoveries"}))


# COVERAGE
def test_coverage_passes_a_full_run():
    assert sequencer.coverage_gaps(COUNTS, CYCLES) == []


def test_coverage_names_what_a_run_missed():
    short = COUNTS | {"glitches": 49, "recoveries": 9, "levels_converted": 77, "cycles": 40000}
    gaps = sequencer.coverage_gaps(short, CYCLES)
    assert gaps == ["glitches 49 < 50", "recoveries 9 < 10", "levels_converted 77 < 78", f"cycles 40000 < {CYCLES}"]


# THIRD-ORDER LOOP
def longest_run(y):
    changes = np.flatnonzero(np.diff(y)) + 1
    return int(np.diff(np.r_[0, changes, len(y)]).max())


def test_third_order_first_decisions():
    # by hand from zero states at x = 0.5: sums 1, 0.125, -1.03125, 0.9921875
    assert list(sequencer.third_order([0.5] * 4)) == [1, 1, -1, 1]


def test_third_order_tracks_its_input_and_overloads_beyond_its_range():
    for level in (0.5, -0.3):
        assert sequencer.third_order(np.full(4096, level)).mean() == pytest.approx(level, abs=0.01)
    assert longest_run(sequencer.third_order(np.full(1 << 14, 0.75))) == 10
    assert longest_run(sequencer.third_order(np.full(1 << 14, -0.85))) >= 32


# TESTBENCH LOOP AGAINST THE MODEL
def trace_line(held, third, sample, decision):
    return f"TRACE {held} {third} {np.float64(sample).view(np.uint64):016x} {decision}"


def test_trace_splits_at_resets_and_mode_changes():
    lines = [trace_line(1, 0, 0.5, 1), trace_line(0, 0, 0.5, 1), trace_line(0, 0, 0.25, 0),
             trace_line(1, 1, 0.25, 1), trace_line(0, 1, -0.75, 0), trace_line(0, 0, 0.1, 1)]
    stretches = sequencer.trace_stretches("\n".join(lines))
    assert [(third, list(x), list(y)) for third, x, y in stretches] == [
        (False, [0.5, 0.25], [1, -1]), (True, [-0.75], [-1]), (False, [0.1], [1])]


@pytest.mark.parametrize("text", ["", "TRACE 0 1 3fe0000000000000\n", "TRACE 0 2 3fe0000000000000 1\n",
                                  "TRACE 0 1 3fe00000 1\n", "TRACE 0 1 3fe000000000000g 1\n"])
def test_trace_refuses_a_garbled_or_missing_trace(text):
    with pytest.raises(ValueError):
        sequencer.trace_stretches(text)


def test_testbench_loop_equals_the_model(tmp_path):
    text = icarus.run("rtl", tmp_path, sequencer.TESTBENCH, [RTL, DECIMATOR], [], ["+cycles=30000", "+input_seed=1", "+pd_seed=2", "+trace"])
    decisions = {False: 0, True: 0}
    for third, x, y in sequencer.trace_stretches(text):
        reference = sequencer.third_order(x) if third else loop.run(x)[0]
        assert np.array_equal(y, reference)
        decisions[third] += len(y)
    assert decisions[False] > 5000 and decisions[True] > 5000


# DECIMATOR'S FIRST FLAGGED WORD
def test_overload_waits_for_the_decimators_first_flagged_word():
    # The decimator samples on rising edge n + 1 the valid that the sequencer raised on edge n,
    # and the sequencer samples data_valid one edge after the decimator raised it.
    rise = 10
    sequencer_valid = np.r_[np.zeros(rise, dtype=int), np.ones(1000, dtype=int)]
    sampled = np.r_[0, sequencer_valid[:-1]]
    flagged = decimator.registers(np.ones(len(sampled), dtype=int), sampled)[2]
    edges = int(np.flatnonzero(flagged)[0]) - rise
    assert edges == 384
    assert int(re.search(r"N_WORD\s*=\s*(\d+)", sequencer.TESTBENCH.read_text())[1]) == edges + 1


# TESTBENCH ON RTL
def run_rtl(folder, text, least=False):
    # A faulty sequencer steers the testbench's loop elsewhere, so its stimulus counts are not held to LEAST.
    source = folder / "sequencer.sv"
    source.write_text(text)
    return sequencer.simulate("rtl", folder, CYCLES, [1, 2], [source, DECIMATOR], [], least)


def mutate(*edits):
    text = RTL.read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    return text


def test_testbench_passes_the_rtl(tmp_path):
    counts = run_rtl(tmp_path, RTL.read_text(), least=True)
    assert counts["mismatch_cycles"] == 0 and counts["reset_unknowns"] == 0


def test_testbench_catches_bs_retimed_on_the_falling_edge(tmp_path):
    text = mutate(("always_ff @(posedge clk or posedge pd) begin\n        if (pd) begin\n            bs",
                   "always_ff @(negedge clk or posedge pd) begin\n        if (pd) begin\n            bs"))
    assert run_rtl(tmp_path, text)["mismatch_cycles"] > 10000


def test_reset_test_catches_a_flop_left_unknown(tmp_path):
    text = mutate(("            bs    <= 1'b0;\n", ""))
    assert run_rtl(tmp_path, text)["reset_unknowns"] > 0


def test_testbench_catches_overload_armed_in_second_order_mode(tmp_path):
    text = mutate(("wire trip   = mode3 && valid", "wire trip   = valid"),
                  ("count <= mode3 && valid && same", "count <= valid && same"))
    assert run_rtl(tmp_path, text)["mismatch_cycles"] > 100


def test_testbench_catches_the_flag_cleared_when_valid_rises(tmp_path):
    text = mutate(("else if (word) overload <= 1'b0;", "else if (valid) overload <= 1'b0;"))
    assert run_rtl(tmp_path, text)["mismatch_cycles"] > 1000


def test_testbench_catches_a_run_that_counts_unflagged_decisions(tmp_path):
    text = mutate(("count <= mode3 && valid && same", "count <= mode3 && same"))
    assert run_rtl(tmp_path, text)["mismatch_cycles"] > 20


def test_testbench_catches_a_mode_change_that_does_not_restart(tmp_path):
    text = mutate(("wire change = sync[1] && order_sampled != mode3;", "wire change = 1'b0;"))
    assert run_rtl(tmp_path, text)["mismatch_cycles"] > 100


def test_simulate_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(RuntimeError):
        sequencer.simulate("gates", tmp_path, 100, [1, 2], [tmp_path / "absent.v"], [])


def test_simulate_refuses_a_short_run(tmp_path):
    with pytest.raises(RuntimeError):
        sequencer.simulate("rtl", tmp_path, 20000, [1, 2], [RTL, DECIMATOR], [])


# LOADS
def test_pd_pulse_deck_carries_the_loads_of_the_sdc():
    sdc = (sequencer.ROOT / "flow/sequencer.sdc").read_text()
    deck = (sequencer.ROOT / "benches/pd_pulse.sp").read_text()
    for port in ("rst", "rstb", "mode3", "overload"):
        timed = re.findall(rf"^set_load ([\d.]+) \[get_ports (?:{port}|\{{[^}}]*\b{port}\b[^}}]*\}})\]", sdc, re.M)
        simulated = re.findall(rf"^c{port} {port} 0 ([\d.]+)f$", deck, re.M)
        assert len(timed) == 1 and len(simulated) == 1
        assert float(timed[0]) * 1000 == pytest.approx(float(simulated[0]))
