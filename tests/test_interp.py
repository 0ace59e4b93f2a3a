import math

import pytest

from helda.interp import lookup, lookup_table
from helda.model import HeldaError, Table

INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 40.0]
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 7.0, 5.0],
          [6.0, 8.0, 13.0]]


def corners(x1, x2):
    # the four corners weighted by hand, for the interval that holds the point
    i = 0 if x1 < INDEX_1[1] else 1
    j = 0 if x2 < INDEX_2[1] else 1
    f1 = (x1 - INDEX_1[i]) / (INDEX_1[i + 1] - INDEX_1[i])
    f2 = (x2 - INDEX_2[j]) / (INDEX_2[j + 1] - INDEX_2[j])
    return ((1 - f1) * (1 - f2) * VALUES[i][j] + (1 - f1) * f2 * VALUES[i][j + 1]
            + f1 * (1 - f2) * VALUES[i + 1][j] + f1 * f2 * VALUES[i + 1][j + 1])


@pytest.mark.parametrize("x1, x2, expected", [
    (3.0, 30.0, 8.25),
    (3.5, 25.0, 8.5625),
    (1.5, 15.0, 3.25),
    (1.25, 35.0, 4.0),
    (2.0, 20.0, 7.0),
    (4.0, 40.0, 13.0),
])
def test_off_grid_matches_hand_values(x1, x2, expected):
    assert abs(lookup(INDEX_1, INDEX_2, VALUES, x1, x2) - expected) < 1e-9
    assert abs(corners(x1, x2) - expected) < 1e-9


def test_extrapolates_linearly_past_both_ends():
    assert abs(lookup(INDEX_1, INDEX_2, VALUES, 5.0, 50.0) - 21.25) < 1e-9
    assert abs(lookup(INDEX_1, INDEX_2, VALUES, 0.5, 5.0) - 0.25) < 1e-9


def test_axes_are_not_swapped():
    transposed = [list(column) for column in zip(*VALUES)]
    for x1, x2 in [(3.5, 25.0), (1.25, 35.0), (5.0, 50.0)]:
        direct = lookup(INDEX_1, INDEX_2, VALUES, x1, x2)
        assert abs(lookup(INDEX_2, INDEX_1, transposed, x2, x1) - direct) < 1e-9
    assert lookup(INDEX_1, INDEX_2, VALUES, 3.0, 20.0) != lookup(INDEX_1, INDEX_2, VALUES, 2.0, 30.0)


def test_table_and_one_axis():
    table = Table("constraint_template_7x7", INDEX_1, INDEX_2, VALUES)
    assert abs(lookup_table(table, 3.5, 25.0) - 8.5625) < 1e-9
    assert abs(lookup([5.0, 10.0, 20.0], None, [[1.0, 3.0, 4.0]], 15.0) - 3.5) < 1e-9
    assert abs(lookup([5.0, 10.0, 20.0], None, [[1.0], [3.0], [4.0]], 30.0) - 5.0) < 1e-9


@pytest.mark.parametrize("index_1, values, x1, x2", [
    ([1.0, 1.0, 4.0], VALUES, 2.0, 20.0),
    ([4.0, 2.0, 1.0], VALUES, 2.0, 20.0),
    (INDEX_1, VALUES[:2], 2.0, 20.0),
    (INDEX_1, [[1.0, 2.0], [3.0, 7.0], [6.0, 8.0]], 2.0, 20.0),
    (INDEX_1, VALUES, math.nan, 20.0),
    (INDEX_1, VALUES, 2.0, None),
])
def test_garbled_tables_fail(index_1, values, x1, x2):
    with pytest.raises(HeldaError):
        lookup(index_1, INDEX_2, values, x1, x2)
