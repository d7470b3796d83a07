import dataclasses
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from model import circuit, loop

# The bench's file shares its name with the model package, so it is loaded under another name.
BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.append(str(BENCHES))
_spec = importlib.util.spec_from_file_location("model_bench", BENCHES / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

IDEAL = circuit.Integrator.ideal(0.25)
SECOND = bench.Mode((IDEAL, IDEAL), 0.0, "")
THIRD = bench.Mode((IDEAL, IDEAL, IDEAL), 0.0, "3")


def test_each_mode_runs_its_own_loop():
    x = loop.sine(4096, 0.5, 5)
    assert np.array_equal(SECOND.run(x)[0], loop.run(x)[0]) and SECOND.run(x)[1] == 0
    assert np.array_equal(THIRD.run(x)[0], loop.run3(x)[0]) and THIRD.run(x)[1] == 0
    assert THIRD.run(np.full(1 << 14, 0.9))[1] > 0


def test_third_order_figures_of_the_ideal_loop():
    found = bench.figures_of(THIRD, loop.coherent_tone(bench.SAMPLES))
    assert found["sndr3_db"] == pytest.approx(98.17, abs=0.02) and found["sine_overloads3"] == 0
    assert found["switch_noise3_uv"] == 0 and found["integrator3_noise3_uv"] == 0
    assert {"sndr3_mean_db", "quantization3_uv", "parts_sndr3_db", "integrator2_noise3_uv"} <= set(found)


def test_stable_dc_of_the_ideal_third_order_loop(monkeypatch):
    monkeypatch.setattr(bench, "STABLE_LEVELS", np.array([0.5, 0.8, 0.81, 0.82, 0.9]))
    assert bench.stable_dc(THIRD) == 0.81


def test_word_snr_of_an_overloading_loop_is_no_number():
    snr, overloads = bench.word_snr_db(THIRD)
    assert snr == pytest.approx(95.82, abs=0.02) and overloads == 0
    doubled = dataclasses.replace(IDEAL, b=0.5)
    snr, overloads = bench.word_snr_db(bench.Mode((IDEAL, doubled, doubled), 0.0, "3"))
    assert math.isnan(snr) and overloads > 0
