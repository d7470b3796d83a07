import numpy as np
import pytest

from model import overload


def record(detect=10, low=17, count=40):
    valid = np.ones(count, dtype=int)
    valid[:3] = 0
    valid[detect:detect + low] = 0
    flag = np.zeros(count, dtype=int)
    flag[detect:] = 1
    states = [np.zeros(count), np.zeros(count), np.zeros(count)]
    return valid, flag, states


def test_known_recovery():
    valid, flag, states = record()
    states[2][6:10] = 1.0          # out of range for the last four flagged bits before the edge
    states[1][12] = 2.0            # and while valid is low
    states[0][27] = 0.01           # left after the reset
    found = overload.recovery(valid, flag, states)
    assert (found.detected, found.valid_low, found.recovered) == (10, 17, 27)
    assert found.flagged_out_before == 4
    assert found.flagged_out_after == 0
    assert found.reset_state_fs == pytest.approx(0.01)


def test_flagged_after_counts_bits_past_the_recovery():
    valid, flag, states = record()
    states[0][30] = -0.6           # 0.54 V, beyond OTA1's 0.5 V
    states[0][31] = -0.5           # 0.45 V, inside it
    assert overload.recovery(valid, flag, states).flagged_out_after == 1


@pytest.mark.parametrize("order", [(0.02, -0.03), (-0.03, 0.02)])
def test_reset_state_takes_the_largest_either_order(order):
    valid, flag, states = record()
    states[1][27], states[2][27] = order
    assert overload.recovery(valid, flag, states).reset_state_fs == pytest.approx(0.03)


def test_ranges_follow_the_amplifier_swings():
    limits = overload.RANGE_FS
    assert limits[0] == pytest.approx(0.5556, abs=1e-3)
    assert limits[1] == limits[2] == pytest.approx(0.7778, abs=1e-3)


def test_refuses_a_flag_that_never_rises():
    valid, flag, states = record()
    with pytest.raises(ValueError):
        overload.recovery(valid, np.zeros_like(flag), states)


def test_refuses_valid_high_on_the_detection_edge():
    valid, flag, states = record()
    valid[10] = 1
    with pytest.raises(ValueError):
        overload.recovery(valid, flag, states)


def test_refuses_no_recovery():
    valid, flag, states = record(low=30)
    with pytest.raises(ValueError):
        overload.recovery(valid, flag, states)


@pytest.mark.parametrize("broken", ["valid", "states", "length"])
def test_refuses_garbled_records(broken):
    valid, flag, states = record()
    if broken == "valid":
        valid = valid * 2
    elif broken == "states":
        states[1][5] = np.nan
    else:
        states[0] = states[0][:-1]
    with pytest.raises(ValueError):
        overload.recovery(valid, flag, states)
