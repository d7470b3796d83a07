import math

import pytest

from model import figures, loop, noise


def integrator(**changes):
    values = dict(cs=1.5e-12, ron=3e3, beta=0.65, beta_cds=0.8, omega_int=2 * math.pi * 10e6,
                  omega_cds=2 * math.pi * 12e6, nop=(8e-9) ** 2, temp_c=27)
    return noise.Integrator(**(values | changes))


def test_switch_terms_follow_kt_over_c():
    one = integrator().parts()
    assert one["sw1"] == pytest.approx(noise.BOLTZMANN * 300.15 / 3e-12)
    assert integrator(cs=3e-12).parts()["sw1"] == pytest.approx(one["sw1"] / 2)


def test_integrating_switch_limits():
    # eq. 3.57 for a small beta, eq. 3.58 at beta = 1
    small = integrator(beta=1e-6)
    assert small.parts()["sw2"] == pytest.approx(small.kt / small.cs * small.omega_int / small.omega_sam, rel=1e-4)
    unity = integrator(beta=1.0)
    assert unity.parts()["sw2"] == pytest.approx(unity.kt / unity.cs)


def test_correlated_term_is_the_magnitude_of_the_difference_in_both_orders():
    low, high = integrator(omega_cds=1e3), integrator(omega_cds=1e11)
    assert low.parts()["sw3"] > 0 and high.parts()["sw3"] > 0
    assert low.parts()["sw3"] != pytest.approx(high.parts()["sw3"])


def test_op_amp_terms_take_half_the_differential_density_on_each_side():
    one = integrator()
    assert one.parts()["op_int"] == pytest.approx((8e-9) ** 2 / 2 * 2 * math.pi * 10e6 / 4)
    assert one.parts()["op_cds"] == pytest.approx((8e-9) ** 2 / 2 * 2 * math.pi * 12e6 / 4)


def test_op_amp_noise_of_a_differential_integrator_is_the_single_ended_formula_with_the_differential_density():
    # At 0 K only the OTA is left. Its differential input-referred density Nop, sampled through
    # omega_int and omega_cds, gives Nop (omega_int + omega_cds) / 4 at the differential input
    # (eq. 3.68), of which 1/OSR falls in the band. Counting Nop on each side would give sqrt(2) more.
    quiet = integrator(temp_c=-273.15)
    assert quiet.parts()["sw1"] == 0 and quiet.parts()["sw2"] == 0 and quiet.parts()["sw3"] == 0
    single_ended = math.sqrt((8e-9) ** 2 * 2 * math.pi * (10e6 + 12e6) / 4 / 128)
    assert noise.in_band_rms(quiet.total(), 128) == pytest.approx(single_ended, rel=1e-9)
    switches, opamp = figures.sampled_noise(quiet.parts())
    assert switches == 0
    assert opamp == pytest.approx(math.sqrt((8e-9) ** 2 * 2 * math.pi * (10e6 + 12e6) / 4) / loop.FULL_SCALE_V, rel=1e-9)


def test_in_band_rms():
    assert noise.in_band_rms(64e-12, 128) == pytest.approx(1e-6)
    with pytest.raises(ValueError):
        noise.in_band_rms(float("nan"), 128)
