"""NLDM lookup against values worked out by hand (OpenSTA Table2::findValue rules)."""

import pytest

from duty_drift.tables import lookup

# 3x3 table, all four corners differ (1, 4, 6, 15).
INDEX_1 = [0.1, 0.5, 1.0]          # input_net_transition, ns
INDEX_2 = [1.0, 3.0, 7.0]          # total_output_net_capacitance, pF
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 5.0, 9.0],
          [6.0, 8.0, 15.0]]


def test_grid_points_are_exact():
    for i, x1 in enumerate(INDEX_1):
        for j, x2 in enumerate(INDEX_2):
            assert lookup(INDEX_1, INDEX_2, VALUES, x1, x2) == pytest.approx(VALUES[i][j], abs=1e-12)


def test_off_grid_in_both_axes_first_interval():
    # dx1 = 0.5, dx2 = 0.5: (1 + 3 + 5 + 2) / 4
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.3, 2.0) == pytest.approx(2.75, abs=1e-12)


def test_off_grid_in_last_interval_of_each_axis():
    # dx1 = 0.6, dx2 = 0.5: 0.2*5 + 0.3*8 + 0.3*15 + 0.2*9
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.8, 5.0) == pytest.approx(9.7, abs=1e-12)


def test_extrapolated_beyond_both_upper_ends():
    # end intervals, dx1 = 2, dx2 = 1.5: 0.5*5 - 1*8 + 3*15 - 1.5*9
    assert lookup(INDEX_1, INDEX_2, VALUES, 1.5, 9.0) == pytest.approx(26.0, abs=1e-12)


def test_extrapolated_below_both_lower_ends():
    # first intervals, dx1 = -0.25, dx2 = -0.5: 1.875*1 - 1.125 (3) + 0.625 (5) - 1.25 (2)
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.0, 0.0) == pytest.approx(0.125, abs=1e-12)


def test_one_point_axis_is_constant_along_it():
    assert lookup([0.2], INDEX_2, [[1.0, 2.0, 4.0]], 5.0, 2.0) == pytest.approx(1.5, abs=1e-12)
    assert lookup([0.2], INDEX_2, [[1.0, 2.0, 4.0]], 0.0, 9.0) == pytest.approx(5.0, abs=1e-12)
    assert lookup(INDEX_1, [3.0], [[1.0], [3.0], [6.0]], 0.3, 100.0) == pytest.approx(2.0, abs=1e-12)
    assert lookup([0.2], [3.0], [[7.0]], 9.0, 9.0) == 7.0


def test_bad_tables_are_refused():
    with pytest.raises(ValueError):
        lookup(INDEX_1, INDEX_2, [[1.0, 2.0], [3.0, 4.0]], 0.3, 2.0)
    with pytest.raises(ValueError):
        lookup([0.5, 0.1, 1.0], INDEX_2, VALUES, 0.3, 2.0)
