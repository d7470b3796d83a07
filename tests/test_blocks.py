import sys
from pathlib import Path

import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402


def test_decisions_change_just_after_the_clk_fall_that_takes_them():
    falls = [1e-6, 2e-6, 3e-6, 4e-6]
    got = blocks.decisions([1.0, -1.0, -1.0, 1.0], "{vdd}", falls)
    assert got == "pwl(0.000000e+00 {vdd} 2.002000e-06 {vdd} 2.003000e-06 0 4.002000e-06 0 4.003000e-06 {vdd})"
    assert blocks.decisions([-1.0, -1.0], "{vdd}", falls[:2]) == "pwl(0.000000e+00 0)"
    for levels, times in (([], []), ([1.0, 0.0], falls[:2]), ([1.0, -1.0], falls)):
        with pytest.raises(ValueError):
            blocks.decisions(levels, "{vdd}", times)


def test_each_dummy_diode_is_the_diode_of_the_ota_whose_bias_it_loads():
    assert blocks.OTA1_DIODE.split()[1:3] == ["ib1", "ib1"] and "nfet_01v8_lvt L=2 W=8 nf=2" in blocks.OTA1_DIODE
    assert blocks.OTA2_DIODE.split()[1:3] == ["ib2", "ib2"] and "nfet_01v8 L=2 W=10 nf=4" in blocks.OTA2_DIODE


def test_arrays_follow_their_unit_at_the_corner():
    nominal = blocks.capacitors({"large": 496.1e-15, "small": 248.6e-15})
    assert nominal["cs1"] == pytest.approx(1.4883e-12) and nominal["cf1"] == pytest.approx(4 * nominal["cs1"])
    assert nominal["ccds"] == nominal["cs1"] and nominal["cs2"] == pytest.approx(248.6e-15)
    assert nominal["cf2"] == pytest.approx(4 * nominal["cs2"])
    # the low MIM density of ff_hot shrinks every array by its unit's share, the two sizes apart
    low = blocks.capacitors({"large": 436.2e-15, "small": 248.6e-15})
    assert low["cs1"] / nominal["cs1"] == pytest.approx(436.2 / 496.1) and low["cs2"] == nominal["cs2"]


@pytest.mark.parametrize("units", [{"large": 496e-15}, {"large": 496e-15, "small": -1e-15}, {"large": float("nan"), "small": 2e-13},
                                   {"large": 0.5, "small": 0.25}, {"large": 496e-15, "small": 248e-15, "other": 1e-15}])
def test_garbled_units_fail(units):
    with pytest.raises(ValueError):
        blocks.capacitors(units)
