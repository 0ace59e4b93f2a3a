import math

from helda.model import HeldaError, Table


def _interval(index: list[float], x: float) -> int:
    # the first or last interval also serves points outside the index
    for k in range(len(index) - 2):
        if x < index[k + 1]:
            return k
    return len(index) - 2


def _check_index(index: list[float], name: str) -> None:
    if not index:
        raise HeldaError(f"{name} is empty")
    if any(not math.isfinite(value) for value in index):
        raise HeldaError(f"{name} holds a value that is not finite: {index}")
    if any(b <= a for a, b in zip(index, index[1:])):
        raise HeldaError(f"{name} is not strictly increasing: {index}")


def _linear(index: list[float], values: list[float], x: float) -> float:
    if len(index) == 1:
        return values[0]
    k = _interval(index, x)
    fraction = (x - index[k]) / (index[k + 1] - index[k])
    return values[k] + fraction * (values[k + 1] - values[k])


def lookup(index_1: list[float], index_2: list[float] | None,
           values: list[list[float]], x1: float, x2: float | None = None) -> float:
    _check_index(index_1, "index_1")
    if not math.isfinite(x1) or (x2 is not None and not math.isfinite(x2)):
        raise HeldaError(f"lookup point ({x1}, {x2}) is not finite")

    # a table without index_2 may be held as one row or as one column
    if index_2 is None:
        if len(values) == 1 and len(values[0]) == len(index_1):
            return _linear(index_1, values[0], x1)
        if len(values) == len(index_1) and all(len(row) == 1 for row in values):
            return _linear(index_1, [row[0] for row in values], x1)
        raise HeldaError(f"table values do not match its {len(index_1)} index_1 values")

    if len(values) != len(index_1):
        raise HeldaError(f"table has {len(values)} rows for {len(index_1)} index_1 values")

    _check_index(index_2, "index_2")
    if x2 is None:
        raise HeldaError("table has index_2 but no second coordinate was given")
    for row in values:
        if len(row) != len(index_2):
            raise HeldaError(f"table row has {len(row)} values for {len(index_2)} index_2 values")

    # interpolate along index_2 in the two bracketing rows, then along index_1
    if len(index_1) == 1:
        return _linear(index_2, values[0], x2)
    k = _interval(index_1, x1)
    low = _linear(index_2, values[k], x2)
    high = _linear(index_2, values[k + 1], x2)
    fraction = (x1 - index_1[k]) / (index_1[k + 1] - index_1[k])
    return low + fraction * (high - low)


def lookup_table(table: Table, x1: float, x2: float | None = None) -> float:
    return lookup(table.index_1, table.index_2, table.values, x1, x2)
