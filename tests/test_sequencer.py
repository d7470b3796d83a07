from pathlib import Path

import pytest

from benches import sequencer

COUNTS = {"cycles": 50136, "wakeups": 318, "glitches": 120, "stopped_waking": 85, "stopped_converting": 232,
          "mismatch_cycles": 3, "reset_unknowns": 7}
RTL = Path(sequencer.ROOT / "rtl/sequencer.sv")


def summary_text(counts):
    return "".join(f"SUMMARY {name} = {value}\n" for name, value in counts.items())


# SUMMARY
def test_summary_reads_every_count():
    text = "MISMATCH cycle 12 at 100.000 ns\n" + summary_text(COUNTS) + "sequencer_tb.sv:188: $finish called\n"
    assert sequencer.summary(text) == COUNTS


def test_summary_refuses_a_missing_count():
    # the parser's other refusals are tested in tests/test_icarus.py
    with pytest.raises(ValueError):
        sequencer.summary(summary_text({name: value for name, value in COUNTS.items() if name != "reset_unknowns"}))


# COVERAGE
def test_coverage_passes_a_full_run():
    assert sequencer.coverage_gaps(COUNTS, 50000) == []


def test_coverage_names_what_a_run_missed():
    gaps = sequencer.coverage_gaps(COUNTS | {"glitches": 49, "cycles": 40000}, 50000)
    assert gaps == ["glitches 49 < 50", "cycles 40000 < 50000"]


# TESTBENCH ON RTL
def run_rtl(folder, text):
    source = folder / "sequencer.sv"
    source.write_text(text)
    return sequencer.simulate("rtl", folder, 50000, [1, 2], [source], [])


def mutate(old, new):
    text = RTL.read_text()
    assert old in text
    return text.replace(old, new)


def test_testbench_passes_the_rtl(tmp_path):
    counts = run_rtl(tmp_path, RTL.read_text())
    assert counts["mismatch_cycles"] == 0 and counts["reset_unknowns"] == 0


def test_testbench_catches_bs_retimed_on_the_falling_edge(tmp_path):
    text = mutate("always_ff @(posedge clk or posedge pd) begin\n        if (pd) begin\n            bs",
                  "always_ff @(negedge clk or posedge pd) begin\n        if (pd) begin\n            bs")
    assert run_rtl(tmp_path, text)["mismatch_cycles"] > 10000


def test_reset_test_catches_a_flop_left_unknown(tmp_path):
    text = mutate("            bs    <= 1'b0;\n", "")
    assert run_rtl(tmp_path, text)["reset_unknowns"] > 0


def test_simulate_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(RuntimeError):
        sequencer.simulate("gates", tmp_path, 100, [1, 2], [tmp_path / "absent.v"], [])
