"""The breaks of elbow's row order against an exhaustive search over every order and flip of the
same devices."""

import itertools
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/order"
ELBOW = ROOT / "build/tool/elbow"
MISSES = CASES / "misses"


def parse(path):
    """{row: [(name, drain, gate, source, fingers)]} of a case."""
    rows = {}
    for line in path.read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] != "device" or len(words) not in (6, 7):
            raise ValueError(f"{path.name}: cannot read '{line}'")
        fingers = int(words[6]) if len(words) == 7 else 1
        rows.setdefault(words[2], []).append((words[1], words[3], words[4], words[5], fingers))
    return rows


def ends(device, flipped):
    """(left net, net the last finger ends on) of a placed device."""
    _, drain, _, source, fingers = device
    left, right = (drain, source) if flipped else (source, drain)
    return left, right if fingers % 2 else left


def count_breaks(devices, arrangement):
    breaks, end = 0, None
    for index, flipped in arrangement:
        left, last = ends(devices[index], flipped)
        breaks += end is not None and left != end
        end = last
    return breaks


def arrangements(devices):
    for order in itertools.permutations(range(len(devices))):
        for flips in itertools.product((False, True), repeat=len(devices)):
            yield list(zip(order, flips))


def least_breaks(devices):
    least = None
    for arrangement in arrangements(devices):
        breaks = count_breaks(devices, arrangement)
        if least is None or breaks < least:
            least = breaks
            if least == 0:
                break
    return least


