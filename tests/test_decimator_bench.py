from pathlib import Path

import numpy as np
import pytest

from benches import decimator
from model import decimator as reference

COUNTS = {"cycles": 60000, "words": 417, "flagged_words": 282, "words_of_ones": 20, "words_of_zeros": 16,
          "valid_drops": 56, "pd_drops": 23, "mismatched_words": 2, "mismatched_drdy_cycles": 1,
          "mismatched_held_cycles": 5, "unknown_reads": 3}
RTL = Path(decimator.ROOT / "rtl/decimator.sv")
CYCLES = 60000
SEEDS = [1, 2]


def summary_text(counts):
    return "".join(f"SUMMARY {name} = {value}\n" for name, value in counts.items())


# SUMMARY
def test_summary_reads_every_count():
    text = "WORD MISMATCH cycle 12 at 100.000 ns\n" + summary_text(COUNTS) + "decimator_tb.sv:177: $finish called\n"
    assert decimator.summary(text) == COUNTS


def test_summary_refuses_a_missing_count():
    # the parser's other refusals are tested in tests/test_icarus.py
    with pytest.raises(ValueError):
        decimator.summary(summary_text({name: value for name, value in COUNTS.items() if name != "unknown_reads"}))


# COVERAGE
def test_coverage_passes_a_full_run():
    assert decimator.coverage_gaps(COUNTS, CYCLES) == []


def test_coverage_names_what_a_run_missed():
    gaps = decimator.coverage_gaps(COUNTS | {"words_of_zeros": 3, "pd_drops": 19, "cycles": 50000}, CYCLES)
    assert gaps == ["words_of_zeros 3 < 4", "pd_drops 19 < 20", "cycles 50000 != 60000"]


# STIMULUS
def test_stimulus_keeps_its_timing_rules():
    stimulus = decimator.Stimulus(20000, SEEDS)
    bits, valid, fall = stimulus.bits, stimulus.valid, stimulus.fall
    assert len(bits) == len(valid) == len(fall) == 20000
    assert bits[0] == valid[0] == fall[0] == 0 and not valid[:8].any()
    falls = np.flatnonzero(fall)
    assert len(falls) > 0
    # an asynchronous fall ends a valid stretch, clears bs with it and keeps clear of the reads
    assert valid[falls - 1].all() and not valid[falls].any() and not bits[falls].any()
    assert (fall[falls] >= decimator.FALL_CLEAR_PS).all()
    assert (fall[falls] <= decimator.PERIOD_PS - decimator.FALL_CLEAR_PS).all()
    assert (abs(fall[falls] - decimator.LATE_READ_PS) >= decimator.READ_CLEAR_PS).all()


def test_live_valid_follows_the_drive():
    stimulus = decimator.Stimulus(1000, SEEDS)
    stimulus.valid = np.array([0, 1, 1, 1, 0, 0, 1])
    stimulus.fall = np.array([0, 0, 0, 0, 500000, 0, 0])
    early, late = stimulus.live()
    # valid for edge n + 1 is driven after edge n, and a fall at 500 ns comes after the late read
    assert list(early) == [1, 1, 1, 1, 0, 1, 1]
    assert list(late) == [1, 1, 1, 1, 0, 1, 1]
    stimulus.fall = np.array([0, 0, 0, 0, 300000, 0, 0])
    early, late = stimulus.live()
    assert list(early) == [1, 1, 1, 1, 0, 1, 1] and list(late) == [1, 1, 1, 0, 0, 1, 1]


def test_expected_words_pack_data_drdy_and_flag():
    drdy, data, flagged = np.array([1, 0, 1]), np.array([-2 ** 21, 2 ** 21 - 1, -1]), np.array([1, 0, 0])
    assert list(decimator.expected_words(drdy, data, flagged)) == [0xE00000, 0x1FFFFF, 0x7FFFFF]


def test_stimulus_holds_words_of_both_full_scales(tmp_path):
    decimator.write_stimulus(tmp_path, CYCLES, SEEDS)
    lines = (tmp_path / "expected.hex").read_text().split()
    assert len(lines) == CYCLES and len((tmp_path / "stimulus.hex").read_text().split()) == CYCLES
    early = [int(line[6:], 16) for line in lines]
    assert early.count(0xC00000 | reference.DATA_MAX) >= decimator.LEAST["words_of_ones"]
    assert early.count(0xC00000 | 0x200000) >= decimator.LEAST["words_of_zeros"]


# TESTBENCH ON RTL
@pytest.fixture(scope="module")
def stimulus_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stimulus")
    decimator.write_stimulus(folder, CYCLES, SEEDS)
    return folder


def run_rtl(folder, text):
    source = folder / "decimator.sv"
    source.write_text(text)
    return decimator.simulate("rtl", folder, CYCLES, [source], [])


def mutate(old, new):
    text = RTL.read_text()
    assert old in text
    return text.replace(old, new)


def test_testbench_passes_the_rtl(stimulus_folder):
    counts = run_rtl(stimulus_folder, RTL.read_text())
    assert counts["cycles"] == CYCLES
    assert all(counts[name] == 0 for name in decimator.FAILURES)


def test_testbench_catches_delays_one_bit_narrow(stimulus_folder):
    text = mutate("logic [WIDTH-1:0]         delay1, delay2, delay3;", "logic [WIDTH-2:0]         delay1, delay2, delay3;")
    assert run_rtl(stimulus_folder, text)["mismatched_words"] > 100


def test_testbench_catches_the_flag_one_word_early(stimulus_folder):
    counts = run_rtl(stimulus_folder, mutate("FLAGGED_WORD = 2'd3;", "FLAGGED_WORD = 2'd2;"))
    assert counts["mismatched_words"] > 50 and counts["mismatched_drdy_cycles"] == 0


def test_testbench_catches_a_missing_saturation(stimulus_folder):
    text = mutate("difference3[20:0] | {21{overflow}}}", "difference3[20:0]}")
    counts = run_rtl(stimulus_folder, text)
    assert counts["mismatched_words"] == counts["words_of_ones"] > 0


def test_testbench_catches_data_not_gated_by_valid(stimulus_folder):
    counts = run_rtl(stimulus_folder, mutate("assign data       = word & {22{valid}};", "assign data       = word;"))
    assert counts["mismatched_held_cycles"] > 0 and counts["mismatched_words"] == 0


def test_reset_test_catches_a_register_left_out_of_the_clear(stimulus_folder):
    counts = run_rtl(stimulus_folder, mutate("            ready       <= 1'b0;\n", ""))
    assert counts["unknown_reads"] > 0


def test_simulate_fails_on_a_missing_netlist(stimulus_folder):
    with pytest.raises(RuntimeError):
        decimator.simulate("gates", stimulus_folder, CYCLES, [stimulus_folder / "absent.v"], [])


def test_simulate_fails_on_a_short_stimulus(tmp_path):
    decimator.write_stimulus(tmp_path, 1000, SEEDS)
    with pytest.raises((RuntimeError, ValueError)):
        decimator.simulate("rtl", tmp_path, 2000, [RTL], [])
