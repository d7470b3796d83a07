import numpy as np
import pytest

from model import loop, measure


# EDGES
def test_crossings_find_each_direction():
    time = np.linspace(0, 4, 4001)
    value = np.sin(2 * np.pi * time / 2)
    assert measure.crossings(time, value, 0.5, rising=True) == pytest.approx([1 / 6, 2 + 1 / 6], abs=1e-4)
    assert measure.crossings(time, value, 0.5, rising=False) == pytest.approx([5 / 6, 2 + 5 / 6], abs=1e-4)


@pytest.mark.parametrize("value", [[0, 1, np.nan], [0, 1]])
def test_crossings_refuse_garbled_columns(value):
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], value, 0.5, rising=True)


def test_sample_refuses_times_outside_the_record():
    with pytest.raises(ValueError):
        measure.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [2.0])


# BITS AND STATES
def synthetic_columns(bits, valid, v1, v2, period=1.0, points=200, v3=None):
    """A clock that rises at n + 0.5 and a sequencer that presents bit n just after rise n."""
    count = len(bits)
    time = np.linspace(0, count + 1, (count + 1) * points + 1)
    phase = np.mod(time, period)
    columns = {"time": time, "clk": np.where((phase >= 0.5 * period) & (phase < period), 1.8, 0.0)}
    presented = np.clip(np.floor(time - 0.5 - 0.01).astype(int), -1, count - 1)
    columns["bs"] = np.where(presented >= 0, np.where(np.asarray(bits)[presented] > 0, 1.8, 0.0), 0.0)
    columns["valid"] = np.where(presented >= 0, np.asarray(valid)[presented] * 1.8, 0.0)
    # States of bit n are held in the clk-high half before the fall that decides it, at n - 1 + 0.5 .. n.
    held = np.clip(np.floor(time - 0.5 + 1).astype(int), 0, count - 1)
    for name, values in (("v1", v1), ("v2", v2), ("v3", v3)):
        if values is None:
            continue
        columns[name + "p"] = 0.9 + np.asarray(values)[held] * 0.45
        columns[name + "n"] = 0.9 - np.asarray(values)[held] * 0.45
    return columns


def ideal(count=64, x=0.3, lead=3):
    y, v1, v2 = loop.run(np.full(count, x))
    bits = np.concatenate([-np.ones(lead), y])
    valid = np.concatenate([np.zeros(lead), np.ones(count)]).astype(int)
    return bits, valid, np.concatenate([np.zeros(lead), v1]), np.concatenate([np.zeros(lead), v2])


def test_conversion_reads_bits_and_states_in_order():
    bits, valid, v1, v2 = ideal()
    got = measure.conversion(synthetic_columns(bits, valid, v1, v2), 1.8, 1.8, state_lead=0.05)
    # The first rising edge has no decision before it, so the first bit read is bit 1
    assert got.bits[:len(bits) - 1] == pytest.approx(bits[1:])
    assert got.v1[2:20] == pytest.approx(v1[3:21], abs=1e-9)
    assert got.v2[2:20] == pytest.approx(v2[3:21], abs=1e-9)
    assert np.flatnonzero(got.valid)[0] == 2


def ideal3(count=64, x=0.3, lead=3, b=(loop.B3, loop.B3, loop.B3)):
    """A record of the third-order loop after lead unflagged bits."""
    y, v1, v2, v3 = loop.run3(np.full(count, x), b=b)
    pad = np.zeros(lead)
    return (np.concatenate([-np.ones(lead), y]), np.concatenate([pad, np.ones(count)]).astype(int),
            *(np.concatenate([pad, state]) for state in (v1, v2, v3)))


def test_conversion_reads_integrator_3_where_the_run_holds_it():
    bits, valid, v1, v2, v3 = ideal3()
    got = measure.conversion(synthetic_columns(bits, valid, v1, v2, v3=v3), 1.8, 1.8, state_lead=0.05)
    assert got.v3[2:20] == pytest.approx(v3[3:21], abs=1e-9)
    assert got.v2[2:20] == pytest.approx(v2[3:21], abs=1e-9)
    assert measure.conversion(synthetic_columns(bits, valid, v1, v2), 1.8, 1.8).v3 is None
    columns = synthetic_columns(bits, valid, v1, v2, v3=v3)
    del columns["v3p"]
    with pytest.raises(ValueError):
        measure.conversion(columns, 1.8, 1.8)


