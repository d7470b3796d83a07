import dataclasses
import math

import numpy as np
import pytest
from scipy import signal

from model import circuit, loop, ntf

INF = math.inf


def integrator(**changes):
    values = dict(b=0.25, gain=3000.0, gain_high=2400.0, gain_low=2500.0, edge=0.55, beta_hold=0.8, beta_int=0.75,
                  unity=2 * math.pi * 10e6, pole=2 * math.pi * 200e6, slew=INF, switch_rms=0.0, opamp_rms=0.0)
    return circuit.Integrator(**(values | changes))


# LOOP
def test_ideal_integrators_reproduce_the_ideal_loop():
    x = loop.sine(4096, 0.5, 5)
    ideal = circuit.Integrator.ideal(0.25)
    assert np.array_equal(circuit.run(x, ideal, ideal)[0], loop.run(x)[0])


def test_ideal_in_band_quantization_noise_at_the_fixed_tone():
    samples = 1 << 16
    tone = loop.coherent_tone(samples)
    ideal = circuit.Integrator.ideal(0.25)
    bits, _, _ = circuit.run(loop.sine(samples, 0.5, tone), ideal, ideal)
    assert tone == 65
    assert loop.sndr_db(bits, tone) == pytest.approx(84.5, abs=0.2)


@pytest.mark.parametrize("level", [0.3, -0.3, 0.62])
def test_dc_input_gives_its_mean_with_circuit_errors(level):
    bits, _, _ = circuit.run(np.full(1 << 14, level), integrator(), integrator(gain=1600.0, gain_high=1600.0, gain_low=1600.0),
                             offset=0.2)
    assert bits.mean() == pytest.approx(level, abs=2e-3)


@pytest.mark.parametrize("offset", [0.4, -0.4])
def test_comparator_trips_at_its_offset(offset):
    x = np.full(2000, 0.3)
    bits, v1, v2 = circuit.run(x, integrator(), integrator(), offset=offset)
    u = x + loop.K1 * v1 + loop.K2 * v2
    assert np.array_equal(bits > 0, u >= offset)


def test_finite_gain_transfer_by_charge_conservation():
    stage = integrator(gain=100.0, gain_high=100.0, gain_low=100.0, unity=INF)
    expected = (0.2 * (1 + 0.01 / 0.8) + 0.25 * 0.4) / (1 + 0.01 / 0.75)
    assert stage.update(0.2, 0.4) == pytest.approx(expected, rel=1e-12)
    # the leak pulls a held state towards zero in both directions
    assert abs(stage.update(0.3, 0.0)) < 0.3 and abs(stage.update(-0.3, 0.0)) < 0.3


def test_gain_falls_towards_the_edge_on_each_side():
    stage = integrator(gain=1000.0, gain_high=500.0, gain_low=250.0, edge=0.5)
    assert stage.inverse_gain(0.0) == pytest.approx(1e-3)
    assert stage.inverse_gain(0.5) == pytest.approx(2e-3)
    assert stage.inverse_gain(-0.5) == pytest.approx(4e-3)
    assert stage.inverse_gain(0.25) == pytest.approx(1.25e-3)


# SETTLING
def test_single_pole_settling():
    stage = integrator(unity=1e7, pole=INF)
    assert stage.residual(0.3) == pytest.approx(0.3 * math.exp(-4))
    assert stage.residual(-0.3) == pytest.approx(-0.3 * math.exp(-4))


def test_slewing_then_linear_settling():
    stage = integrator(unity=1e7, pole=INF, slew=1e6)
    # linear from 0.1 FS down; a 0.3 FS step slews for 200 ns first
    assert stage.linear == pytest.approx(0.1)
    assert stage.residual(0.3) == pytest.approx(0.1 * math.exp(-1e7 * 200e-9))
    assert stage.residual(-0.3) == pytest.approx(-0.1 * math.exp(-2))
    # still slewing when the phase ends
    assert stage.residual(0.6) == pytest.approx(0.6 - 0.4)


def test_two_pole_step_against_the_damped_form():
    unity = 1e7
    pole = 2 * unity            # omega_n = sqrt(2) unity, zeta = 1/sqrt(2)
    natural, zeta = math.sqrt(2) * unity, 1 / math.sqrt(2)
    damped = natural * math.sqrt(1 - zeta ** 2)
    for time in (20e-9, 150e-9, 400e-9):
        expected = math.exp(-zeta * natural * time) * (math.cos(damped * time) + zeta / math.sqrt(1 - zeta ** 2) * math.sin(damped * time))
        assert circuit.step_residual(time, unity, pole) == pytest.approx(expected, abs=1e-12)


