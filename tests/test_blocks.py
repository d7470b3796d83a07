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