def test_conversion_refuses_a_missing_column():
    bits, valid, v1, v2 = ideal()
    columns = synthetic_columns(bits, valid, v1, v2)
    del columns["v2n"]
    with pytest.raises(ValueError):
        measure.conversion(columns, 1.8, 1.8)


# WAKE
def make(bits, valid, v1, v2):
    return measure.Conversion(np.arange(len(bits)) * 1.0 + 10, np.asarray(bits, float), np.asarray(valid), np.asarray(v1), np.asarray(v2))


def test_wake_is_the_first_flagged_bit_of_an_ideal_loop():
    bits, valid, v1, v2 = ideal()
    assert measure.wake(0.3, make(bits, valid, v1, v2), pd_release=2.0) == (11.0, 0)


def test_wake_skips_flagged_bits_whose_second_integrator_is_stuck():
    bits, valid, v1, v2 = ideal()
    v2 = v2.copy()
    v2[3:8] = -0.6
    time, early = measure.wake(0.3, make(bits, valid, v1, v2), pd_release=2.0)
    assert early >= 5 and time == 11.0 + early


def test_wake_of_the_third_order_loop_by_its_own_rule():
    bits, valid, v1, v2, v3 = ideal3(count=256)
    conversion = measure.Conversion(np.arange(len(bits)) * 1.0 + 10, bits, valid, v1, v2, v3)
    assert measure.wake(0.3, conversion, pd_release=2.0, order=3) == (11.0, 0)
    assert measure.follows_loop(0.3, conversion, order=3)[3:].all()
    # judged by the second-order weights, or with the input's sign swapped, the same record fails
    assert not measure.follows_loop(0.3, conversion)[3:].all()
    assert not measure.follows_loop(-0.3, conversion, order=3)[3:].all()
    # and the second-order loop's decisions fail the third-order rule
    y, w1, w2 = loop.run(np.full(256, 0.3))
    w3 = np.concatenate([[0.0], np.cumsum(loop.B3 * w2[:-1])])
    second = measure.Conversion(np.arange(256) * 1.0, y, np.ones(256, int), w1, w2, w3)
    assert not measure.follows_loop(0.3, second, order=3).all()


def test_wake_skips_flagged_bits_whose_third_integrator_is_stuck():
    bits, valid, v1, v2, v3 = ideal3()
    v3 = v3.copy()
    v3[3:9] = 0.5
    conversion = measure.Conversion(np.arange(len(bits)) * 1.0 + 10, bits, valid, v1, v2, v3)
    time, early = measure.wake(0.3, conversion, pd_release=2.0, order=3)
    assert early >= 6 and time == 11.0 + early


def test_third_step_is_held_to_its_coefficient():
    # integrator 3 stepping by 2 b3 v2 misses the step tolerance where |v2| exceeds 0.12 FS
    bits, valid, v1, v2, v3 = ideal3(count=256, x=0.7, b=(loop.B3, loop.B3, 2 * loop.B3))
    conversion = measure.Conversion(np.arange(len(bits)) * 1.0, bits, valid, v1, v2, v3)
    assert measure.follows_loop(0.7, conversion, order=3, b3=2 * loop.B3)[3:].all()
    assert not measure.follows_loop(0.7, conversion, order=3)[3:].all()


def test_a_third_order_check_needs_integrator_3():
    bits, valid, v1, v2 = ideal()
    with pytest.raises(ValueError):
        measure.wake(0.3, make(bits, valid, v1, v2), pd_release=2.0, order=3)
    with pytest.raises(ValueError):
        measure.follows_loop(0.3, make(bits, valid, v1, v2), order=4)


def test_wake_fails_when_valid_never_rises():
    bits, valid, v1, v2 = ideal()
    with pytest.raises(ValueError):
        measure.wake(0.3, make(bits, np.zeros_like(valid), v1, v2), pd_release=2.0)


