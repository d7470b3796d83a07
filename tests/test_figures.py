import cmath
import dataclasses
import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from model import circuit, figures, loop

OTA1 = dict(gain_hold_db=70.0, gain_swing_pos_db=68.0, gain_swing_neg_db=67.0, out_diff_swing_pos_v=0.5,
            out_diff_swing_neg_v=-0.5, beta_hold=0.785,
            beta_int=0.766, ugf_hold_mhz=9.96, pm_hold_deg=87.5, ugf_int_mhz=9.84, pm_int_deg=87.6)
OTA2 = dict(gain_db=64.3, gain_swing_pos_db=63.8, gain_swing_neg_db=63.5, out_diff_swing_pos_v=0.7016, out_diff_swing_neg_v=-0.7016,
            beta_hold=0.93, beta_integrate=0.74, ugf_hold_mhz=7.15, pm_hold_deg=81.2, ugf_integrate_mhz=5.81,
            pm_integrate_deg=91.3)


# PRINTED FIGURES
LOG = """pm_int_deg = 87.5841
ugf_int_hz          =  9.843395e+06
gain_swing_pos_db   =  6.789175e+01
gain_swing_pos_db = 67.8918
beta_hold = 7.853530e-01
"""


def test_printed_reads_echo_meas_and_print_lines():
    assert figures.printed(LOG, "pm_int_deg") == 87.5841
    assert figures.printed(LOG, "ugf_int_hz") == 9.843395e6
    assert figures.printed(LOG, "gain_swing_pos_db") == pytest.approx(67.89175)
    assert figures.read(LOG, ["beta_hold"]) == {"beta_hold": 0.785353}


@pytest.mark.parametrize("text", ["", "pm_deg = abc\n", "pm_deg = nan\n", "pm_deg = 60\npm_deg = 70\n", "xpm_deg = 60\n"])
def test_printed_refuses_missing_garbled_or_conflicting_values(text):
    with pytest.raises(ValueError):
        figures.printed(text, "pm_deg")


