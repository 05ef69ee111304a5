from pathlib import Path

import numpy
import pandas
import pytest

from tubrel import design, tables


def synthetic_table():
    """One sweep at half-decade steps whose gm/ID falls as 30/(1 + density/1 uA), above a leaky first point."""
    density = numpy.logspace(-9, -5, 9)
    rows = []
    for index, value in enumerate(density):
        ratio = 30 / (1 + value / 1e-6) if index else 10.0
        drain = value * 10 / 2
        rows.append([2, 0.2, 0, 0.05 * index, drain, ratio * drain, drain / 8, 0.2 * ratio * drain, 2e-14 + index * 1e-15,
                     1e-24, 1e-25, 1e-26])
    data = pandas.DataFrame(rows, columns=[name for name, _ in tables.COLUMNS])
    return tables.Table(Path("synthetic.csv.gz"), "nfet_01v8_lvt", "tt_0c", "tt", 0, 10, data)


@pytest.fixture
def curve():
    return design.Curve.from_table(synthetic_table(), 2, 0.2, 0)


def test_the_curve_starts_at_the_steepest_point(curve):
    assert curve.density[0] == pytest.approx(10 ** -8.5)
    assert curve.gm_id[0] == pytest.approx(30 / (1 + 10 ** -2.5))


def test_a_grid_point_reads_back(curve):
    assert curve.gm_id_at(1e-6) == pytest.approx(15)
    assert curve.vgs_at(1e-6) == pytest.approx(0.3)
    assert curve.early_voltage_at(1e-6) == pytest.approx(8)


def test_between_grid_points_we_interpolate_in_log_density(curve):
    middle = 10 ** -5.75
    assert curve.gm_id_at(middle) == pytest.approx((15 + 30 / (1 + 10 ** 0.5)) / 2)


def test_density_at_inverts_gm_id_at(curve):
    assert curve.density_at(curve.gm_id_at(3e-7)) == pytest.approx(3e-7, rel=1e-9)


@pytest.mark.parametrize("density", [3e-9, 1.01e-5])
def test_a_density_outside_the_table_fails(curve, density):
    with pytest.raises(design.DesignError, match="outside the table"):
        curve.gm_id_at(density)


@pytest.mark.parametrize("ratio", [31, 1])
def test_a_gm_id_outside_the_table_fails(curve, ratio):
    with pytest.raises(design.DesignError, match="outside the table"):
        curve.density_at(ratio)


def test_a_sweep_that_is_not_in_the_table_fails():
    with pytest.raises(tables.TableError, match=r"l = 3 um lies outside the swept lengths \(2 um\)"):
        design.Curve.from_table(synthetic_table(), 3, 0.2, 0)


def test_intrinsic_gain_and_transit_frequency_against_a_hand_calculation():
    # gm/ID = 25 /V with VA = 8 V gives A0 = 200; 10 uS into 1 pF gives 1.59 MHz
    assert design.intrinsic_gain(25, 8) == pytest.approx(200)
    assert design.transit_frequency(10e-6, 1e-12) == pytest.approx(1.5915e6, rel=1e-4)
