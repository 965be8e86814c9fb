"""Runs every bench at the sign-off corners tt and ss twice, once with the model cards that the cells
use (char/models.py) and once with the whole section of the kit's library, and compares every figure
that the decks and their post scripts print."""

import argparse
import concurrent.futures
import re
import sys
import time
from pathlib import Path

from benches import margins

POINTS = (margins.Point("tt", 25.0, 1.80), margins.Point("ss", 100.0, 1.60))


def differences(subset, whole):
    """Names whose printed figures differ between the two runs, or that only one of them printed."""
    found = []
    for name in sorted(set(subset) | set(whole)):
        if name not in subset or name not in whole:
            found.append(f"{name} printed by one run only")
        elif subset[name] != whole[name]:
            found.append(f"{name} {subset[name]:.10g} against {whole[name]:.10g}")
    return found


def without_analyses(deck_text):
    """The deck with its control block and analysis lines taken out, so that ngspice only loads it."""
    kept, inside = [], False
    for line in deck_text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif not inside and word not in (".tran", ".op", ".dc", ".ac", ".meas", ".measure"):
            kept.append(line)
    if inside:
        raise margins.MarginError("a .control block without its .endc")
    return "\n".join(kept) + "\n"


def loaded(log):
    """Whether ngspice read the deck and stopped only because it holds no analysis."""
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    return errors == ["Error: incomplete or empty netlist"] and "no simulations run!" in log


def load_times(benches, netlists, work, repeats=3):
    """{(bench, whole): least seconds over `repeats` runs} of loading each deck at tt."""
    found = {}
    for name, bench in benches.items():
        for full in (False, True):
            deck = without_analyses(margins.compose(Path(bench["deck"]).read_text(), POINTS[0], netlists, full))
            seconds = []
            for repeat in range(repeats):
                start = time.monotonic()
                done = margins.batch(deck, work / "loads" / name / f"{'whole' if full else 'subset'}_{repeat}")
                seconds.append(time.monotonic() - start)
                if not loaded(done.stdout + done.stderr):
                    raise margins.MarginError(f"{name}: the deck did not load; see {work / 'loads' / name}")
            found[(name, full)] = min(seconds)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/elbow8.toml")
    parser.add_argument("--work", default="build/model-subset")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", action="append", help="benches to run (all by default)")
    parser.add_argument("--loads", action="store_true", help="only time the loading of each deck, one at a time")
    arguments = parser.parse_args(argv)

    benches, netlists, _ = margins.read_config(arguments.config)
    if arguments.only:
        benches = {name: bench for name, bench in benches.items() if name in arguments.only}
    work = Path(arguments.work)
    if arguments.loads:
        found = load_times(benches, netlists, work)
        for name in benches:
            print(f"{name}: loads in {found[(name, False)]:.2f} s with the cells' models, "
                  f"{found[(name, True)]:.2f} s with the whole section")
        return 0

    def one(job):
        name, point, full = job
        folder = work / name / point.section / ("whole" if full else "subset")
        start = time.monotonic()
        figures = margins.run_bench(benches[name], point, netlists, folder, Path(arguments.config).stem, full)
        return figures, time.monotonic() - start

    jobs = [(name, point, full) for name in benches for point in POINTS for full in (False, True)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        done = dict(zip(jobs, pool.map(one, jobs)))

    failed = False
    for name in benches:
        for point in POINTS:
            (subset, subset_s), (whole, whole_s) = done[(name, point, False)], done[(name, point, True)]
            found = differences(subset, whole)
            failed = failed or bool(found) or not subset
            print(f"{name} at {point.label()}: {len(subset)} figures, {len(found)} differ; "
                  f"{subset_s:.0f} s with the cells' models, {whole_s:.0f} s with the whole section"
                  + "".join(f"\n  {text}" for text in found))
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except margins.MarginError as error:
        print(f"model-subset: {error}", file=sys.stderr)
        sys.exit(1)
