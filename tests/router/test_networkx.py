"""The maze router's wirelength against a networkx shortest path on the same grid and costs."""

import subprocess
from pathlib import Path

import networkx as nx
import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/router"
ELBOW = ROOT / "build/tool/elbow"
MISSES = CASES / "misses"


def parse(path):
    """(graph, pins) of a grid case with one net; blocked nodes are left out unless they are pins."""
    width = height = layers = via = None
    blocked, pins = set(), []
    for line in path.read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "grid":
            width, height, layers = map(int, words[1:])
        elif words[0] == "via":
            via = int(words[1])
        elif words[0] == "block":
            numbers = list(map(int, words[1:]))
            layer, x1, y1 = numbers[:3]
            x2, y2 = (numbers[3], numbers[4]) if len(numbers) == 5 else (x1, y1)
            blocked |= {(layer, x, y) for x in range(x1, x2 + 1) for y in range(y1, y2 + 1)}
        elif words[0] == "pin":
            pins.append(tuple(map(int, words[1:])))
    graph = nx.Graph()
    nodes = [(layer, x, y) for layer in range(layers) for x in range(width) for y in range(height)
             if (layer, x, y) not in blocked or (layer, x, y) in pins]
    graph.add_nodes_from(nodes)
    for layer, x, y in nodes:
        for other, cost in (((layer, x + 1, y), 1), ((layer, x, y + 1), 1), ((layer + 1, x, y), via)):
            if other in graph:
                graph.add_edge((layer, x, y), other, weight=cost)
    return graph, pins


def expected(graph, pins):
    """Grown from the first pin, one pin at a time, nearest first; None where a pin is not reached."""
    tree = {pins[0]}
    remaining = set(pins[1:])
    total = 0
    while remaining:
        distances, paths = nx.multi_source_dijkstra(graph, tree, weight="weight")
        reachable = [pin for pin in remaining if pin in distances]
        if not reachable:
            return None
        nearest = min(reachable, key=lambda pin: (distances[pin], pin))
        total += distances[nearest]
        tree |= set(paths[nearest])
        remaining.discard(nearest)
    return total


def routed(path):
    done = subprocess.run([str(ELBOW), "route", str(path)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    words = done.stdout.split()
    if words[1:] == ["unroutable"]:
        return None
    assert words[1] == "wirelength", done.stdout
    return int(words[2])


def listed_misses():
    found = {}
    if MISSES.is_file():
        for line in MISSES.read_text().splitlines():
            words = line.split(None, 1)
            if words and not words[0].startswith("#"):
                found[words[0]] = words[1] if len(words) > 1 else ""
    return found


def test_every_case_equals_networkx():
    cases = sorted(CASES.glob("*.grid"))
    assert len([case for case in cases if case.name.startswith("gen_")]) >= 200
    misses = listed_misses()
    disagree, unroutable = [], 0
    for case in cases:
        graph, pins = parse(case)
        want, got = expected(graph, pins), routed(case)
        unroutable += want is None
        if want != got:
            disagree.append(f"{case.name}: router {got}, networkx {want}")
    unlisted = [line for line in disagree if line.split(":")[0] not in misses]
    print(f"router against networkx: {len(cases)} cases, {unroutable} unroutable, {len(disagree)} disagree")
    for name, reason in sorted(misses.items()):
        print(f"listed miss: {name}: {reason}")
    assert not unlisted, "\n".join(unlisted)
    assert unroutable > 0, "no generated case is blocked, so unroutable is never checked"


@pytest.mark.parametrize("name, length", [("blocked_pin", None), ("via_only", 11), ("equal_paths", 8),
                                          ("touching_obstacle", 11), ("three_pins", 22)])
def test_reasoned_cases(name, length):
    assert routed(CASES / f"{name}.grid") == length


@pytest.mark.parametrize("text, words", [("grid 4 4 2\nvia 2\nnet a\npin 0 0 0\npin 0 3 x\n", "garbled number"),
                                         ("grid 4 4 2\nnet a\npin 0 0 0\npin 0 3 3\n", "'grid' and 'via'"),
                                         ("grid 4 4 2\nvia 2\nwire 0 0 0\n", "unknown keyword"),
                                         ("grid 4 4 2\nvia 2\nnet a\npin 0 0 0\npin 0 9 9\n", "outside")])
def test_a_garbled_case_fails(tmp_path, text, words):
    path = tmp_path / "bad.grid"
    path.write_text(text)
    done = subprocess.run([str(ELBOW), "route", str(path)], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert words in done.stderr