def test_two_pole_step_tends_to_one_pole_and_is_continuous_at_critical_damping():
    assert circuit.step_residual(100e-9, 1e7, 1e12) == pytest.approx(math.exp(-1), rel=1e-3)
    critical = circuit.step_residual(100e-9, 1e7, 4e7)
    assert circuit.step_residual(100e-9, 1e7, 4e7 * (1 + 1e-6)) == pytest.approx(critical, rel=1e-4)
    assert circuit.peak_rate(1e7, INF) == 1e7
    assert 0.9e7 < circuit.peak_rate(1e7, 1e9) < 1e7


# NOISE
def test_noise_generators_are_seeded_and_sized():
    stage = integrator(switch_rms=2e-3, opamp_rms=1e-3)
    switches, opamp = circuit.noise(stage, 200000, np.random.default_rng(3))
    assert switches.std() == pytest.approx(2e-3, rel=0.01) and opamp.std() == pytest.approx(1e-3, rel=0.01)
    x = loop.sine(4096, 0.5, 5)
    first = circuit.run(x, stage, stage, seed=4)[0]
    assert np.array_equal(first, circuit.run(x, stage, stage, seed=4)[0])
    assert not np.array_equal(first, circuit.run(x, stage, stage, seed=5)[0])
    assert np.array_equal(circuit.run(x, stage, stage, noisy=False)[0], circuit.run(x, integrator(), integrator())[0])