def offset_loop(offset, count=64, x=0.3, lead=3):
    """The ideal loop with a comparator that trips at u = offset."""
    v1 = v2 = 0.0
    bits, states1, states2 = [], [], []
    for _ in range(count):
        states1.append(v1)
        states2.append(v2)
        bits.append(1.0 if x + loop.K1 * v1 + loop.K2 * v2 >= offset else -1.0)
        v1, v2 = v1 + loop.B1 * (x - bits[-1]), v2 + loop.B2 * v1
    pad = np.zeros(lead)
    return (np.concatenate([-np.ones(lead), bits]), np.concatenate([pad, np.ones(count)]).astype(int),
            np.concatenate([pad, states1]), np.concatenate([pad, states2]))


@pytest.mark.parametrize("offset", [0.4, -0.4])
def test_wake_allows_for_a_comparator_offset(offset):
    bits, valid, v1, v2 = offset_loop(offset)
    assert measure.wake(0.3, make(bits, valid, v1, v2), pd_release=2.0) == (11.0, 0)
    # judged against a trip point at zero, the same run fails the decision check
    assert not measure.follows_loop(0.3, make(bits, valid, v1, v2))[3:].all()


def test_trip_point_of_a_known_threshold():
    u = np.linspace(-1, 1, 41)
    bits = np.where(u >= 0.3, 1.0, -1.0)
    trip, wrong = measure.trip_point(u, bits)
    assert wrong == 0 and 0.15 < trip < 0.4
    trip, wrong = measure.trip_point(u, bits, margin=0.0)
    assert wrong == 0 and 0.25 < trip <= 0.3
    assert measure.trip_point(u, -bits)[1] >= 13


def test_trip_point_stays_at_zero_where_zero_explains_the_decisions():
    u = np.array([-0.5, -0.05, 0.02, 0.06, 0.4])
    bits = np.array([-1.0, 1.0, -1.0, 1.0, 1.0])
    assert measure.trip_point(u, bits) == (0.0, 0)


@pytest.mark.parametrize("u, bits", [([], []), ([0.1, np.nan], [1, -1]), ([0.1, 0.2], [1, 0]), ([0.1], [1, -1])])
def test_trip_point_refuses_garbled_input(u, bits):
    with pytest.raises(ValueError):
        measure.trip_point(u, bits)


def test_wrong_sign_input_breaks_the_loop_check():
    bits, valid, v1, v2 = ideal()
    assert measure.follows_loop(0.3, make(bits, valid, v1, v2))[3:].all()
    assert not measure.follows_loop(-0.3, make(bits, valid, v1, v2))[3:].all()


# DC ERROR
@pytest.mark.parametrize("x", [0.3, -0.45])
def test_dc_error_of_the_ideal_loop_is_small_and_signed_inputs_agree(x):
    y, v1, v2 = loop.run(np.full(300, x))
    conversion = make(y, np.ones(300, int), v1, v2)
    error, window = measure.dc_error_pct(x, conversion)
    assert len(window) == 256 and error < 1.0
    assert measure.dc_error_pct(-x, conversion)[0] == pytest.approx(abs(window.mean() + x) * 100)


def test_dc_error_needs_256_valid_bits():
    y, v1, v2 = loop.run(np.full(200, 0.3))
    with pytest.raises(ValueError):
        measure.dc_error_pct(0.3, make(y, np.ones(200, int), v1, v2))


# RETIMING
def retimed(decisions, wrong=(), period=1.0, points=100):
    """A decision that changes at each clk fall (n + 0.5) and a bs that copies it at the next rise."""
    count = len(decisions)
    time = np.linspace(0, count + 1, (count + 1) * points + 1)
    clk = np.where(np.mod(time, period) < 0.5 * period, 1.8, 0.0)
    held = np.clip(np.floor(time - 0.5).astype(int), 0, count - 1)
    decision = np.asarray(decisions)[held] * 1.8
    copied = np.asarray(decisions).copy()
    copied[list(wrong)] ^= 1
    presented = np.clip(np.floor(time - 1e-9).astype(int) - 1, 0, count - 1)
    bs = np.where(time >= 1.0, copied[presented] * 1.8, 0.0)
    return time, clk, decision, bs


