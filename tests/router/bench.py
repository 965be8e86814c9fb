"""Routes every router case with elbow and with networkx, and prints cases a second for each.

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
    for path in paths:
        cases.routed(path)
    router = time.perf_counter() - started
    started = time.perf_counter()
    for path in paths:
        graph, pins = cases.parse(path)
        cases.expected(graph, pins)
    networkx = time.perf_counter() - started
    print(f"bench-router: {len(paths)} cases on {len(os.sched_getaffinity(0))} cores")
    print(f"bench-router: elbow route {len(paths) / router:.1f} cases/s, networkx {len(paths) / networkx:.1f} cases/s, "
          f"ratio {networkx / router:.2f}")


if __name__ == "__main__":
    main()
