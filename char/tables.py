"""Index grids, the slowest side state of a table point, bends and look-ups."""

import bisect


class TableError(Exception):
    pass


SLEWS_NS = [0.01, 0.04, 0.12, 0.35, 1.0]
LOADS_PF_PER_DRIVE = [0.0005, 0.002, 0.006, 0.015, 0.035]


def drive_of(function):
    """The drive of a function name such as inv_4; a cell without one counts as 1."""
    tail = function.rsplit("_", 1)
    return int(tail[1]) if len(tail) == 2 and tail[1].isdigit() else 1


def loads_for(function):
    drive = drive_of(function)
    return [round(load * drive, 6) for load in LOADS_PF_PER_DRIVE]


def slowest(candidates):
    """The (delay, rest) pair with the largest delay; candidates come one for each side state."""
    if not candidates:
        raise TableError("no side state to choose from")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[0] > best[0]:
            best = candidate
    return best


def bends(index, values, share=0.02, floor=0.001, most=2):
    """Midpoints to add to `index` where a straight line between grid points misses the curve.

    A parabola through three neighbouring points has curvature a; the chord of a segment of length h
    then misses it by |a| h^2 / 8 at the middle. A segment takes the mean curvature of the triples it
    belongs to. A segment whose miss exceeds `share` of its value and `floor` (ns) gets its midpoint,
    the worst `most` first."""
    if len(index) != len(values):
        raise TableError("index and values differ in length")
    curvatures = [[] for _ in range(len(index) - 1)]
    for k in range(1, len(index) - 1):
        x0, x1, x2 = index[k - 1], index[k], index[k + 1]
        y0, y1, y2 = values[k - 1], values[k], values[k + 1]
        curvature = abs(2 * ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0))
        curvatures[k - 1].append(curvature)
        curvatures[k].append(curvature)
    misses = {}
    for k, found in enumerate(curvatures):
        if not found:
            continue
        miss = sum(found) / len(found) * (index[k + 1] - index[k]) ** 2 / 8
        if miss > max(share * abs(values[k] + values[k + 1]) / 2, floor):
            misses[round((index[k] + index[k + 1]) / 2, 6)] = miss
    worst = sorted(misses, key=lambda middle: (-misses[middle], middle))[:most]
    return sorted(worst)


def lookup(index_1, index_2, values, x, y):
    """Bilinear interpolation inside the grid; a point past the index range is refused."""
    for name, index, value in (("index_1", index_1, x), ("index_2", index_2, y)):
        if not index or value < index[0] or value > index[-1]:
            raise TableError(f"{value:g} lies outside {name} ({index[0]:g} to {index[-1]:g})")

    def cell(index, value):
        k = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
        if len(index) == 1:
            return 0, 0.0
        return k, (value - index[k]) / (index[k + 1] - index[k])

    i, u = cell(index_1, x)
    j, v = cell(index_2, y)
    if len(index_1) == 1 or len(index_2) == 1:
        raise TableError("a table needs two points on each index")
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])
