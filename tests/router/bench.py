"""Routes every router case with elbow, checks each tree with networkx, and prints cases a second
for each.

Not a timed test: the figures depend on the machine. elbow's figure includes starting one process a
case."""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import test_networkx as cases  # noqa: E402


def main():
    paths = sorted(cases.CASES.glob("*.grid"))
    started = time.perf_counter()
    trees = [cases.routed(path) for path in paths]
    router = time.perf_counter() - started
    started = time.perf_counter()
    for path, (total, joins) in zip(paths, trees):
        graph, pins = cases.parse(path)
        check = cases.two_pin_faults if len(pins) == 2 else cases.tree_faults
        check(graph, pins, total, joins)
    networkx = time.perf_counter() - started
    print(f"bench-router: {len(paths)} cases on {len(os.sched_getaffinity(0))} cores")
    print(f"bench-router: elbow route {len(paths) / router:.1f} cases/s, networkx {len(paths) / networkx:.1f} cases/s, "
          f"ratio {networkx / router:.2f}")


if __name__ == "__main__":
    main()