def test_retiming_counts_each_wrong_bit_once():
    decisions = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0])
    time, clk, decision, bs = retimed(decisions)
    assert measure.retime_errors(time, clk, decision, bs, 1.8, released=0.5, guard=0.05) == (0, 12)
    time, clk, decision, bs = retimed(decisions, wrong=(2, 6))
    assert measure.retime_errors(time, clk, decision, bs, 1.8, released=0.5, guard=0.05)[0] == 2


def test_retiming_catches_a_bitstream_one_cycle_late():
    decisions = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0])
    time, clk, decision, bs = retimed(decisions)
    late = np.interp(time - 1.0, time, bs, left=0.0)
    changes = np.count_nonzero(np.diff(decisions))
    assert measure.retime_errors(time, clk, decision, late, 1.8, released=0.5, guard=0.05)[0] == changes


def test_retiming_skips_edges_before_the_release():
    decisions = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0])
    time, clk, decision, bs = retimed(decisions, wrong=(0,))
    assert measure.retime_errors(time, clk, decision, bs, 1.8, released=2.5, guard=0.05) == (0, 10)


def test_retiming_refuses_a_garbled_column():
    time, clk, decision, bs = retimed(np.array([0, 1, 1, 0]))
    bs[40] = np.nan
    with pytest.raises(ValueError):
        measure.retime_errors(time, clk, decision, bs, 1.8, released=0.5, guard=0.05)
    with pytest.raises(ValueError):
        measure.retime_errors(time[:10], clk[:10], decision[:10], bs[:10], 1.8, released=0.5, guard=0.05)


# STEP STUDY
def test_first_difference_finds_the_first_unlike_bit_and_the_drift_before_it():
    bits, valid, v1, v2 = ideal()
    reference = make(bits, valid, v1, v2)
    moved = v1.copy()
    moved[5] += 0.002
    moved[9] += 0.5
    flipped = bits.copy()
    flipped[7] = -flipped[7]
    first, deviation = measure.first_difference(reference, make(flipped, valid, moved, v2))
    assert first == 7 and deviation == pytest.approx(0.002)
    assert measure.first_difference(reference, reference) == (len(bits), 0.0)


def test_first_difference_refuses_an_empty_run():
    bits, valid, v1, v2 = ideal()
    with pytest.raises(ValueError):
        measure.first_difference(make(bits, valid, v1, v2), make(bits[:0], valid[:0], v1[:0], v2[:0]))


# AGREEMENT
def test_mean_difference_of_two_windows():
    model = np.array([1.0, 1.0, -1.0, 1.0] * 64)
    circuit = np.array([1.0, -1.0] * 128)
    assert measure.mean_difference_pct(model, circuit) == pytest.approx(50.0)
    assert measure.mean_difference_pct(circuit, model) == pytest.approx(50.0)
    assert measure.mean_difference_pct(model, model) == 0


@pytest.mark.parametrize("model, circuit", [([1.0, -1.0], [1.0]), ([1.0, 0.0], [1.0, -1.0]), ([], [])])
def test_mean_difference_refuses_garbled_windows(model, circuit):
    with pytest.raises(ValueError):
        measure.mean_difference_pct(model, circuit)


# MODEL AGAINST TRANSISTORS
def test_window_takes_the_first_flagged_bits_with_their_states():
    bits, valid, v1, v2 = ideal(count=300, lead=5)
    conversion = measure.Conversion(np.arange(len(bits)), bits, valid, v1, v2)
    got = measure.window(conversion)
    assert np.array_equal(got[0], bits[5:261]) and np.array_equal(got[1], v1[5:261]) and np.array_equal(got[2], v2[5:261])
    with pytest.raises(ValueError):
        measure.window(conversion, count=301)


def test_window_of_a_third_order_conversion_holds_v3():
    bits, valid, v1, v2, v3 = ideal3(count=300, lead=5)
    conversion = measure.Conversion(np.arange(len(bits)), bits, valid, v1, v2, v3)
    got = measure.window(conversion, order=3)
    assert len(got) == 4 and np.array_equal(got[3], v3[5:261]) and np.array_equal(got[0], bits[5:261])
    assert len(measure.window(conversion)) == 3
    with pytest.raises(ValueError):
        measure.window(measure.Conversion(np.arange(len(bits)), bits, valid, v1, v2), order=3)
    fallen = valid.copy()
    fallen[100] = 0
    with pytest.raises(ValueError):
        measure.window(measure.Conversion(np.arange(len(bits)), bits, fallen, v1, v2, v3), order=3)