def test_table_skips_names_and_refuses_garbled_rows(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 1\n1e-9 2\n")
    assert figures.table(good, 2).tolist() == [[0, 1], [1e-9, 2]]
    for text in ("0 1\n1 2 3\n", "0 1\n1 nan\n", "time v(a)\n0 1\n", "0 1\n1 x\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(ValueError):
            figures.table(bad, 2)


# OTA FIGURES
def test_input_noise_takes_the_white_density_below_nyquist():
    frequency = np.logspace(3, 8, 501)
    white = (10e-9) ** 2
    density = np.sqrt(white * (1 + 100e3 / frequency))
    nop, corner = figures.input_noise(frequency, density)
    assert nop == pytest.approx(white * (1 + 100e3 / 5e6), rel=1e-3)
    assert 90e3 < corner <= 100e3


def test_input_noise_with_a_corner_above_nyquist_takes_the_density_there():
    frequency = np.logspace(3, 8, 501)
    white = (10e-9) ** 2
    density = np.sqrt(white * (1 + 2e6 / frequency))
    nop, corner = figures.input_noise(frequency, density)
    assert corner > loop.FS_HZ / 2
    assert nop == pytest.approx(white * (1 + 2e6 / (loop.FS_HZ / 2)), rel=1e-2)


@pytest.mark.parametrize("frequency, density", [([1e3, 1e8, 1e7], [1, 1, 1]), ([1e3, 1e8], [1, math.nan]), ([1e3, 1e6], [1, 1])])
def test_input_noise_refuses_garbled_spectra(frequency, density):
    with pytest.raises(ValueError):
        figures.input_noise(frequency, density)


@pytest.mark.parametrize("pm_deg", [45.0, 60.0, 75.0, 87.5])
def test_loop_from_crossover_and_margin_round_trips(pm_deg):
    unity, pole = figures.loop_unity(10e6, pm_deg), figures.second_pole(10e6, pm_deg)
    crossover = 2j * math.pi * 10e6
    gain = unity / (crossover * (1 + crossover / pole))
    assert abs(gain) == pytest.approx(1)
    assert 180 + math.degrees(cmath.phase(gain)) == pytest.approx(pm_deg)


def test_margins_of_90_deg_and_above_are_one_pole():
    assert figures.second_pole(10e6, 91.3) == math.inf
    assert figures.loop_unity(10e6, 91.3) == pytest.approx(2 * math.pi * 10e6)
    with pytest.raises(ValueError):
        figures.loop_unity(10e6, -5)
    with pytest.raises(ValueError):
        figures.second_pole(math.nan, 60)


# STEP AND SLEW
def waveform(kind, step=0.45, at=50e-9, tau=16e-9, rate=8e6):
    time = np.linspace(0, 600e-9, 6001)
    after = np.clip(time - at, 0, None)
    if kind == "linear":
        value = step * (1 - np.exp(-after / tau))
    else:
        value = np.sign(step) * np.minimum(rate * after, abs(step))
    return time, value


@pytest.mark.parametrize("step", [0.45, -0.45])
def test_step_response_of_one_pole(step):
    time, value = waveform("linear", step)
    got, slope = figures.step_response(time, value, 50e-9)
    assert got == pytest.approx(step, rel=1e-6)
    assert slope == pytest.approx(0.6 * 0.45 / (16e-9 * math.log(4)), rel=2e-3)


def test_slew_is_taken_only_where_it_binds():
    unity, pole = 1 / 16e-9, math.inf
    time, value = waveform("linear")
    step, slope = figures.step_response(time, value, 50e-9)
    assert figures.slew_rate(step, slope, unity, pole) == math.inf
    time, value = waveform("ramp", rate=8e6)
    step, slope = figures.step_response(time, value, 50e-9)
    assert figures.slew_rate(step, slope, unity, pole) == pytest.approx(8e6, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_response_refuses_a_level_still_moving_before_the_step(sign):
    # A reset kick still settling with a 30 ns time constant when the step comes, in either
    # direction, moves the level by far more than 1e-3 of the step over the 20 ns before it.
    time, value = waveform("linear")
    moving = value + sign * 0.05 * np.exp(-time / 30e-9)
    with pytest.raises(ValueError, match="moved"):
        figures.step_response(time, moving, 50e-9)
    # A linear drift that ends at the step: twice the bar over those 20 ns fails, half of it passes
    # and leaves the step within a quarter of its 20 ns move.
    for share, passes in ((2 * figures.STEADY, False), (0.5 * figures.STEADY, True)):
        drifting = value + sign * share * 0.45 * np.minimum(time, 50e-9) / 20e-9
        if passes:
            step, _ = figures.step_response(time, drifting, 50e-9)
            assert step == pytest.approx(0.45, abs=0.3 * share * 0.45)
        else:
            with pytest.raises(ValueError, match="moved"):
                figures.step_response(time, drifting, 50e-9)


def test_step_response_refuses_a_flat_or_short_record():
    time = np.linspace(0, 600e-9, 601)
    with pytest.raises(ValueError):
        figures.step_response(time, np.zeros_like(time), 50e-9)
    with pytest.raises(ValueError):
        figures.step_response(*waveform("linear"), 300e-9)


# MODEL PARAMETERS
def test_integrators_from_block_figures():
    first, parts = figures.first_integrator(OTA1, 0.45, 2.0, 8e6, (13.6e-9) ** 2, 563.0, 27.0)
    assert first.b == pytest.approx(0.25, rel=1e-3) and first.gain == pytest.approx(10 ** 3.5)
    assert first.gain_high == pytest.approx(10 ** 3.4) and first.edge == pytest.approx(0.5 / 0.9)
    assert first.slew == pytest.approx(8e6 / 0.9)
    assert first.unity == pytest.approx(2 * math.pi * 9.84e6 / math.sin(math.radians(87.6)))
    switches = parts["sw1"] + parts["sw2"] + parts["sw3"]
    assert first.switch_rms == pytest.approx(math.sqrt(2 * switches) / 0.9)
    # sw1 alone is kT/2Cs, with Cs at the corner where it is given
    assert parts["sw1"] == pytest.approx(1.380649e-23 * 300.15 / 3e-12)
    low, low_parts = figures.first_integrator(OTA1, 0.45, 2.0, 8e6, (13.6e-9) ** 2, 563.0, 27.0, cs=1.2e-12)
    assert low_parts["sw1"] == pytest.approx(1.380649e-23 * 300.15 / 2.4e-12) and low.switch_rms > first.switch_rms

    second, parts = figures.second_integrator(OTA2, 0.1125, 0.5, 2.06e6, (52.6e-9) ** 2, 563.0, 27.0)
    assert second.b == pytest.approx(0.25, rel=1e-3) and second.pole == math.inf and second.slew == math.inf
    assert second.gain == pytest.approx(10 ** (64.3 / 20)) and second.edge == pytest.approx(0.7016 / 0.9)
    assert second.gain_high == pytest.approx(10 ** (63.8 / 20)) and second.gain_low == pytest.approx(10 ** (63.5 / 20))
    # the edge gain holds at the edge on its own side, the balanced gain at zero
    assert 1 / second.inverse_gain(0.7016 / 0.9) == pytest.approx(10 ** (63.8 / 20))
    assert 1 / second.inverse_gain(-0.7016 / 0.9) == pytest.approx(10 ** (63.5 / 20))
    assert 1 / second.inverse_gain(0.0) == pytest.approx(10 ** (64.3 / 20))
    assert parts["sw3"] == pytest.approx(parts["sw1"]) and parts["op_cds"] == 0
    _, high_parts = figures.second_integrator(OTA2, 0.1125, 0.5, 2.06e6, (52.6e-9) ** 2, 563.0, 27.0, cs=0.3e-12)
    assert high_parts["sw1"] == pytest.approx(1.380649e-23 * 300.15 / 0.6e-12)


def test_coefficients_follow_the_measured_transfer():
    # Cf halved doubles the step and the coefficient; the sign of the step does not matter
    assert figures.coefficient(0.45, 2.0) == pytest.approx(0.25)
    assert figures.coefficient(-0.9, 2.0) == pytest.approx(0.5)
    assert figures.coefficient(0.225, 0.5) == pytest.approx(0.5)
    assert figures.coefficient(0.1125, 0.5) == pytest.approx(0.25)
    for step in (0.0, 2.0, math.nan):
        with pytest.raises(ValueError):
            figures.coefficient(step, 0.5)


@pytest.mark.parametrize("step", [0.45, -0.45])
def test_the_model_integrator_repeats_the_transfer_it_was_read_from(step):
    # The settled transfer already holds the gain error 1/(A beta_int), about 4e-4 here. Counted
    # once more, the repeated step would fall short by that much.
    first, _ = figures.first_integrator(OTA1, step, 2.0, 8e6, (13.6e-9) ** 2, 563.0, 27.0)
    repeated = first.update(0.0, 2.0 if step > 0 else -2.0)
    assert repeated == pytest.approx(step / 0.9, rel=2e-5)
    held_error = first.inverse_gain(step / 0.9) / first.beta_int
    assert 3e-4 < held_error < 6e-4 and first.b == pytest.approx(0.25 * (1 + held_error), rel=1e-9)


@pytest.mark.parametrize("positive, negative", [(0.7, 0.7), (-0.7, -0.7), (0.7, -0.5), (0.5, -0.7), (0.0, 0.0),
                                                (math.nan, -0.7)])
def test_swing_edges_refuse_edges_of_one_sign_or_far_apart(positive, negative):
    with pytest.raises(ValueError):
        figures.swing_edges(positive, negative)


def test_swing_edges_keep_each_side_in_both_orders():
    # an offset in the OTA leaves the two edges of a mismatch sample a few percent apart
    assert figures.swing_edges(0.7124, -0.6908) == pytest.approx((0.7124 / 0.9, 0.6908 / 0.9))
    assert figures.swing_edges(0.6908, -0.7124) == pytest.approx((0.6908 / 0.9, 0.7124 / 0.9))


def test_each_edge_gain_holds_at_its_own_level():
    second, _ = figures.second_integrator(dict(OTA2, out_diff_swing_pos_v=0.72, out_diff_swing_neg_v=-0.68),
                                          0.1125, 0.5, 2.06e6, (52.6e-9) ** 2, 563.0, 27.0)
    assert 1 / second.inverse_gain(0.72 / 0.9) == pytest.approx(10 ** (63.8 / 20))
    assert 1 / second.inverse_gain(-0.68 / 0.9) == pytest.approx(10 ** (63.5 / 20))
    assert 1 / second.inverse_gain(-0.72 / 0.9) < 10 ** (63.5 / 20)


def test_a_missing_or_garbled_block_figure_fails():
    for name in ("gain_swing_pos_db", "out_diff_swing_neg_v"):
        missing = dict(OTA2)
        del missing[name]
        with pytest.raises(KeyError):
            figures.second_integrator(missing, 0.1125, 0.5, 2.06e6, 1e-16, 563.0, 27.0)
    missing = dict(OTA1)
    del missing["beta_int"]
    with pytest.raises(KeyError):
        figures.first_integrator(missing, 0.45, 2.0, 8e6, 1e-16, 563.0, 27.0)
    with pytest.raises(ValueError):
        figures.first_integrator(OTA1 | {"beta_hold": -0.8}, 0.45, 2.0, 8e6, 1e-16, 563.0, 27.0)
    with pytest.raises(ValueError):
        figures.second_integrator(OTA2 | {"pm_integrate_deg": math.nan}, 0.11, 0.5, 2e6, 1e-16, 563.0, 27.0)


def test_comparator_offset_through_the_summer():
    # 31 units a side on the summing node in either mode, x on 1 unit or 2
    assert figures.comparator_offset(1e-3) == pytest.approx(1e-3 * (31 * 52e-15 + 10e-15) / (52e-15 * 0.9))
    assert figures.comparator_offset(-2e-3) == pytest.approx(-2 * figures.comparator_offset(1e-3))
    assert figures.comparator_offset(1e-3, x_units=2) == pytest.approx(figures.comparator_offset(1e-3) / 2)
    with pytest.raises(ValueError):
        figures.comparator_offset(1e-3, x_units=3)


def test_settling_of_the_measured_loop_is_far_below_the_row():
    first, _ = figures.first_integrator(OTA1, 0.45, 2.0, 8e6, (13.6e-9) ** 2, 563.0, 27.0)
    assert abs(first.residual(0.375)) < 1e-6 * 0.375
    assert circuit.SETTLE_S == 400e-9


# SNDR OVER SEEDS AND ITS PARTS
def seeded_records(noise_rms, harmonic=1e-3, count=4, samples=1 << 16, tone=65):
    """A tone of 0.5 FS with a locked third harmonic and white noise of a different seed in each record."""
    phase = 2 * np.pi * tone * np.arange(samples) / samples
    locked = 0.5 * np.sin(phase) + harmonic * np.sin(3 * phase)
    return np.array([locked + noise_rms * np.random.default_rng(seed).standard_normal(samples) for seed in range(count)]), tone


def test_sndr_over_seeds_is_the_worst_in_either_order():
    records, tone = seeded_records(1e-3, harmonic=0.0)
    louder = records.copy()
    louder[0] += 1e-2 * np.random.default_rng(99).standard_normal(records.shape[1])
    values = [loop.sndr_db(record, tone) for record in louder]
    for order in (louder, louder[::-1]):
        worst, mean = figures.sndr_over_seeds(order, tone)
        assert worst == pytest.approx(min(values)) and worst < max(values) - 10
        assert mean == pytest.approx(np.mean(values))


def test_error_parts_add_up_to_the_mean_error_of_the_records():
    records, tone = seeded_records(1e-3)
    parts = figures.error_parts(records, tone, 0.5, {"white": 1e-9})
    each = [loop.band_powers(record, tone) for record in records]
    assert sum(parts.values()) == pytest.approx(np.mean([(h + r) / s for s, h, r in each]), rel=1e-9)
    assert parts["white"] == pytest.approx(1e-9 / 0.125)
    # the locked harmonic, 1e-3 FS, is 54 dB under the tone; the averaged noise in its bins adds little
    assert parts["distortion"] == pytest.approx((1e-3) ** 2 / 2 / 0.125, rel=0.1)


def test_error_parts_leave_white_noise_as_the_rest():
    # Each bin of a 2^16 record holds 2 s^2 / N of white noise of rms s per sample. The error counts
    # the 247 bins from 3 to 256 outside the tone's seven.
    records, tone = seeded_records(1e-3, harmonic=0.0)
    parts = figures.error_parts(records, tone, 0.5, {"white": 0.0})
    assert parts["quantization"] == pytest.approx(2 * (1e-3) ** 2 / (1 << 16) * 247 / 0.125, rel=0.15)
    assert parts["distortion"] < 0.1 * parts["quantization"]


@pytest.mark.parametrize("noise_powers", [{}, {"white": -1e-12}, {"white": math.nan}, {"white": 1.0}])
def test_error_parts_refuse_garbled_or_excessive_noise(noise_powers):
    records, tone = seeded_records(1e-3)
    with pytest.raises(ValueError):
        figures.error_parts(records, tone, 0.5, noise_powers)


def test_seed_figures_refuse_a_single_record():
    records, tone = seeded_records(1e-3)
    with pytest.raises(ValueError):
        figures.sndr_over_seeds(records[:1], tone)
    with pytest.raises(ValueError):
        figures.error_parts(records[0], tone, 0.5, {"white": 0.0})


# MODEL AGAINST TRANSISTORS
def stages(b1=0.248, b2=0.2499):
    first, _ = figures.first_integrator(OTA1, 0.45, 2.0, 8e6, (13.6e-9) ** 2, 563.0, 27.0)
    second, _ = figures.second_integrator(OTA2, 0.1125, 0.5, 2.06e6, (52.6e-9) ** 2, 563.0, 27.0)
    return dataclasses.replace(first, b=b1), dataclasses.replace(second, b=b2)


def transistor_record(first, second, drift=0.0, x=0.3, count=256, v1=0.0036, v2=0.0):
    """A record of the loop made by the given integrators, with a steady v1 drift per cycle such as
    an offset of the circuit gives (the tt run of doc/model.md drifts by -2.3e-5 FS a cycle)."""
    bits, states = np.empty(count), np.empty((count, 2))
    for n in range(count):
        states[n] = v1, v2
        bits[n] = 1.0 if x + loop.K1 * v1 + loop.K2 * v2 >= 0 else -1.0
        v1, v2 = first.update(v1, x - bits[n]) + drift, second.update(v2, v1)
    return bits, states[:, 0], states[:, 1]


def limit(row):
    with open(Path(__file__).resolve().parent.parent / "signoff/drivermonitor.toml", "rb") as file:
        return next(spec["max"] for spec in tomllib.load(file)["spec"] if spec["name"] == row)


def test_the_model_of_a_record_tracks_it_exactly():
    first, second = stages()
    bits, v1, v2 = transistor_record(first, second)
    got = figures.against_transistors(0.3, bits, v1, v2, first, second, 0.0)
    assert got["mean_diff_pct"] == 0 and got["model_bit_mean"] == pytest.approx(bits.mean())
    # the straight-line fit of a finite-gain integrator's steps leaves an offset of about 1e-6 FS
    assert got["model_tracks_v1_pct"] < 1e-3 and got["model_tracks_v2_pct"] < 1e-3
    assert abs(got["v1_offset_fs"]) < 1e-5 and abs(got["v2_offset_fs"]) < 1e-5
    assert got["b1_fit_error_pct"] < 1e-3 and got["b2_fit_error_pct"] < 1e-3
    assert got["b1_fit"] == pytest.approx(0.248, rel=2e-3) and got["b2_fit"] == pytest.approx(0.2499, rel=2e-3)


@pytest.mark.parametrize("share", [1.02, 0.98, 1.05, 0.95])
def test_either_coefficient_off_by_2_or_5_percent_fails_its_rows(share):
    first, second = stages()
    bits, v1, v2 = transistor_record(first, second, drift=-2.3e-5)
    right = figures.against_transistors(0.3, bits, v1, v2, first, second, 0.0)
    assert right["model_tracks_v1_pct"] < limit("model_tracks_v1") / 2
    assert right["model_tracks_v2_pct"] < limit("model_tracks_v2") / 2
    assert right["b1_fit_error_pct"] < limit("b1_fit") / 4 and right["b2_fit_error_pct"] < limit("b2_fit") / 4
    wrong1 = dataclasses.replace(first, b=first.b * share)
    got = figures.against_transistors(0.3, bits, v1, v2, wrong1, second, 0.0)
    assert got["model_tracks_v1_pct"] > limit("model_tracks_v1") and got["b1_fit_error_pct"] > limit("b1_fit")
    wrong2 = dataclasses.replace(second, b=second.b * share)
    got = figures.against_transistors(0.3, bits, v1, v2, first, wrong2, 0.0)
    assert got["model_tracks_v2_pct"] > limit("model_tracks_v2") and got["b2_fit_error_pct"] > limit("b2_fit")


@pytest.mark.parametrize("offset", [0.01, -0.01])
def test_offsets_of_the_record_are_its_own_and_do_not_fail_the_rows(offset):
    # a mismatch sample of the whole circuit gave integrator 2 about 0.01 FS of input offset
    first, second = stages()
    bits, v1, v2 = transistor_record(first, dataclasses.replace(second, offset=offset), drift=-2.3e-5)
    got = figures.against_transistors(0.3, bits, v1, v2, first, second, 0.0)
    assert got["v2_offset_fs"] == pytest.approx(offset, rel=0.01)
    assert got["v1_offset_fs"] == pytest.approx(-2.3e-5 / first.b, rel=0.05)
    assert got["model_tracks_v1_pct"] < limit("model_tracks_v1") / 4
    assert got["model_tracks_v2_pct"] < limit("model_tracks_v2") / 4


def recorded_case():
    """The 256-cycle window of a whole-circuit run at tt at 0.3 FS and the model's integrators of
    the same run (scripts/replay.py)."""
    case = json.loads((Path(__file__).resolve().parent / "cases/modulator_window_tt.json").read_text())
    first, second = (circuit.Integrator(**case[name]) for name in ("first", "second"))
    return case["x"], np.array(case["bits"]), np.array(case["v1"]), np.array(case["v2"]), first, second, case["offset"]


def test_the_recorded_run_meets_the_tracking_rows():
    x, bits, v1, v2, first, second, offset = recorded_case()
    got = figures.against_transistors(x, bits, v1, v2, first, second, offset)
    assert len(bits) == 256
    assert got["model_tracks_v1_pct"] < limit("model_tracks_v1") / 4 and got["model_tracks_v2_pct"] < limit("model_tracks_v2") / 4
    assert got["b1_fit_error_pct"] < limit("b1_fit") / 10 and got["b2_fit_error_pct"] < limit("b2_fit") / 10


@pytest.mark.parametrize("share", [1.02, 0.98])
def test_a_2_percent_coefficient_error_fails_the_tracking_rows_on_the_recorded_run(share):
    x, bits, v1, v2, first, second, offset = recorded_case()
    got = figures.against_transistors(x, bits, v1, v2, dataclasses.replace(first, b=first.b * share), second, offset)
    assert got["model_tracks_v1_pct"] > 4 * limit("model_tracks_v1")
    assert got["model_tracks_v2_pct"] < limit("model_tracks_v2")
    got = figures.against_transistors(x, bits, v1, v2, first, dataclasses.replace(second, b=second.b * share), offset)
    assert got["model_tracks_v2_pct"] > 4 * limit("model_tracks_v2")
    assert got["model_tracks_v1_pct"] < limit("model_tracks_v1")


def test_a_garbled_recorded_run_fails():
    x, bits, v1, v2, first, second, offset = recorded_case()
    with pytest.raises(ValueError):
        figures.against_transistors(x, bits, v1[:-1], v2, first, second, offset)
    with pytest.raises(ValueError):
        figures.against_transistors(x, bits, np.where(np.arange(256) == 9, np.nan, v1), v2, first, second, offset)


def test_against_transistors_refuses_records_of_unequal_length():
    first, second = stages()
    bits, v1, v2 = transistor_record(first, second, count=32)
    with pytest.raises(ValueError):
        figures.against_transistors(0.3, bits, v1[:-1], v2, first, second, 0.0)


def test_fitted_sets_the_coefficients_that_repeat_the_record():
    first, second = stages()
    bits, v1, v2 = transistor_record(first, second, count=17)
    start1, start2 = stages(b1=0.2502, b2=0.2503)
    got1, got2 = figures.fitted(start1, start2, 0.3, bits, v1, v2)
    assert got1.b == pytest.approx(0.248, rel=1e-6) and got2.b == pytest.approx(0.2499, rel=1e-6)
    assert got1.gain == first.gain and got2.slew == second.slew
    with pytest.raises(ValueError):
        figures.fitted(start1, start2, 0.3, bits, v1 * 8, v2 * 8)


# THIRD-ORDER MODEL AGAINST TRANSISTORS
def transistor_record3(first, second, third, drift=0.0, x=0.3, count=256, start=(0.0036, 0.0, 0.0)):
    """A record of the third-order loop made by the given integrators, with a steady v1 drift."""
    v1, v2, v3 = start
    bits, states = np.empty(count), np.empty((count, 3))
    for n in range(count):
        states[n] = v1, v2, v3
        bits[n] = 1.0 if x + loop.K3[0] * v1 + loop.K3[1] * v2 + loop.K3[2] * v3 >= 0 else -1.0
        v1, v2, v3 = first.update(v1, x - bits[n]) + drift, second.update(v2, v1), third.update(v3, v2)
    return bits, states[:, 0], states[:, 1], states[:, 2]


def stages3():
    """Integrator 3 is a second instance of integrator 2's cell; its b is set apart to catch a swap."""
    first, second = stages()
    return first, second, dataclasses.replace(second, b=0.2507)


def test_the_third_order_model_of_a_record_tracks_it_exactly():
    first, second, third = stages3()
    bits, v1, v2, v3 = transistor_record3(first, second, third)
    got = figures.against_transistors(0.3, bits, v1, v2, first, second, 0.0, v3=v3, third=third)
    assert got["mean_diff_pct"] == 0
    assert max(got[f"model_tracks_v{number}_pct"] for number in (1, 2, 3)) < 1e-3
    assert max(got[f"b{number}_fit_error_pct"] for number in (1, 2, 3)) < 1e-3
    assert got["b3_fit"] == pytest.approx(0.2507, rel=2e-3) and got["b2_fit"] == pytest.approx(0.2499, rel=2e-3)
    assert abs(got["v3_offset_fs"]) < 1e-5
    # the second-order call on the same record leaves integrator 3 out
    assert "b3_fit" not in figures.against_transistors(0.3, bits, v1, v2, first, second, 0.0)


@pytest.mark.parametrize("share", [1.02, 0.98])
def test_integrator_3_off_by_2_percent_shows_in_its_own_figures(share):
    first, second, third = stages3()
    bits, v1, v2, v3 = transistor_record3(first, second, third, drift=-2.3e-5)
    right = figures.against_transistors(0.3, bits, v1, v2, first, second, 0.0, v3=v3, third=third)
    got = figures.against_transistors(0.3, bits, v1, v2, first, second, 0.0, v3=v3,
                                      third=dataclasses.replace(third, b=third.b * share))
    assert got["b3_fit_error_pct"] == pytest.approx(2, rel=0.05)
    assert got["model_tracks_v3_pct"] > 20 * right["model_tracks_v3_pct"]
    assert got["model_tracks_v2_pct"] == right["model_tracks_v2_pct"] and got["b2_fit_error_pct"] == right["b2_fit_error_pct"]


def test_third_order_comparison_needs_integrator_3_and_its_states():
    first, second, third = stages3()
    bits, v1, v2, v3 = transistor_record3(first, second, third, count=32)
    with pytest.raises(ValueError):
        figures.against_transistors(0.3, bits, v1, v2, first, second, 0.0, v3=v3)
    with pytest.raises(ValueError):
        figures.against_transistors(0.3, bits, v1, v2, first, second, 0.0, third=third)
    with pytest.raises(ValueError):
        figures.against_transistors(0.3, bits, v1, v2, first, second, 0.0, v3=v3[:-1], third=third)
