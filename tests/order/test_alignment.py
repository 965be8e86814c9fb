"""The gate columns that elbow aligns in the n and p rows against the best alignment that an
exhaustive search finds among the orders of fewest breaks."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_exhaustive import CASES, arrangements, count_breaks, listed_misses, ordered, parse  # noqa: E402

MISSES = CASES / "alignment_misses"


def columns(devices, arrangement):
    """Gate net of each column, None for a contact, as elbow expands a row."""
    found, end = [], None
    for index, flipped in arrangement:
        _, drain, gate, source, fingers = devices[index]
        left = drain if flipped else source
        if end is None or left != end:
            found.append(None)
        found += [gate, None] * fingers
        end = left if fingers % 2 == 0 else (source if flipped else drain)
    return found


def aligned(n_columns, p_columns):
    return sum(1 for n_gate, p_gate in zip(n_columns, p_columns) if n_gate is not None and n_gate == p_gate)


def possible(n_devices, p_devices):
    def fingers(devices):
        found = {}
        for _, _, gate, _, count in devices:
            found[gate] = found.get(gate, 0) + count
        return found
    n_fingers, p_fingers = fingers(n_devices), fingers(p_devices)
    return sum(min(count, p_fingers[gate]) for gate, count in n_fingers.items() if gate in p_fingers)


def best_alignment(n_devices, p_devices):
    def fewest(devices):
        every = [(count_breaks(devices, arrangement), arrangement) for arrangement in arrangements(devices)]
        least = min(breaks for breaks, _ in every)
        return {tuple(columns(devices, arrangement)) for breaks, arrangement in every if breaks == least}
    n_rows, p_rows = fewest(n_devices), fewest(p_devices)
    return max(aligned(n_row, p_row) for n_row in n_rows for p_row in p_rows)


def test_alignment_against_exhaustive_search():
    cases = [case for case in sorted(CASES.glob("*.case")) if len(parse(case)) == 2]
    assert len([case for case in cases if case.name.startswith("pair_")]) >= 60
    misses = listed_misses(MISSES)
    short, total, best_total, possible_total = [], 0, 0, 0
    for case in cases:
        rows = parse(case)
        orders, printed = ordered(case)
        n_columns = columns(rows["n"], orders["n"][0])
        p_columns = columns(rows["p"], orders["p"][0])
        found = aligned(n_columns, p_columns)
        best = best_alignment(rows["n"], rows["p"])
        assert printed == (found, possible(rows["n"], rows["p"])), f"{case.name}: elbow prints {printed}"
        total += found
        best_total += best
        possible_total += printed[1]
        if found != best:
            short.append(f"{case.name}: elbow aligns {found}, exhaustive search {best}")
    print(f"order alignment against exhaustive search: {len(cases)} two-row cases, {total} gate columns aligned, "
          f"{best_total} at best, {possible_total} by gate net, {len(short)} short")
    for name, reason in sorted(misses.items()):
        print(f"listed miss: {name}: {reason}")
    unlisted = [line for line in short if line.split(":")[0] not in misses]
    assert not unlisted, "\n".join(unlisted)


@pytest.mark.parametrize("name, figure", [("nand2", (2, 2)), ("reversed_stacks", (3, 3))])
def test_reasoned_cases(name, figure):
    assert ordered(CASES / f"{name}.case")[1] == figure


def test_columns_follow_breaks_and_fingers():
    devices = [("M1", "b", "A", "a", 2), ("M2", "c", "B", "b", 1)]
    assert columns(devices, [(0, False), (1, False)]) == [None, "A", None, "A", None, None, "B", None]
    assert columns(devices, [(0, True), (1, False)]) == [None, "A", None, "A", None, "B", None]
    assert aligned([None, "A", None, "B"], [None, "A", None, "A"]) == 1
    assert aligned([None, "A", None], [None, None, "A", None]) == 0
