import math
from dataclasses import dataclass, field
from typing import Callable

from helda.interp import lookup
from helda.model import HeldaError

SHARE = 0.05
FLOOR = 2.0
CAP = 3


@dataclass
class Refined:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]
    added_1: list[float] = field(default_factory=list)
    added_2: list[float] = field(default_factory=list)
    runs: int = 0
    worst: float = 0.0                              # ps, largest miss left at a middle
    worst_at: tuple[float, float] | None = None
    passed: bool = True
    largest: float = 0.0                            # ps, largest error seen at any middle, missed or not


def bound(value: float) -> float:
    return max(SHARE * abs(value), FLOOR)


def middle(low: float, high: float) -> float:
    if low <= 0:
        raise HeldaError(f"interval ({low}, {high}) has no geometric middle")
    return math.sqrt(low * high)


def _value(name: str, x1: float, x2: float, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HeldaError(f"{name} at ({x1:g}, {x2:g}) gave {value!r}, not a number")
    return float(value)


def _start(index_1, index_2, values, name) -> Refined:
    for label, index in (("index_1", index_1), ("index_2", index_2)):
        if len(index) < 2:
            raise HeldaError(f"{name}: {label} has fewer than two points")
        if any(b <= a for a, b in zip(index, index[1:])):
            raise HeldaError(f"{name}: {label} is not strictly increasing: {index}")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise HeldaError(f"{name}: values do not match a {len(index_1)}x{len(index_2)} table")
    return Refined(list(index_1), list(index_2), [list(row) for row in values])


def _grow(table: Refined, grid: Callable[[float, float], float],
          judge: Callable[[float, float, float], tuple[float, float | None]],
          name: str, cap: int) -> Refined:
    # judge gives a miss score (above 1 is a miss) and the error when it is known
    checked: dict[tuple, tuple[float, float | None]] = {}

    while True:
        rows = [0.0] * (len(table.index_1) - 1)
        columns = [0.0] * (len(table.index_2) - 1)
        missed = []
        for i in range(len(rows)):
            for j in range(len(columns)):
                key = (table.index_1[i], table.index_1[i + 1], table.index_2[j], table.index_2[j + 1])
                if key not in checked:
                    x1 = middle(table.index_1[i], table.index_1[i + 1])
                    x2 = middle(table.index_2[j], table.index_2[j + 1])
                    guess = lookup(table.index_1, table.index_2, table.values, x1, x2)
                    checked[key] = judge(x1, x2, guess)
                score, _ = checked[key]
                if score > 1:
                    rows[i] += score
                    columns[j] += score
                    missed.append((i, j))
        table.largest = max([error for _, error in checked.values() if error is not None], default=0.0)
        if not missed:
            return table

        # split the interval that explains most of the misses
        choices = [(score, table.index_1[i + 1] / table.index_1[i], 1, i)
                   for i, score in enumerate(rows) if score > 0]
        choices += [(score, table.index_2[j + 1] / table.index_2[j], 0, j)
                    for j, score in enumerate(columns) if score > 0]
        _, _, first_axis, k = max(choices)

        # a split on the other axis would not mend the misses, so a full axis ends the refinement
        if len(table.added_1 if first_axis else table.added_2) >= cap:
            _report(table, missed, checked, grid)
            return table

        if first_axis:
            point = middle(table.index_1[k], table.index_1[k + 1])
            row = []
            for x2 in table.index_2:
                row.append(_value(name, point, x2, grid(point, x2)))
                table.runs += 1
            table.index_1.insert(k + 1, point)
            table.values.insert(k + 1, row)
            table.added_1.append(point)
        else:
            point = middle(table.index_2[k], table.index_2[k + 1])
            for x1, row in zip(table.index_1, table.values):
                row.insert(k + 1, _value(name, x1, point, grid(x1, point)))
                table.runs += 1
            table.index_2.insert(k + 1, point)
            table.added_2.append(point)


def _report(table: Refined, missed, checked, grid) -> None:
    table.passed = False
    for i, j in missed:
        key = (table.index_1[i], table.index_1[i + 1], table.index_2[j], table.index_2[j + 1])
        error = checked[key][1]
        x1 = middle(table.index_1[i], table.index_1[i + 1])
        x2 = middle(table.index_2[j], table.index_2[j + 1])

        # a constraint middle only knows it missed, so its error is searched here
        if error is None:
            direct = _value("search", x1, x2, grid(x1, x2))
            table.runs += 1
            error = abs(direct - lookup(table.index_1, table.index_2, table.values, x1, x2))
        if error > table.worst or table.worst_at is None:
            table.worst, table.worst_at = error, (x1, x2)


def refine(index_1: list[float], index_2: list[float], values: list[list[float]],
           simulate: Callable[[float, float], float], *, name: str, cap: int = CAP) -> Refined:
    table = _start(index_1, index_2, values, name)

    def judge(x1: float, x2: float, guess: float) -> tuple[float, float | None]:
        direct = _value(name, x1, x2, simulate(x1, x2))
        table.runs += 1
        error = abs(direct - guess)
        return error / bound(direct), error

    return _grow(table, simulate, judge, name, cap)


def refine_constraint(index_1: list[float], index_2: list[float], values: list[list[float]],
                      search: Callable[[float, float], float],
                      check: Callable[[float, float, float], bool], *,
                      name: str, cap: int = CAP) -> Refined:
    table = _start(index_1, index_2, values, name)

    def run(x1: float, x2: float, value: float) -> bool:
        outcome = check(x1, x2, value)
        table.runs += 1
        if not isinstance(outcome, bool):
            raise HeldaError(f"{name}: check at ({x1:g}, {x2:g}, {value:g}) gave {outcome!r}")
        return outcome

    # the cell must pass one bound above the interpolated value and fail one bound below it
    def judge(x1: float, x2: float, guess: float) -> tuple[float, float | None]:
        margin = bound(guess)
        wrong = (not run(x1, x2, guess + margin)) + run(x1, x2, guess - margin)
        return (1.0 + wrong if wrong else 0.0), (None if wrong else 0.0)

    return _grow(table, search, judge, name, cap)
