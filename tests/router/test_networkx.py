"""The maze router's trees against networkx shortest paths on the same grid and costs.

Equal joins leave a net of three or more pins with no single correct total, so such a net is judged
by its reported joins, each of which must cost the networkx distance from the tree built so far to
the nearest pin not yet joined."""

import subprocess
from pathlib import Path

import networkx as nx
import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/router"
ELBOW = ROOT / "build/tool/elbow"
MISSES = CASES / "misses"
NODE_LIMIT = 1000000


def parse(path):
    """(graph, pins) of a grid case with one net; blocked nodes are left out unless they are pins."""
    width = height = layers = via = None
    blocked, pins, nets = set(), [], 0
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
        elif words[0] == "net":
            nets += 1
        elif words[0] == "pin":
            pins.append(tuple(map(int, words[1:])))
        else:
            raise ValueError(f"{path.name}: unknown keyword {words[0]}")
    assert nets == 1, f"{path.name}: the comparison takes cases of one net"
    graph = nx.Graph()
    nodes = [(layer, x, y) for layer in range(layers) for x in range(width) for y in range(height)
             if (layer, x, y) not in blocked or (layer, x, y) in pins]
    graph.add_nodes_from(nodes)
    for layer, x, y in nodes:
        for other, cost in (((layer, x + 1, y), 1), ((layer, x, y + 1), 1), ((layer + 1, x, y), via)):
            if other in graph:
                graph.add_edge((layer, x, y), other, weight=cost)
    return graph, pins