@pytest.mark.parametrize("stage, transfer", [(1, [0, 2, -1]), (2, [0, 4, -4])])
def test_in_band_power_against_filtered_white_noise(stage, transfer):
    # responses to noise at each integrator input: 1 - NTF, and z^-1 (1 - z^-1) / b1
    samples = 1 << 20
    noise = np.random.default_rng(7).standard_normal(samples) * 1e-3
    output = np.convolve(noise, transfer)[:samples]
    spectrum = np.abs(np.fft.rfft(output)) ** 2 * 2 / samples ** 2
    in_band = spectrum[1:samples // (2 * loop.OSR) + 1].sum()
    assert circuit.in_band_power(1e-3, stage) == pytest.approx(in_band, rel=0.05)


def test_first_integrator_noise_is_white_over_the_oversampling_ratio():
    assert circuit.in_band_power(1e-3, 1) == pytest.approx(1e-6 / loop.OSR, rel=1e-3)
    with pytest.raises(ValueError):
        circuit.in_band_power(1e-3, 3)


# GARBLED FIGURES
@pytest.mark.parametrize("name, value", [("gain", math.nan), ("beta_int", -0.7), ("unity", 0.0), ("switch_rms", -1e-4)])
def test_garbled_figure_is_refused(name, value):
    with pytest.raises(ValueError):
        integrator(**{name: value})


def test_empty_or_garbled_input_is_refused():
    with pytest.raises(ValueError):
        circuit.run([], integrator(), integrator())
    with pytest.raises(ValueError):
        circuit.run([0.1, math.nan], integrator(), integrator())


# TRACKING
def test_track_feeds_the_inputs_from_the_start_state():
    ideal = circuit.Integrator.ideal(0.25)
    states = circuit.track(ideal, [1.3, -0.7, -0.7], 0.01)
    assert states == pytest.approx([0.01, 0.01 + 0.325, 0.01 + 0.325 - 0.175])
    stage = integrator(gain=100.0, gain_high=100.0, gain_low=100.0, unity=INF)
    assert circuit.track(stage, [0.4, 0.0], 0.2)[1] == pytest.approx(stage.update(0.2, 0.4), rel=1e-12)


@pytest.mark.parametrize("inputs, start", [([0.3], 0.0), ([0.3, math.nan], 0.0), ([0.3, 0.3], math.inf), ([[0.3, 0.3]], 0.0)])
def test_track_refuses_short_or_garbled_records(inputs, start):
    with pytest.raises(ValueError):
        circuit.track(circuit.Integrator.ideal(0.25), inputs, start)


# THIRD-ORDER MODE
def test_ideal_integrators_reproduce_the_ideal_third_order_loop():
    x = loop.sine(4096, 0.5, 5)
    ideal = circuit.Integrator.ideal(0.25)
    bits, v1, v2, v3, flagged = circuit.run(x, ideal, ideal, third=ideal)
    expected = loop.run3(x)
    assert np.array_equal(bits, expected[0]) and flagged.all()
    for got, want in zip((v1, v2, v3), expected[1:]):
        assert np.array_equal(got, want)


def test_the_third_integrator_takes_v2_and_the_second_mode_leaves_it_out():
    x = np.full(512, 0.3)
    stage = integrator()
    bits, v1, v2, v3, _ = circuit.run(x, stage, stage, third=integrator(b=0.5))
    assert v3[1:] == pytest.approx([integrator(b=0.5).update(state, drive) for state, drive in zip(v3[:-1], v2[:-1])], rel=1e-12)
    assert len(circuit.run(x, stage, stage)) == 3


def test_overload_resets_the_integrators_and_unflags_the_next_16_decisions():
    ideal = circuit.Integrator.ideal(0.25)
    bits, v1, v2, v3, flagged = circuit.run(np.full(1 << 14, 0.9), ideal, ideal, third=ideal)
    falls = np.flatnonzero(np.diff(flagged) < 0) + 1
    assert circuit.overloads(flagged) == len(falls) > 0
    for fall in falls[(falls > 33) & (falls + 17 < len(flagged))]:
        # 32 equal flagged decisions end at the bit before the fall, and no fewer
        assert flagged[fall - 32:fall].all() and len(set(bits[fall - 32:fall])) == 1
        assert not flagged[fall - 33] or bits[fall - 33] != bits[fall - 1]
        held = slice(fall, fall + 16)
        assert not flagged[held].any() and flagged[fall + 16] == 1
        assert not np.any(v1[held]) and not np.any(v2[held]) and not np.any(v3[held])
        assert v1[fall + 16] == v2[fall + 16] == v3[fall + 16] == 0
    # unflagged decisions do not count towards a run
    inside = circuit.run(np.full(1 << 14, 0.5), ideal, ideal, third=ideal)[4]
    assert circuit.overloads(inside) == 0 and inside.all()


def test_overloads_count_each_fall_of_the_flag():
    assert circuit.overloads([1, 1, 0, 0, 1, 0, 1]) == 2
    assert circuit.overloads([0, 1, 1]) == 0
    for flags in ([], [1, 2], [[1, 0]]):
        with pytest.raises(ValueError):
            circuit.overloads(flags)


def test_third_order_noise_is_drawn_after_the_second_order_noise():
    stage = integrator(switch_rms=2e-3, opamp_rms=1e-3)
    x = loop.sine(4096, 0.5, 5)
    assert np.array_equal(circuit.run(x, stage, stage, seed=4, third=stage)[0], circuit.run(x, stage, stage, seed=4, third=stage)[0])
    quiet_third = dataclasses.replace(stage, switch_rms=0.0, opamp_rms=0.0)
    noisy = circuit.run(x, stage, stage, seed=4, third=stage)
    assert not np.array_equal(noisy[0], circuit.run(x, stage, stage, seed=4, third=quiet_third)[0])


def third_order_transfer(stage, b):
    """Numerator and denominator in z^-1 of the path from integrator `stage`'s input to the output."""
    gains = np.asarray(loop.K3) * np.cumprod(b)
    numerator = np.zeros(4)
    for index in range(stage - 1, 3):
        power = index - stage + 2
        term = np.convolve(np.eye(power + 1)[power], np.poly(np.ones(3 - power))) if power < 3 else np.eye(4)[3]
        numerator[:len(term)] += gains[index] * term
    return numerator / np.prod(b[:stage - 1]), ntf.denominator(gains)


@pytest.mark.parametrize("stage, b", [(1, (0.25, 0.25, 0.25)), (2, (0.25, 0.25, 0.25)), (3, (0.25, 0.25, 0.25)),
                                      (2, (0.5, 0.25, 0.25)), (3, (0.25, 0.5, 0.25))])
def test_third_order_in_band_power_against_filtered_white_noise(stage, b):
    samples = 1 << 20
    noise = np.random.default_rng(7).standard_normal(samples) * 1e-3
    numerator, denominator = third_order_transfer(stage, np.array(b))
    output = signal.lfilter(numerator, denominator, noise)
    window = np.hanning(samples)
    spectrum = np.abs(np.fft.rfft(output * window)) ** 2 * 2 / samples ** 2 / np.mean(window ** 2)
    in_band = spectrum[1:samples // (2 * loop.OSR) + 1].sum()
    assert circuit.in_band_power(1e-3, stage, b=b) == pytest.approx(in_band, rel=0.04)


def test_third_order_paths_of_known_form():
    # integrator 3's noise reaches the output through a3 / (b1 b2) z^-1 (1 - z^-1)^2 / D
    numerator, _ = third_order_transfer(3, np.full(3, 0.25))
    assert numerator == pytest.approx([0, 0.625, -1.25, 0.625])
    assert circuit.in_band_power(1e-3, 1, b=(0.25, 0.25, 0.25)) == pytest.approx(1e-6 / loop.OSR, rel=1e-3)
    for stage in (0, 4):
        with pytest.raises(ValueError):
            circuit.in_band_power(1e-3, stage, b=(0.25, 0.25, 0.25))
    with pytest.raises(ValueError):
        circuit.in_band_power(1e-3, 1, b=(0.25, 0.25))


@pytest.mark.parametrize("stage", [integrator(), integrator(slew=3e6, offset=1e-3), integrator(unity=1e7, pole=INF, slew=1e6),
                                   circuit.Integrator.ideal(0.25)])
def test_stepper_repeats_update_to_the_bit(stage):
    step = stage.stepper()
    generator = np.random.default_rng(5)
    for v, u in zip(generator.uniform(-0.8, 0.8, 2000).tolist(), generator.uniform(-2, 2, 2000).tolist()):
        assert step(v, u) == stage.update(v, u)
