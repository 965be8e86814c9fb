"""Waveforms that a bench wrote with wrdata, and the edges, widths and windows read from them."""

import math
import os
from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


def load(path, until=None):
    """{name: array} of a wrdata file written with wr_singlescale and wr_vecnames; 'time' is the scale.
    until: the stop time of the run in s, which the file must reach, so that an aborted run fails."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: the bench wrote no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two time points")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveError(f"{path}: the first line does not name the vectors")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise WaveError(f"{path}:{number}: {len(words)} values for {len(names)} vectors")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: a garbled value") from error
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise WaveError(f"{path}: time does not increase")
    if until is not None and table[-1, 0] < until * (1 - 1e-6):
        raise WaveError(f"{path}: the run stopped at {table[-1, 0]:.4g} s, before {until:.4g} s")
    return {name: table[:, k] for k, name in enumerate(names)}


def crossings(time, values, level, rising):
    """Times at which `values` crosses `level` upwards (rising) or downwards, interpolated."""
    above = values > level
    if rising:
        steps = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
    found = []
    for k in steps:
        v0, v1 = values[k], values[k + 1]
        share = (level - v0) / (v1 - v0)
        found.append(time[k] + share * (time[k + 1] - time[k]))
    return found


def pulses(time, values, level):
    """(start, end) of every pulse above `level`; a pulse still high at the end has end None."""
    rises = crossings(time, values, level, True)
    falls = crossings(time, values, level, False)
    found = []
    for start in rises:
        end = next((fall for fall in falls if fall > start), None)
        found.append((start, end))
    return found


def window(time, values, start, end):
    """The values with start <= time <= end."""
    chosen = (time >= start) & (time <= end)
    if not np.any(chosen):
        raise WaveError(f"no time point between {start:g} and {end:g}")
    return values[chosen]


def integral(time, values, mask=None):
    """Trapezoid integral of `values`, over the steps where `mask` holds at both ends."""
    if mask is None:
        mask = np.ones(len(time), dtype=bool)
    both = mask[:-1] & mask[1:]
    return float(np.sum(((values[:-1] + values[1:]) / 2 * np.diff(time))[both]))


def bench_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set")
    return Path(folder)


def number(name, kind):
    text = os.environ.get(name)
    try:
        value = float(text)
    except (TypeError, ValueError) as error:
        raise WaveError(f"{name} is '{text}', not a {kind}") from error
    if not math.isfinite(value):
        raise WaveError(f"{name} is '{text}', not a {kind}")
    return value


def bench_vdd():
    return number("SIGNOFF_VDD", "voltage")


def bench_temp():
    return number("SIGNOFF_TEMP", "temperature")


def bench_process():
    process = os.environ.get("SIGNOFF_PROCESS")
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise WaveError(f"SIGNOFF_PROCESS is '{process}', not a model section")
    return process
