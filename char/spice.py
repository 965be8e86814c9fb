"""ngspice decks of the characteriser, their runs and the figures they print."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from char import models as kit


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
THREADS = re.compile(r"num_threads\s*=\s*(\S+)", re.I)
RESULT = re.compile(r"^@ (\S+) (\S+) (\S*)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def subckt_ports(netlist, cell):
    """The port order of CELL in an extracted netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise SpiceError(f"{path}: no extracted netlist (run signoff extract)")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise SpiceError(f"{path}: no .subckt {cell}")


def models(corner):
    """The model cards of the corner's section that the cells use (char/models.py)."""
    try:
        return "\n".join(kit.section_lines(corner.process))
    except kit.ModelError as error:
        raise SpiceError(str(error)) from error


def parse_results(text, expected):
    """Figures from lines '@ KEY NAME VALUE'. Every expected (KEY, NAME) must be there, once, as a number."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("@"):
            continue
        match = RESULT.match(line)
        if not match:
            raise SpiceError(f"line {number}: cannot read '{line}'")
        key, name, value = match.groups()
        if not NUMBER.match(value):
            raise SpiceError(f"line {number}: {key} {name} is '{value}', not a number (a failed measure)")
        if (key, name) in found:
            raise SpiceError(f"line {number}: {key} {name} printed twice")
        found[(key, name)] = float(value)
    missing = [pair for pair in expected if pair not in found]
    if missing:
        key, name = missing[0]
        raise SpiceError(f"{len(missing)} figures missing, the first {key} {name}")
    extra = [pair for pair in found if pair not in set(expected)]
    if extra:
        raise SpiceError(f"unexpected figure {extra[0][0]} {extra[0][1]}")
    return found


def batch(deck, folder, timeout=None):
    """Runs one deck with ngspice in batch mode, in its own folder and on one thread, and returns the
    finished process. A deck that asks for more threads is refused."""
    asked = [count for count in THREADS.findall(deck) if count != "1"]
    if asked:
        raise SpiceError(f"{folder}: the deck asks for {asked[0]} threads; every ngspice run has one")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    try:
        return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{folder}: ngspice ran past {timeout} s") from error


def run(deck, folder, expected, timeout=3600):
    """Runs one deck in its own folder with one thread, and returns its figures."""
    folder = Path(folder)
    done = batch(deck, folder, timeout)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited with {done.returncode}; see ngspice.log")
    try:
        return parse_results(done.stdout, expected)
    except SpiceError as error:
        raise SpiceError(f"{folder}: {error}") from error
