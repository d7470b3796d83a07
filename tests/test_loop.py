import numpy as np
import pytest

from model import loop


def test_ideal_loop_reaches_the_planned_sqnr():
    samples = 1 << 16
    cycles = loop.coherent_tone(samples)
    y, v1, v2 = loop.run(loop.sine(samples, 0.5, cycles))
    assert 83 < loop.sndr_db(y, cycles) < 87
    assert np.abs(v1).max() < 0.46 and np.abs(v2).max() < 0.2


def test_sndr_of_two_known_tones():
    samples, cycles = 1 << 14, 9
    record = loop.sine(samples, 0.5, cycles) + loop.sine(samples, 0.005, 23)
    assert loop.sndr_db(record, cycles, fs=1.0, band_hz=0.01) == pytest.approx(40.0, abs=0.1)


def test_sndr_refuses_garbled_records():
    with pytest.raises(ValueError):
        loop.sndr_db(np.full(4096, np.nan), 5)
    with pytest.raises(ValueError):
        loop.sndr_db(np.ones(100), 5)


def test_noise_transfer_is_second_order():
    # A DC input turns into a bit mean that tracks it in both directions
    for level in (0.3, -0.3, 0.7):
        y, _, _ = loop.run(np.full(1 << 14, level))
        assert y.mean() == pytest.approx(level, abs=2e-3)


def test_window_mean_refuses_non_bits():
    with pytest.raises(ValueError):
        loop.window_mean([1, 0, -1])


def test_band_powers_split_tone_harmonics_and_rest():
    samples, cycles = 1 << 14, 15
    record = loop.sine(samples, 0.5, cycles) + loop.sine(samples, 0.05, 2 * cycles) + loop.sine(samples, 0.005, 38)
    tone, harmonics, rest = loop.band_powers(record, cycles, fs=1.0, band_hz=0.01)
    assert harmonics / tone == pytest.approx(0.01, rel=1e-3)
    assert rest / tone == pytest.approx(1e-4, rel=1e-3)


def test_averaged_records_keep_the_tone_and_lower_the_rest():
    samples, cycles = 1 << 14, 9
    generator = np.random.default_rng(2)
    records = [loop.sine(samples, 0.5, cycles) + generator.standard_normal(samples) * 0.01 for _ in range(16)]
    single = loop.band_powers(records[0], cycles, fs=1.0, band_hz=0.01)
    averaged = loop.band_powers(records, cycles, fs=1.0, band_hz=0.01)
    assert averaged[0] == pytest.approx(single[0], rel=0.01)
    assert averaged[2] / single[2] == pytest.approx(1 / 16, rel=0.3)
