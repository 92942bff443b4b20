from bisect import bisect_right


def _check_axis(axis, name: str) -> None:
    if len(axis) == 0:
        raise ValueError(f"{name} is empty")
    for low, high in zip(axis, axis[1:]):
        if not low < high:
            raise ValueError(f"{name} is not strictly increasing at {low}, {high}")


def _interval(axis, x: float) -> int:
    # Same choice as OpenSTA: the end intervals serve points off the grid,
    # which gives linear extrapolation rather than clamping.
    last = len(axis) - 1
    if last == 0 or x <= axis[0]:
        return 0
    if x >= axis[last]:
        return last - 1
    return bisect_right(axis, x) - 1


def _fraction(axis, index: int, x: float) -> float:
    low = axis[index]
    return (x - low) / (axis[index + 1] - low)


def _lookup_1d(axis, values, x: float) -> float:
    if len(axis) == 1:
        return float(values[0])
    index = _interval(axis, x)
    t = _fraction(axis, index, x)
    return (1 - t) * values[index] + t * values[index + 1]


def lookup(index_1, index_2, values, x: float, y: float | None = None) -> float:
    index_1 = [float(v) for v in index_1]
    _check_axis(index_1, "index_1")

    # 1-D
    if index_2 is None:
        row = [float(v) for v in values]
        if len(row) != len(index_1):
            raise ValueError(f"table has {len(row)} values for {len(index_1)} index_1 points")
        return _lookup_1d(index_1, row, x)

    # 2-D
    index_2 = [float(v) for v in index_2]
    _check_axis(index_2, "index_2")
    rows = [[float(v) for v in row] for row in values]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise ValueError(f"table is not {len(index_1)} x {len(index_2)}")
    if y is None:
        raise ValueError("a 2-D lookup needs y")

    if len(index_1) == 1:
        return _lookup_1d(index_2, rows[0], y)
    if len(index_2) == 1:
        return _lookup_1d(index_1, [row[0] for row in rows], x)

    i = _interval(index_1, x)
    j = _interval(index_2, y)
    u = _fraction(index_1, i, x)
    v = _fraction(index_2, j, y)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])
