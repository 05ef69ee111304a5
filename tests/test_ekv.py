import math

import numpy
import pytest

from tubrel import ekv

UT_27C = 0.025865


def test_thermal_voltage_at_27_c():
    assert ekv.thermal_voltage(27) == pytest.approx(UT_27C, rel=1e-4)


def test_slope_factor_of_an_exponential_with_a_leaky_start():
    assert ekv.slope_factor(*sweep((2.5, 1.3, 1.3, 1.3, 1.3, 1.8)), 27) == pytest.approx(1.3, rel=1e-3)


def sweep(slopes_in_n):
    vgs = numpy.arange(len(slopes_in_n) + 1) * 0.02
    steps = [0.02 / (n * UT_27C) for n in slopes_in_n]
    return vgs, 1e-9 * numpy.exp(numpy.concatenate([[0], numpy.cumsum(steps)]))


@pytest.mark.parametrize("slopes", [(1.5, 1.2, 1.3, 1.6), (1.6, 1.3, 1.2, 1.5)])
def test_slope_factor_takes_the_steepest_step_in_either_order(slopes):
    assert ekv.slope_factor(*sweep(slopes), 27) == pytest.approx(1.2, rel=1e-3)


@pytest.mark.parametrize("slopes", [(1.2, 1.3, 1.4), (1.4, 1.3, 1.2)])
def test_slope_factor_refuses_a_sweep_whose_steepest_step_is_at_an_end(slopes):
    with pytest.raises(ekv.EkvError, match="does not hold the peak"):
        ekv.slope_factor(*sweep(slopes), 27)


@pytest.mark.parametrize("vgs, drain, message", [
    ([0, 0.02], [1e-9, -1e-9], "positive"),
    ([0.02, 0], [1e-9, 2e-9], "rise"),
    ([0], [1e-9], "at least two"),
    ([0, 0.02, 0.04], [3e-9, 2e-9, 1e-9], "never rises"),
])
def test_slope_factor_refuses_bad_input(vgs, drain, message):
    with pytest.raises(ekv.EkvError, match=message):
        ekv.slope_factor(vgs, drain, 27)


def test_specific_current_and_inversion_coefficient_against_a_hand_calculation():
    # n = 1.3, beta = 100 uA/V2 at 27 C: IS = 2 * 1.3 * 1e-4 * 0.025865^2 = 173.9 nA
    current = ekv.specific_current(1.3, 1e-4, UT_27C)
    assert current == pytest.approx(173.94e-9, rel=1e-3)
    assert ekv.inversion_coefficient(17.394e-9, 1.3, 1e-4, UT_27C) == pytest.approx(0.1, rel=1e-3)


def test_gm_id_from_weak_to_strong_inversion():
    limit = ekv.weak_inversion_gm_id(1.3, UT_27C)
    assert limit == pytest.approx(29.74, rel=1e-3)
    assert ekv.gm_id(0, 1.3, UT_27C) == pytest.approx(limit)
    assert ekv.gm_id(2, 1.3, UT_27C) == pytest.approx(limit / 2)
    assert ekv.gm_id(100, 1.3, UT_27C) == pytest.approx(2 * limit / (1 + math.sqrt(401)))


@pytest.mark.parametrize("level", [0.01, 1, 30])
def test_inversion_from_gm_id_inverts_gm_id(level):
    assert ekv.inversion_from_gm_id(ekv.gm_id(level, 1.3, UT_27C), 1.3, UT_27C) == pytest.approx(level, rel=1e-9)


@pytest.mark.parametrize("ratio", [0, 29.75, -1])
def test_inversion_from_gm_id_refuses_a_ratio_outside_the_model(ratio):
    with pytest.raises(ekv.EkvError, match="outside the EKV range"):
        ekv.inversion_from_gm_id(ratio, 1.3, UT_27C)


def test_specific_current_per_square_of_an_ekv_curve():
    levels = numpy.logspace(-3, 2, 60)
    density = 150e-9 * levels
    ratio = [ekv.gm_id(level, 1.3, UT_27C) for level in levels]
    assert ekv.specific_current_per_square(density, ratio, 1.3, UT_27C) == pytest.approx(150e-9, rel=1e-9)


def test_specific_current_per_square_needs_moderate_inversion_points():
    density = [1e-9, 2e-9]
    ratio = [ekv.gm_id(0.001, 1.3, UT_27C)] * 2
    with pytest.raises(ekv.EkvError, match="no point"):
        ekv.specific_current_per_square(density, ratio, 1.3, UT_27C)
