import math

import pytest

from helda.characterise.refine import bound, middle, refine, refine_constraint
from helda.interp import lookup
from helda.model import HeldaError

INDEX_1 = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
INDEX_2 = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]


def hinge(x, kink, slope):
    return slope * max(0.0, x - kink)


def table(function, index_1=INDEX_1, index_2=INDEX_2):
    return [[function(x1, x2) for x2 in index_2] for x1 in index_1]


class Counted:
    def __init__(self, function):
        self.function = function
        self.calls = 0

    def __call__(self, x1, x2, *rest):
        self.calls += 1
        value = self.function(x1, x2)
        return value <= rest[0] if rest else value


def first_axis_bend(x1, x2):
    return 10.0 + 0.05 * x1 + 0.3 * x2 + hinge(x1, middle(40.0, 80.0), 0.5)


def second_axis_bend(x1, x2):
    return 10.0 + 0.05 * x1 + 0.3 * x2 + hinge(x2, middle(5.76, 11.52), 4.0)


def test_linear_table_gains_nothing():
    simulate = Counted(lambda x1, x2: 3.0 + 0.2 * x1 + 1.5 * x2)
    result = refine(INDEX_1, INDEX_2, table(simulate.function), simulate, name="cell_rise")
    assert result.passed and not result.added_1 and not result.added_2
    assert result.runs == simulate.calls == 36


def test_bend_in_first_axis_gains_its_middle():
    simulate = Counted(first_axis_bend)
    result = refine(INDEX_1, INDEX_2, table(first_axis_bend), simulate, name="cell_rise")
    assert result.passed
    assert result.added_1 == [pytest.approx(middle(40.0, 80.0))] and result.added_2 == []
    assert result.index_1[4] == pytest.approx(middle(40.0, 80.0))
    assert result.values == table(first_axis_bend, result.index_1, result.index_2)
    # 36 middles, the new row and the 12 middles of the two halves
    assert result.runs == simulate.calls == 36 + 7 + 12


def test_bend_in_second_axis_gains_its_middle():
    simulate = Counted(second_axis_bend)
    result = refine(INDEX_1, INDEX_2, table(second_axis_bend), simulate, name="cell_fall")
    assert result.passed
    assert result.added_1 == [] and result.added_2 == [pytest.approx(middle(5.76, 11.52))]
    assert result.values == table(second_axis_bend, result.index_1, result.index_2)


def test_off_centre_bend_gains_two_points():
    def bent(x1, x2):
        return 10.0 + 0.05 * x1 + 0.3 * x2 + hinge(x1, 45.0, 1.0)
    result = refine(INDEX_1, INDEX_2, table(bent), bent, name="cell_rise")
    first = middle(40.0, 80.0)
    assert result.passed
    assert result.added_1 == [pytest.approx(first), pytest.approx(middle(40.0, first))]


def test_curved_table_stops_at_three_points_and_reports_its_error():
    def curved(x1, x2):
        return 4000.0 / x1 + 0.3 * x2
    result = refine(INDEX_1, INDEX_2, table(curved), curved, name="cell_rise")
    assert not result.passed
    assert len(result.added_1) == 3 and result.added_2 == []

    # the worst miss left, found again by hand over every middle
    worst = 0.0
    for i in range(len(result.index_1) - 1):
        for j in range(len(result.index_2) - 1):
            x1 = middle(result.index_1[i], result.index_1[i + 1])
            x2 = middle(result.index_2[j], result.index_2[j + 1])
            direct = curved(x1, x2)
            error = abs(lookup(result.index_1, result.index_2, result.values, x1, x2) - direct)
            if error > bound(direct):
                worst = max(worst, error)
    assert worst > 2.0 and result.worst == pytest.approx(worst)
    assert result.worst_at is not None


def test_miss_limit_is_five_percent_or_two_ps():
    assert bound(30.0) == 2.0 and bound(-60.0) == 3.0 and bound(100.0) == 5.0

    # a bend that leaves exactly one middle just inside, then just past, the bound
    point = (middle(40.0, 80.0), middle(5.76, 11.52))
    for excess, gains in ((1.999, 0), (2.001, 1)):
        def bumped(x1, x2):
            return 10.0 + (excess if (x1, x2) == point else 0.0)
        result = refine(INDEX_1, INDEX_2, table(bumped), bumped, name="cell_rise")
        assert len(result.added_1) + len(result.added_2) == gains


def test_constraint_bend_gains_its_middle_with_two_runs_per_middle():
    check = Counted(first_axis_bend)
    result = refine_constraint(INDEX_1, INDEX_2, table(first_axis_bend), first_axis_bend, check,
                               name="rise_constraint")
    assert result.passed
    assert result.added_1 == [pytest.approx(middle(40.0, 80.0))] and result.added_2 == []
    assert check.calls == 2 * (36 + 12)
    assert result.runs == check.calls + 7


def test_constraint_that_still_misses_is_searched_for_its_error():
    def curved(x1, x2):
        return 4000.0 / x1 + 0.3 * x2
    result = refine_constraint(INDEX_1, INDEX_2, table(curved), curved, Counted(curved),
                               name="rise_constraint")
    assert not result.passed and len(result.added_1) == 3
    assert result.worst > bound(curved(*result.worst_at))


@pytest.mark.parametrize("value", [math.nan, None, "12", True])
def test_garbled_simulation_fails(value):
    with pytest.raises(HeldaError, match="cell_rise"):
        refine(INDEX_1, INDEX_2, table(first_axis_bend), lambda x1, x2: value, name="cell_rise")


def test_garbled_check_fails():
    with pytest.raises(HeldaError):
        refine_constraint(INDEX_1, INDEX_2, table(first_axis_bend), first_axis_bend,
                          lambda x1, x2, value: None, name="rise_constraint")


@pytest.mark.parametrize("index_1, values", [
    ([5.0, 5.0, 20.0, 40.0, 80.0, 160.0, 320.0], None),
    ([0.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0], None),
    (INDEX_1, [[1.0] * 7] * 6),
])
def test_garbled_table_fails(index_1, values):
    if values is None:
        values = table(first_axis_bend)
    with pytest.raises(HeldaError):
        refine(index_1, INDEX_2, values, first_axis_bend, name="cell_rise")


def test_simulation_error_propagates():
    def broken(x1, x2):
        raise HeldaError("ngspice run: convergence failure")
    with pytest.raises(HeldaError, match="convergence"):
        refine(INDEX_1, INDEX_2, table(first_axis_bend), broken, name="cell_rise")
