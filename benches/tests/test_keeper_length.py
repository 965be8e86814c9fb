"""The keeper's current falls with L at the chosen length in every model section: the ss section of
pfet_01v8_hvt is broken between L 0.36 and 0.6 um, where a longer keeper gets stronger."""

import concurrent.futures
import re
from pathlib import Path

import pytest

from benches import margins

ROOT = Path(__file__).resolve().parents[2]


def keeper_lengths():
    found = set()
    for path in sorted((ROOT / "cells").glob("awp_*.cdl")):
        for line in path.read_text().splitlines():
            if line.startswith("XK"):
                match = re.search(r"sky130_fd_pr__pfet_01v8_hvt w=([\d.]+) l=([\d.]+)", line)
                assert match, f"{path.name}: a keeper line that cannot be read: {line}"
                found.add((float(match.group(1)), float(match.group(2))))
    return found


def currents(section, temp, vdd, width, lengths, folder):
    lines = ["* keeper current against length", margins.header(margins.Point(section, temp, vdd)).rstrip(),
             f"vs s 0 {vdd}"]
    for k, length in enumerate(lengths):
        lines += [f"vd{k} d{k} 0 0", f"x{k} d{k} 0 s s sky130_fd_pr__pfet_01v8_hvt w={width} l={length}"]
    lines += [".op", ".control", "run"]
    lines += [f"let i{k} = abs(vd{k}#branch)\necho i{k} = $&i{k}" for k in range(len(lengths))]
    lines += [".endc", ".end"]
    done = margins.batch("\n".join(lines) + "\n", folder)
    figures = margins.parse_figures(done.stdout)
    assert done.returncode == 0, done.stdout[-500:] + done.stderr[-500:]
    return [figures[f"i{k}"] for k in range(len(lengths))]


def test_keeper_current_falls_with_length_in_every_section(tmp_path):
    (width, length), = keeper_lengths()
    lengths = [round(length - 0.05, 3), length, round(length + 0.05, 3)]
    jobs = [(section, temp, vdd) for section in margins.SECTIONS for temp, vdd in ((100.0, 1.6), (-40.0, 1.95))]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        found = dict(zip(jobs, pool.map(lambda job: currents(*job, width, lengths,
                                                             tmp_path / f"{job[0]}_{job[1]:g}"), jobs)))
    for job, (shorter, chosen, longer) in found.items():
        assert shorter > chosen > longer > 0, f"{job}: {shorter:.3e}, {chosen:.3e}, {longer:.3e} A"


def test_the_broken_range_is_seen_where_the_review_found_it(tmp_path):
    # the check above would pass a keeper at L 0.40 um only if it read the ss section wrongly
    shorter, broken = currents("ss", 100.0, 1.6, 0.42, [0.35, 0.40], tmp_path / "broken")
    assert broken > shorter