def routed(path):
    """(total, joins), total None where the net is unroutable; a join is (pin index, cost, path)."""
    done = subprocess.run([str(ELBOW), "route", "--joins", str(path)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    lines = [line.split() for line in done.stdout.splitlines()]
    assert lines, f"{path.name}: no output"
    if lines[0][1:] == ["unroutable"]:
        assert len(lines) == 1, done.stdout
        return None, []
    assert lines[0][1] == "wirelength" and len(lines[0]) == 3, done.stdout
    joins = []
    for words in lines[1:]:
        assert words[1] == "join" and len(words) >= 6, done.stdout
        nodes = [tuple(int(number) for number in word.split(",")) for word in words[4:]]
        assert all(len(node) == 3 for node in nodes), done.stdout
        joins.append((int(words[2]) - 1, int(words[3]), nodes))
    return int(lines[0][2]), joins


def tree_faults(graph, pins, total, joins):
    """What is wrong with a reported tree, by the rule of nearest joins; empty where nothing is."""
    connected = set(nx.node_connected_component(graph, pins[0]))
    if total is None:
        return [] if not set(pins) <= connected else ["unroutable, but networkx joins every pin"]
    if not set(pins) <= connected:
        return ["routed, but networkx finds a pin cut off"]
    if len(joins) != len(pins) - 1:
        return [f"{len(joins)} joins for {len(pins)} pins"]

    faults = []
    tree, joined, edges = {pins[0]}, {0}, []
    for number, (pin, cost, path) in enumerate(joins, 1):
        distances = nx.multi_source_dijkstra_path_length(graph, tree, weight="weight")
        nearest = min(distances[pins[other]] for other in range(len(pins)) if other not in joined)
        if pin in joined or not 0 <= pin < len(pins):
            faults.append(f"join {number} reaches pin {pin + 1}, already joined or unknown")
            break
        if cost != nearest or distances[pins[pin]] != nearest:
            faults.append(f"join {number} costs {cost}, the nearest pin lies {nearest} from the tree")
        if path[0] not in tree or path[-1] != pins[pin] or any(node in tree for node in path[1:]):
            faults.append(f"join {number} does not run from the tree to pin {pin + 1} alone")
        steps = list(zip(path, path[1:]))
        if not all(graph.has_edge(a, b) for a, b in steps):
            faults.append(f"join {number} takes a step that is no free edge of the grid")
            break
        if sum(graph.edges[a, b]["weight"] for a, b in steps) != cost:
            faults.append(f"join {number}: its path does not cost {cost}")
        tree |= set(path)
        joined.add(pin)
        edges += steps

    built = nx.Graph(edges)
    built.add_node(pins[0])
    if not nx.is_tree(built) or not set(pins) <= set(built):
        faults.append("the joins do not make one tree over every pin")
    if total != sum(cost for _, cost, _ in joins) or total != sum(graph.edges[a, b]["weight"] for a, b in edges):
        faults.append(f"total {total} is not the sum of the joins")
    return faults


def two_pin_faults(graph, pins, total, joins):
    try:
        want = nx.dijkstra_path_length(graph, pins[0], pins[1], weight="weight")
    except nx.NetworkXNoPath:
        want = None
    if total != want:
        return [f"router {total}, networkx {want}"]
    return tree_faults(graph, pins, total, joins)


def listed_misses():
    found = {}
    if MISSES.is_file():
        for line in MISSES.read_text().splitlines():
            words = line.split(None, 1)
            if words and not words[0].startswith("#"):
                found[words[0]] = words[1] if len(words) > 1 else ""
    return found


def test_every_case_agrees_with_networkx():
    cases = sorted(CASES.glob("*.grid"))
    assert len([case for case in cases if case.name.startswith("gen_")]) >= 200
    assert len([case for case in cases if case.name.startswith("multi_")]) >= 60
    misses = listed_misses()
    counts = {"two-pin": [0, 0, 0], "multi-pin": [0, 0, 0]}
    disagree = []
    for case in cases:
        graph, pins = parse(case)
        total, joins = routed(case)
        kind = "two-pin" if len(pins) == 2 else "multi-pin"
        faults = (two_pin_faults if kind == "two-pin" else tree_faults)(graph, pins, total, joins)
        counts[kind][0] += 1
        counts[kind][1] += total is None
        counts[kind][2] += bool(faults)
        disagree += [f"{case.name}: {fault}" for fault in faults]
    for kind, (cases_run, unroutable, faulty) in counts.items():
        print(f"router against networkx, {kind} nets: {cases_run} cases, {unroutable} unroutable, {faulty} disagree")
    for name, reason in sorted(misses.items()):
        print(f"listed miss: {name}: {reason}")
    unlisted = [line for line in disagree if line.split(":")[0] not in misses]
    assert not unlisted, "\n".join(unlisted)
    for kind, (_, unroutable, _) in counts.items():
        assert unroutable > 0, f"no {kind} case is blocked, so unroutable is never checked"


@pytest.mark.parametrize("name, length", [("blocked_pin", None), ("via_only", 11), ("equal_paths", 8),
                                          ("touching_obstacle", 11), ("three_pins", 22)])
def test_reasoned_cases(name, length):
    assert routed(CASES / f"{name}.grid")[0] == length


def test_a_later_net_keeps_its_pin():
    done = subprocess.run([str(ELBOW), "route", str(CASES / "nets/pin_of_later_net.grid")], capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n")[:2] == ["a wirelength 6", "b wirelength 1"]


SMALL = "grid 3 3 1\nvia 1\nblock 0 1 1\nnet a\npin 0 0 0\npin 0 1 0\npin 0 2 2\n"
FIRST = (1, 1, [(0, 0, 0), (0, 1, 0)])
SECOND = (2, 3, [(0, 1, 0), (0, 2, 0), (0, 2, 1), (0, 2, 2)])


@pytest.mark.parametrize("total, joins, fault", [
    (4, [FIRST, SECOND], None),
    (5, [(2, 4, [(0, 0, 0), (0, 0, 1), (0, 0, 2), (0, 1, 2), (0, 2, 2)]), (1, 1, FIRST[2])], "costs 4, the nearest"),
    (3, [FIRST, (2, 2, [(0, 1, 0), (0, 2, 0), (0, 2, 1)])], "alone"),
    (4, [FIRST, (2, 3, [(0, 1, 0), (0, 1, 1), (0, 2, 1), (0, 2, 2)])], "no free edge"),
    (3, [FIRST, (2, 2, [(0, 1, 0), (0, 2, 1), (0, 2, 2)])], "no free edge"),
    (1, [FIRST], "1 joins for 3 pins"),
    (5, [FIRST, SECOND], "total 5 is not the sum"),
    (None, [], "unroutable, but networkx joins every pin"),
])
def test_a_wrong_tree_is_caught(tmp_path, total, joins, fault):
    path = tmp_path / "small.grid"
    path.write_text(SMALL)
    graph, pins = parse(path)
    faults = tree_faults(graph, pins, total, joins)
    if fault is None:
        assert faults == []
    else:
        assert any(fault in line for line in faults), faults


def test_a_wrong_two_pin_total_is_caught(tmp_path):
    path = tmp_path / "two.grid"
    path.write_text("grid 3 3 1\nvia 1\nnet a\npin 0 0 0\npin 0 2 2\n")
    graph, pins = parse(path)
    steps = [(0, 0, 0), (0, 1, 0), (0, 2, 0), (0, 2, 1), (0, 2, 2)]
    assert two_pin_faults(graph, pins, 4, [(1, 4, steps)]) == []
    assert two_pin_faults(graph, pins, 5, [(1, 5, steps)]) == ["router 5, networkx 4"]
    assert two_pin_faults(graph, pins, None, []) == ["router None, networkx 4"]


def run(tmp_path, text):
    path = tmp_path / "case.grid"
    path.write_text(text)
    done = subprocess.run([str(ELBOW), "route", str(path)], capture_output=True, text=True, timeout=60)
    return path, done


# each case opens with a comment and a blank line, so a line count that skips either is caught
HEAD = "# a case\n\n"
PINS = "net a\npin 0 0 0\npin 0 3 3\n"


@pytest.mark.parametrize("text, line, words", [
    (HEAD + "grid 4 4 2\nvia 2\nnet a\npin 0 0 0\npin 0 3 x\n", 7, "garbled number 'x'"),
    (HEAD + "grid 4 4 2\nvia 2\ngrid 4 4 2\n" + PINS, 5, "expected one 'grid W H LAYERS'"),
    (HEAD + "grid 4 4\nvia 2\n" + PINS, 3, "expected one 'grid W H LAYERS'"),
    (HEAD + "grid 4 0 2\nvia 2\n" + PINS, 3, "positive width"),
    (HEAD + "grid 4 4 2\nvia 2\nvia 2\n" + PINS, 5, "expected one 'via COST'"),
    (HEAD + "grid 4 4 2\nvia 0\n" + PINS, 4, "positive cost"),
    (HEAD + "grid 4 4 2\nvia 2\nblock 0 1\n" + PINS, 5, "expected 'block LAYER X Y [X2 Y2]'"),
    (HEAD + "grid 4 4 2\nvia 2\nblock 0 1 1 4 1\n" + PINS, 5, "a block outside the grid or upside down"),
    (HEAD + "grid 4 4 2\nvia 2\nblock 0 2 2 1 1\n" + PINS, 5, "a block outside the grid or upside down"),
    (HEAD + "grid 4 4 2\nvia 2\nnet\npin 0 0 0\n", 5, "expected 'net NAME'"),
    (HEAD + "grid 4 4 2\nvia 2\nnet a\npin 0 0\n", 6, "expected 'pin LAYER X Y'"),
    (HEAD + "grid 4 4 2\nvia 2\npin 0 0 0\n" + PINS, 5, "a pin before any net"),
    (HEAD + "grid 4 4 2\nvia 2\nwire 0 0 0\n" + PINS, 5, "unknown keyword 'wire'"),
    (HEAD + "grid 4 4 2\nvia 2\nnet a\npin 0 0 0\n" + PINS, 5, "net a has fewer than two pins"),
    (HEAD + "grid 4 4 2\nvia 2\nnet a\npin 0 0 0\npin 0 9 9\n", 7, "a pin of a lies outside the grid"),
    (HEAD + "grid 4 4 2\nvia 2\nnet a\npin 0 0 0\npin 0 3 3\npin 0 0 0\n", 8,
     "net a names pin 0 0 0 again, first on line 6"),
    (HEAD + "grid 9901 101 1\nvia 2\n" + PINS, 3, f"over the limit of {NODE_LIMIT} nodes"),
    (HEAD + "grid 46341 46341 1\nvia 2\n" + PINS, 3, f"over the limit of {NODE_LIMIT} nodes"),
    (HEAD + "grid 999999 999999 9\nvia 2\n" + PINS, 3, f"over the limit of {NODE_LIMIT} nodes"),
])
def test_a_bad_line_is_refused_with_its_file_and_line(tmp_path, text, line, words):
    path, done = run(tmp_path, text)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith(f"elbow: {path}:{line}: ")
    assert words in done.stderr


@pytest.mark.parametrize("text, words", [(HEAD + "via 2\n" + PINS, "no 'grid' line"),
                                         (HEAD + "grid 4 4 2\n" + PINS, "no 'via' line"),
                                         (HEAD + "grid 4 4 2\nvia 2\n", "no net")])
def test_a_case_missing_a_line_is_refused_with_its_file(tmp_path, text, words):
    path, done = run(tmp_path, text)
    assert done.returncode != 0
    assert done.stderr == f"elbow: {path}: {words}\n"


@pytest.mark.parametrize("arguments, words", [(["none.grid"], "none.grid: cannot read the file"),
                                              (["--joins", "none.grid"], "none.grid: cannot read the file"),
                                              ([], "usage"), (["--joins"], "usage"), (["--tree", "case.grid"], "usage")])
def test_a_missing_case_or_argument_is_refused(tmp_path, arguments, words):
    done = subprocess.run([str(ELBOW), "route"] + arguments, capture_output=True, text=True, timeout=60, cwd=tmp_path)
    assert done.returncode != 0
    assert words in done.stderr


@pytest.mark.parametrize("grid, via, far, length", [("1000 1000 1", 1, "0 999 999", 1998),
                                                     ("100 100 100", 999999, "99 99 99", 99 * 999999 + 198)])
def test_a_grid_at_the_node_limit_is_routed(tmp_path, grid, via, far, length):
    path, done = run(tmp_path, f"grid {grid}\nvia {via}\nnet a\npin 0 0 0\npin {far}\n")
    assert done.returncode == 0, done.stderr
    assert done.stdout == f"a wirelength {length}\n"