def test_tracking_is_the_largest_difference_wherever_it_lies():
    circuit = np.zeros(6)
    for model in ([0, 0.002, -0.005, 0, 0, 0], [0, 0, 0, 0, 0.002, -0.005], [-0.005, 0.002, 0, 0, 0, 0]):
        assert measure.tracking_pct(model, circuit) == pytest.approx(0.5)
        assert measure.tracking_pct(circuit, model) == pytest.approx(0.5)


@pytest.mark.parametrize("model, circuit", [([0.1, 0.2], [0.1]), ([], []), ([0.1, np.nan], [0.1, 0.2])])
def test_tracking_refuses_unequal_or_garbled_records(model, circuit):
    with pytest.raises(ValueError):
        measure.tracking_pct(model, circuit)


@pytest.mark.parametrize("b1, b2", [(0.25, 0.25), (0.2375, 0.2625), (0.2625, 0.2375)])
def test_fit_recovers_the_coefficients_of_a_record(b1, b2):
    y, v1, v2 = loop.run(np.full(256, 0.3), b1=b1, b2=b2, k1=2 / b1, k2=1 / (b1 * b2), v1=0.004)
    assert measure.fit_coefficients(0.3, y, v1, v2) == pytest.approx((b1, b2), rel=1e-12)
    # a swapped decision sign or states one cycle late give a different fit
    assert measure.fit_coefficients(0.3, -y, v1, v2)[0] < 0
    assert measure.fit_coefficients(0.3, y[1:], v1[:-1], v2[:-1])[0] != pytest.approx(b1, rel=0.01)


@pytest.mark.parametrize("b", [(0.25, 0.25, 0.25), (0.24, 0.25, 0.26), (0.26, 0.25, 0.24)])
def test_fit_recovers_the_coefficients_of_a_third_order_record(b):
    y, v1, v2, v3 = loop.run3(np.full(256, 0.3), b=b, v=(0.004, 0.0, 0.0))
    assert measure.fit_coefficients(0.3, y, v1, v2, v3) == pytest.approx(b, rel=1e-12)
    assert measure.fit_coefficients(0.3, y, v1, v2) == pytest.approx(b[:2], rel=1e-12)
    # v3 one cycle late, or v2 and v3 swapped, give a different b3
    assert measure.fit_coefficients(0.3, y[1:], v1[1:], v2[1:], v3[:-1])[2] != pytest.approx(b[2], rel=0.01)
    assert measure.fit_coefficients(0.3, y, v1, v3, v2)[2] != pytest.approx(b[2], rel=0.01)
    _, _, _, _, b3, offset3 = measure.fit_steps(0.3, y, v1, v2 + 0.002, v3)
    assert b3 == pytest.approx(b[2], rel=1e-9) and offset3 == pytest.approx(-0.002, rel=1e-6)


def test_fit_refuses_garbled_third_states():
    y, v1, v2, v3 = loop.run3(np.full(16, 0.3))
    with pytest.raises(ValueError):
        measure.fit_coefficients(0.3, y, v1, v2, v3[:-1])
    with pytest.raises(ValueError):
        measure.fit_coefficients(0.3, y, v1, v2, np.where(np.arange(16) == 5, np.nan, v3))
    with pytest.raises(ValueError):
        measure.fit_coefficients(0.3, y, v1, v2, np.zeros(16))


def test_fit_refuses_garbled_records():
    y, v1, v2 = loop.run(np.full(16, 0.3))
    with pytest.raises(ValueError):
        measure.fit_coefficients(0.3, y[:2], v1[:2], v2[:2])
    with pytest.raises(ValueError):
        measure.fit_coefficients(0.3, y, v1[:-1], v2)
    with pytest.raises(ValueError):
        measure.fit_coefficients(0.3, np.where(y > 0, 1.0, 0.0), v1, v2)
    with pytest.raises(ValueError):
        measure.fit_coefficients(0.3, y, np.where(np.arange(16) == 3, np.nan, v1), v2)
    with pytest.raises(ValueError):
        measure.fit_coefficients(0.3, y, np.zeros(16), v2)
