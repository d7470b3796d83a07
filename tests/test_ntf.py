import numpy as np
import pytest

from model import loop, ntf


def test_mapping_reproduces_the_synthesised_ntf():
    zeros, poles = ntf.synthesized()
    gains = ntf.gains_of(poles)
    found_zeros, found_poles = ntf.transfer(gains)
    assert np.allclose(zeros, 1) and np.allclose(found_zeros, 1)
    assert np.sort_complex(found_poles) == pytest.approx(np.sort_complex(poles), abs=1e-9)
    assert ntf.out_of_band_gain(gains) == pytest.approx(1.5, abs=0.01)


def test_synthesised_weights_on_quarter_coefficients():
    _, poles = ntf.synthesized()
    weights = ntf.weights_of(ntf.gains_of(poles), [0.25, 0.25, 0.25], x_weight=2)
    assert weights == pytest.approx([6.40, 9.22, 5.63], abs=0.005)


def test_second_order_weights_give_the_double_zero_ntf():
    gains = ntf.gains_from_weights([1, 8, 16], [0.25, 0.25])
    assert gains == pytest.approx([2, 1])
    assert ntf.denominator(gains) == pytest.approx([1, 0, 0])
    # |1 - z^-1|^2 at z = -1
    assert ntf.out_of_band_gain(gains) == pytest.approx(4, rel=1e-6)
    # the gains scale with b in both orders, so swapped coefficients give other gains
    assert ntf.gains_from_weights([1, 8, 16], [0.5, 0.25]) == pytest.approx([4, 2])
    assert ntf.gains_from_weights([1, 8, 16], [0.25, 0.5]) == pytest.approx([2, 2])


def test_implemented_weights_keep_their_zeros_at_dc_and_a_moderate_gain():
    gains = ntf.gains_from_weights(loop.WEIGHTS3, [loop.B3] * 3)
    zeros, poles = ntf.transfer(gains)
    assert np.allclose(zeros, 1)
    assert np.all(np.abs(poles) < 0.9)
    assert 1.4 < ntf.out_of_band_gain(gains) < 1.7
    assert loop.K3 == pytest.approx([3.5, 4.5, 2.5])


@pytest.mark.parametrize("call", [
    lambda: ntf.gains_from_weights([2, 7, 9], [0.25, 0.25, 0.25]),
    lambda: ntf.gains_from_weights([0, 7, 9, 5], [0.25, 0.25, 0.25]),
    lambda: ntf.weights_of([0.8, 0.3, 0.04], [0.25, 0.0, 0.25]),
    lambda: ntf.weights_of([0.8, 0.3], [0.25, 0.25, 0.25]),
    lambda: ntf.denominator([]),
    lambda: ntf.denominator([0.8, np.nan]),
    lambda: ntf.gains_of([0.5 + 0.1j, 0.6]),
])
def test_garbled_mapping_fails(call):
    with pytest.raises(ValueError):
        call()