def ordered(path):
    """{row: (arrangement, printed breaks, break lines)} as elbow prints them, and the aligned line."""
    done = subprocess.run([str(ELBOW), "order", str(path)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    devices = parse(path)
    rows, aligned = {}, None
    for line in done.stdout.splitlines():
        words = line.split()
        if words[0] == "aligned":
            assert len(words) == 4 and words[2] == "of", line
            aligned = (int(words[1]), int(words[3]))
            continue
        arrangement, breaks, marks = rows.setdefault(words[0], ([], [None], []))
        names = [device[0] for device in devices[words[0]]]
        if words[1:2] == ["break"] and len(words) == 2:
            marks.append(len(arrangement))
        elif words[1] == "breaks":
            breaks[0] = int(words[2])
        else:
            assert len(words) == 5 and words[2] in ("forward", "flipped"), line
            index = names.index(words[1])
            flipped = words[2] == "flipped"
            _, drain, _, source, _ = devices[words[0]][index]
            nets = (drain, source) if flipped else (source, drain)
            assert (words[3], words[4]) == nets, f"{line}: the nets do not match the flip"
            arrangement.append((index, flipped))
    return {row: (arrangement, breaks[0], marks) for row, (arrangement, breaks, marks) in rows.items()}, aligned


def row_faults(devices, arrangement, printed, marks):
    """What is wrong with elbow's order of one row; empty where nothing is."""
    if sorted(index for index, _ in arrangement) != list(range(len(devices))):
        return ["the order does not place every device once"]
    breaks = count_breaks(devices, arrangement)
    faults = []
    if printed != breaks:
        faults.append(f"prints {printed} breaks, its order has {breaks}")
    real = [position for position in range(1, len(arrangement))
            if count_breaks(devices, arrangement[position - 1:position + 1])]
    if marks != real:
        faults.append(f"break lines before devices {marks}, breaks before {real}")
    least = least_breaks(devices)
    if breaks != least:
        faults.append(f"elbow {breaks} breaks, exhaustive search {least}")
    return faults


def listed_misses(path=MISSES):
    found = {}
    if path.is_file():
        for line in path.read_text().splitlines():
            words = line.split(None, 1)
            if words and not words[0].startswith("#"):
                found[words[0]] = words[1] if len(words) > 1 else ""
    return found


def test_every_case_agrees_with_exhaustive_search():
    cases = sorted(CASES.glob("*.case"))
    assert len([case for case in cases if case.name.startswith("row_")]) >= 200
    misses = listed_misses()
    disagree, counts = [], {"euler": 0, "breaks": 0}
    for case in cases:
        rows = parse(case)
        orders, _ = ordered(case)
        assert sorted(orders) == sorted(rows), f"{case.name}: elbow printed rows {sorted(orders)}"
        faults = []
        for row, devices in rows.items():
            assert len(devices) <= 6, f"{case.name}: too many devices for the exhaustive search"
            arrangement, printed, marks = orders[row]
            faults += [f"{row} row: {fault}" for fault in row_faults(devices, arrangement, printed, marks)]
            counts["euler" if least_breaks(devices) == 0 else "breaks"] += 1
        disagree += [f"{case.name}: {fault}" for fault in faults]
    failing = {line.split(":")[0] for line in disagree}
    print(f"order against exhaustive search: {len(cases)} cases, {len(failing)} disagree")
    for name, reason in sorted(misses.items()):
        print(f"listed miss: {name}: {reason}")
    unlisted = [line for line in disagree if line.split(":")[0] not in misses]
    assert not unlisted, "\n".join(unlisted)
    assert counts["euler"] > 0 and counts["breaks"] > 0, f"the cases do not cover both kinds of row: {counts}"


@pytest.mark.parametrize("name, breaks", [("one_device", 0), ("stack_parallel_fingers", 0),
                                          ("stack_parallel_devices", 0), ("even_fingers", 0),
                                          ("no_euler_path", 1), ("disconnected", 1), ("even_path", 1),
                                          ("even_triangle", 1)])
def test_reasoned_cases(name, breaks):
    orders, _ = ordered(CASES / f"{name}.case")
    assert [printed for _, printed, _ in orders.values()] == [breaks]


def test_a_wrong_order_is_caught():
    devices = [("M1", "b", "A", "a", 1), ("M2", "c", "B", "b", 1), ("M3", "d", "C", "b", 1)]
    assert row_faults(devices, [(0, False), (1, False), (2, False)], 1, [2]) == []
    assert row_faults(devices, [(0, False), (1, False), (2, False)], 0, [2]) == ["prints 0 breaks, its order has 1"]
    assert row_faults(devices, [(0, False), (1, False), (2, False)], 1, [1]) == [
        "break lines before devices [1], breaks before [2]"]
    assert row_faults(devices, [(0, False), (1, True), (2, False)], 1, [2]) == [
        "break lines before devices [2], breaks before [1]"]
    assert row_faults(devices, [(0, False), (0, True), (2, False)], 1, [2]) == [
        "the order does not place every device once"]
    assert row_faults(devices, [(1, False), (0, False), (2, True)], 2, [1, 2]) == [
        "elbow 2 breaks, exhaustive search 1"]


def run(tmp_path, text):
    path = tmp_path / "row.case"
    path.write_text(text)
    done = subprocess.run([str(ELBOW), "order", str(path)], capture_output=True, text=True, timeout=60)
    return path, done


HEAD = "# a case\n\n"
GOOD = "device M1 n Y A VGND 1\n"


@pytest.mark.parametrize("text, line, words", [
    (HEAD + GOOD + "device M2 n Y B VGND x\n", 4, "garbled finger count 'x'"),
    (HEAD + GOOD + "device M2 n Y B VGND 0\n", 4, "0 fingers, where a device has 1 to 99"),
    (HEAD + GOOD + "device M2 n Y B VGND 100\n", 4, "100 fingers, where a device has 1 to 99"),
    (HEAD + GOOD + "device M2 n Y B\n", 4, "expected 'device NAME n|p DRAIN GATE SOURCE [FINGERS]'"),
    (HEAD + GOOD + "device M2 q Y B VGND\n", 4, "row must be n or p, not 'q'"),
    (HEAD + GOOD + "device M1 p Y B VPWR\n", 4, "device M1 is named twice"),
    (HEAD + GOOD + "device M2 n Y 3B VGND\n", 4, "bad name '3B'"),
    (HEAD + GOOD + "row n VGND M1 Y\n", 4, "unknown keyword 'row'"),
    (HEAD + "".join(f"device M{i} n a A b\n" for i in range(65)), 67, "the n row is over the limit of 64 devices"),
])
def test_a_bad_line_is_refused_with_its_file_and_line(tmp_path, text, line, words):
    path, done = run(tmp_path, text)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith(f"elbow: {path}:{line}: ")
    assert words in done.stderr


def test_a_case_without_devices_is_refused_with_its_file(tmp_path):
    path, done = run(tmp_path, HEAD)
    assert done.returncode != 0
    assert done.stderr == f"elbow: {path}: no device\n"


@pytest.mark.parametrize("arguments, words", [(["none.case"], "none.case: cannot read the file"), ([], "usage"),
                                              (["a.case", "b.case"], "usage"), (["--all"], "usage")])
def test_a_missing_case_or_argument_is_refused(tmp_path, arguments, words):
    done = subprocess.run([str(ELBOW), "order"] + arguments, capture_output=True, text=True, timeout=60, cwd=tmp_path)
    assert done.returncode != 0
    assert words in done.stderr


def test_limits_are_accepted(tmp_path):
    text = "".join(f"device M{i} n n{i} A n{i + 1}\n" for i in range(64)) + "device P1 p a B b 99\n"
    _, done = run(tmp_path, text)
    assert done.returncode == 0, done.stderr
    assert "n breaks 0" in done.stdout.splitlines()
    assert "p breaks 0" in done.stdout.splitlines()
