import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "benches"))
import converter  # noqa: E402
from benches import icarus  # noqa: E402
from model import decimator, loop, measure  # noqa: E402


def record(level, low=8, count=520):
    bits = np.r_[-np.ones(low), loop.run(np.full(count - low, level))[0]]
    valid = np.r_[np.zeros(low, dtype=int), np.ones(count - low, dtype=int)]
    return measure.Conversion(np.arange(count, dtype=float), bits, valid, np.zeros(count), np.zeros(count))


@pytest.mark.parametrize("level", [0.35, -0.7])
def test_gate_netlist_gives_the_reference_word(tmp_path, level):
    conversion = record(level)
    (tmp_path / "edges.txt").write_text(converter.edge_lines(conversion))
    text = icarus.run("gates", tmp_path, converter.TESTBENCH, converter.GATES, converter.KIT_DEFINES,
                      [f"+cycles={len(conversion.bits)}", f"+edges={tmp_path / 'edges.txt'}"])
    words = converter.gate_words(text)
    assert [edge for edge, _, _ in words] == [135, 263, 391, 519]
    assert [flag for _, _, flag in words] == [0, 0, 1, 1]
    word = converter.first_flagged(words)
    assert word == decimator.flagged_words(conversion.bits[8:])[0]
    assert abs(word - level * 2 ** 21) < 0.001 * 2 ** 21


def test_edge_lines_put_valid_before_the_bit():
    conversion = record(0.3, low=2, count=4)
    assert converter.edge_lines(conversion).splitlines()[:3] == ["00", "00", "1" + str(int(conversion.bits[2] > 0))]


def test_gate_words_reads_words_and_flags():
    assert converter.gate_words("WORD 391 -123 1\nSUMMARY cycles = 520\n") == [(391, -123, 1)]


@pytest.mark.parametrize("text", ["WORD 391 12x 1", "WORD 391 12 2", "UNKNOWN 17"])
def test_gate_words_refuses_garbled_lines(text):
    with pytest.raises(ValueError):
        converter.gate_words(text)


def test_first_flagged_needs_a_flagged_word():
    assert converter.first_flagged([(135, 5, 0), (263, 7, 1), (391, 9, 1)]) == 7
    with pytest.raises(ValueError):
        converter.first_flagged([(135, 5, 0)])
