"""Measures candidate gate circuits on schematics with the project's margin benches and two decks of
its own, and writes studies/gate/table.rst and studies/gate/figures.csv."""

import argparse
import concurrent.futures
import hashlib
import math
import re
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from benches import margins
from benches.post import skew, spacing, waves
from studies.gate import generate

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
TEMPLATE = "elbow8"
RATIOED_COMMIT = "89573e2"

# the chosen row runs last, so that it reads cells/*.cdl as late as possible. full_dual is written
# and compared with the chosen schematics device by device, not run, because they are the same circuit
CANDIDATES = ("ratioed", "larger_stack", "a_rails", "chosen")
TYPICAL = margins.Point("tt", 25.0, 1.80)
SECTIONS = (margins.Point("ss", 100.0, 1.60), margins.Point("fs", -40.0, 1.95),
            margins.Point("sf", -40.0, 1.60), margins.Point("sf", 100.0, 1.95))

# project benches, longest first, each run at tt and in the four sections
BENCHES = ("keeper", "pulse", "spacing", "skew", "held", "restore")
POSTS = {"pulse": "python3 -m benches.post.pulse", "skew": "python3 -m benches.post.skew"}
OWN_DECKS = ("capacitance", "evaluate")

RAILS = {"buf": ("a_t", "a_f"), "and2": ("a_t", "a_f", "b_t", "b_f"), "xor2": ("a_t", "a_f", "b_t", "b_f")}
CHAINS = ("g", "h", "u", "k", "w")


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    """A measured value, or a bound where the circuit gave none (value then ranks it as the worst)."""
    value: float
    text: str


def number(value, digits):
    if not math.isfinite(value):
        raise CompareError(f"a figure of {value}")
    return Figure(value, f"{value:.{digits}f}")


# figures read from the runs

def growth(figures):
    """Growth of the pulse width a level, in %; lost where a one-cell chain loses its token."""
    if any(f"{chain}_width_ps" not in figures for chain in CHAINS):
        return Figure(math.inf, "lost")
    return number(figures["growth_pct"], 1)


def skew_tolerance(figures):
    """Largest skew that keeps the token, in ps; a bound at either end of the bench's grid."""
    largest = figures["skew_ps"]
    if largest == 0:
        return Figure(0.0, f"< {min(skew.GRID_PS)}")
    if largest == max(skew.GRID_PS):
        return Figure(largest, f"≥ {largest:g}")
    return number(largest, 0)


def least_spacing(passed):
    """Least spacing in ns from which every wider one passes, or None where the widest fails too."""
    widest = max(spacing.GRID_PS)
    if widest not in passed:
        raise waves.WaveError(f"no result at {widest} ps")
    if not passed[widest]:
        return None
    return spacing.least_spacing(passed)


def spacing_figures(folder, point):
    """Least spacing and crowbar share from the spacing bench's waveforms.

    The bench's post script stops where no spacing of its grid separates the tokens, so its own
    functions are called here instead, and that case is written as a bound."""
    stated = spacing.stated_spacing(point.section, point.temp, point.vdd)
    passed, at_stated = spacing.results(Path(folder), point.vdd, stated)
    least = least_spacing(spacing.all_chains(passed))
    found = Figure(math.inf, f"> {max(spacing.GRID_PS) / 1000:g}") if least is None else number(least, 3)
    return {"spacing_ns": found, "crowbar_pct": number(at_stated["crowbar_pct"], 1)}


def capacitances(figures):
    found = {}
    for cell, rails in RAILS.items():
        for rail in rails:
            name = f"{cell}_{rail}_ff"
            if name not in figures:
                raise CompareError(f"the capacitance deck printed no {name}")
            if figures[name] <= 0:
                raise CompareError(f"{name} = {figures[name]:g}: no charge flowed into the rail")
            found[name] = number(figures[name], 2)
    return found


def evaluate_delays(figures):
    found = {}
    for cell in RAILS:
        name = f"{cell}_evaluate_ps"
        if name not in figures:
            raise CompareError(f"the evaluate deck printed no {name}")
        found[name] = number(figures[name], 1)
    return found


def bench_figures(bench, figures, folder, point):
    """The table's figures of one bench run."""
    def need(name):
        if name not in figures:
            raise CompareError(f"{bench} printed no {name}")
        return figures[name]

    if bench == "pulse":
        need("growth_pct")
        return {"growth_pct": growth(figures)}
    if bench == "spacing":
        return spacing_figures(folder, point)
    if bench == "skew":
        need("skew_ps")
        return {"skew_ps": skew_tolerance(figures)}
    if bench == "restore":
        return {"excess_ps": number(need("excess_ps"), 1)}
    if bench == "held":
        return {"current_ua": Figure(need("current_ua"), f"{need('current_ua'):.3g}"),
                "held_d_pct": number(need("d_pct"), 2)}
    if bench == "keeper":
        return {"margin_pct": number(need("margin_pct"), 1)}
    if bench == "capacitance":
        return capacitances(figures)
    if bench == "evaluate":
        return evaluate_delays(figures)
    raise CompareError(f"no figures are read from the {bench} bench")


# keeper codes without a precharge

NOT_MEASURED = Figure(math.nan, "not measured")
MEASURE_FAILED = re.compile(r"^Error: measure\s+(\w+)\s+find\(AT\) : out of interval\s*$")
NOISE_MEASURE = re.compile(r"^\.meas\s+tran\s+(\w+)\s+find\s+v\(n\)\s+when\s+v\((\w+)\)", re.I)
LEVELS = {"hi": True, "lo": False, "n": False}


def precharges(text, cell, rail, levels):
    """Whether the pfets of one rail join D to VPWR with R low and the inputs at these levels."""
    levels = {**levels, f"R_{rail}": False}
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for words in devices(text, cell):
        drain, gate, source, model = words[1], words[2], words[3], words[5]
        if "pfet" in model and gate in levels and not levels[gate]:
            parent[root(drain)] = root(source)
    return root(f"D_{rail}") == root("VPWR")


def keeper_without_precharge(folder, deck_text, schematics):
    """Names of the keeper bench's failed measures, where each belongs to a code at which the
    candidate cannot precharge the measured rail; None where any failure has another cause.

    The bench holds its inputs from the start and precharges D with R alone, which a pull-up
    conditioned on a held-high input cannot do, so such a code has no keeper margin to read."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise CompareError(f"{log}: no such file")
    failed = set()
    for line in log.read_text().splitlines():
        if not line.lstrip().startswith("Error") and "too small" not in line:
            continue
        match = MEASURE_FAILED.match(line.strip())
        if not match:
            return None
        failed.add(match.group(1))
    if not failed:
        return None

    outputs = {}
    for line in deck_text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x") or not words[-1].startswith(f"{TEMPLATE}__"):
            continue
        cell = words[-1][len(TEMPLATE) + 2:]
        if cell not in generate.PORTS:
            continue
        ports = generate.PORTS[cell].split()
        nets = dict(zip(ports, words[1:]))
        for rail in ("T", "F"):
            outputs[nets[f"X_{rail}"]] = (cell, rail, nets)
    measured = {match.group(1): match.group(2) for match in map(NOISE_MEASURE.match, deck_text.splitlines()) if match}

    texts = {Path(path).stem: Path(path).read_text() for path in schematics}
    for name in failed:
        if name not in measured or measured[name] not in outputs:
            return None
        cell, rail, nets = outputs[measured[name]]
        levels = {port: LEVELS[net] for port, net in nets.items() if port[0] in "AB" and net in LEVELS}
        if len(levels) != len([port for port in nets if port[0] in "AB"]):
            return None
        if precharges(texts[cell], cell, rail, levels):
            return None
    return sorted(failed)


# worst of the sections

def worst(figures, sense):
    """The worst of figures: sense 'max' (greatest), 'min' (least) or 'far' (farthest from zero).
    The first of equal figures is kept, and figures not measured count only where none was."""
    if not figures:
        raise CompareError("no figures to pick the worst from")
    measured = [figure for figure in figures if not math.isnan(figure.value)] or figures
    key = {"max": lambda figure: figure.value, "min": lambda figure: -figure.value,
           "far": lambda figure: abs(figure.value)}[sense]
    chosen = measured[0]
    for figure in measured[1:]:
        if key(figure) > key(chosen):
            chosen = figure
    return chosen


# figures read at tt and in the four sections: their bench and the sense of their worst
SWEPT = {
    "growth_pct": ("pulse", "far"),
    "excess_ps": ("restore", "max"),
    "skew_ps": ("skew", "min"),
    "spacing_ns": ("spacing", "max"),
    "current_ua": ("held", "max"),
    "held_d_pct": ("held", "max"),
    "crowbar_pct": ("spacing", "max"),
    "margin_pct": ("keeper", "min"),
}


# schematics

WIDTH = re.compile(r"\bw=([0-9.]+(?:[eE][-+]?\d+)?)\b")


def devices(text, cell):
    """Device lines of one subcircuit of a CDL text."""
    lines, inside, found = [], False, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == f"{TEMPLATE}__{cell}"
            found = found or inside
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "Xx":
            lines.append(words)
    if not found:
        raise CompareError(f"no subcircuit {TEMPLATE}__{cell}")
    if not lines:
        raise CompareError(f"{TEMPLATE}__{cell} holds no devices")
    return lines


def multiplier(words, cell):
    """Devices that one instance stands for: its m, which a written mult must equal (the kit's models
    scale mismatch by mult), or 1 where it has neither."""
    found = {}
    for word in words:
        key = word.lower().split("=", 1)[0]
        if key in ("m", "mult"):
            value = word.split("=", 1)[1]
            if not value.isdigit() or int(value) < 1:
                raise CompareError(f"{TEMPLATE}__{cell}: a count that is not a whole number in '{' '.join(words)}'")
            found[key] = int(value)
    if "mult" in found and found.get("m") != found["mult"]:
        raise CompareError(f"{TEMPLATE}__{cell}: m and mult differ in '{' '.join(words)}'")
    return found.get("m", 1)


def gate_width(text, cell):
    """Sum of W over the devices of one cell, each instance counted m times, in um."""
    total = 0.0
    for words in devices(text, cell):
        widths = [WIDTH.fullmatch(word) for word in words if word.lower().startswith("w=")]
        if len(widths) != 1 or widths[0] is None:
            raise CompareError(f"{TEMPLATE}__{cell}: no width in '{' '.join(words)}'")
        total += float(widths[0].group(1)) * multiplier(words, cell)
    return total


def counted_devices(text, cell):
    """{nets, model and size: count} of the devices of one cell, names aside; an instance of m
    fingers counts m times."""
    found = {}
    for words in devices(text, cell):
        key = tuple(word for word in words[1:] if word.lower().split("=", 1)[0] not in ("m", "mult"))
        found[key] = found.get(key, 0) + multiplier(words, cell)
    return found


def same_devices(first, second, cell):
    """Whether two schematics of a cell hold the same devices on the same nets, names aside."""
    return counted_devices(first, cell) == counted_devices(second, cell)


def sizes_summary(text, cell):
    """Stack fingers, pull-up and keeper of each rail of one cell, as read from its schematic."""
    parts = []
    for rail in ("T", "F"):
        precharge = keeper = None
        data = 0
        stack = sum(multiplier(words, cell) for words in devices(text, cell) if words[0].upper().startswith(f"XE{rail}_"))
        for words in devices(text, cell):
            size = " ".join(word for word in words if word.lower().startswith(("w=", "l=")))
            if words[0].upper() == f"XP{rail}":
                precharge = size
            elif words[0].upper() == f"XK{rail}":
                keeper = size
            elif words[0].upper().startswith("XU") and words[0].upper().endswith(f"_{rail}"):
                data += 1
        if precharge is None or keeper is None:
            raise CompareError(f"{TEMPLATE}__{cell}: rail {rail} has no precharge or keeper")
        parts.append(f"{rail}: {stack} fingers, reset pfet {precharge}, {data} data pfets, keeper {keeper}")
    return "; ".join(parts)


# candidates and decks

def deck_snapshot(work):
    """Copies of the bench decks for this run, so that an edit during the run does not mix versions."""
    folder = Path(work) / "decks"
    folder.mkdir(parents=True, exist_ok=True)
    sources = {}
    for bench in BENCHES:
        built = ROOT / "build" / "benches" / TEMPLATE / f"{bench}.sp"
        if built.is_file():
            text, sources[bench] = built.read_text(), str(built.relative_to(ROOT))
        else:
            source = ROOT / "benches" / f"{bench}.sp"
            if not source.is_file():
                raise CompareError(f"{source}: no such deck")
            text = source.read_text().replace("TEMPLATE__", f"{TEMPLATE}__")
            sources[bench] = f"benches/{bench}.sp with TEMPLATE__ filled in"
        (folder / f"{bench}.sp").write_text(text)
    for deck in OWN_DECKS:
        shutil.copyfile(HERE / f"{deck}.sp", folder / f"{deck}.sp")
        sources[deck] = f"studies/gate/{deck}.sp"
    return folder, sources


def git(*arguments):
    done = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True)
    if done.returncode != 0:
        raise CompareError(f"git {' '.join(arguments)}: {done.stderr.strip()}")
    return done.stdout


def prepare(candidate, work):
    """Writes the candidate's three schematics into the work folder and returns their paths."""
    folder = Path(work) / "candidates" / candidate
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if candidate == "ratioed":
        for cell in generate.CELLS:
            (folder / f"{cell}.cdl").write_text(git("show", f"{RATIOED_COMMIT}:cells/{cell}.cdl"))
    elif candidate == "chosen":
        for cell in generate.CELLS:
            shutil.copyfile(ROOT / "cells" / f"{cell}.cdl", folder / f"{cell}.cdl")
    else:
        sizes, pull_up = generate.candidates()[candidate]
        generate.write(folder, candidate, sizes, pull_up)
    return [folder / f"{cell}.cdl" for cell in generate.CELLS]


def jobs_in_order():
    jobs = []
    for candidate in CANDIDATES:
        for bench in BENCHES:
            for point in (TYPICAL,) + SECTIONS:
                jobs.append((candidate, bench, point))
        for deck in OWN_DECKS:
            jobs.append((candidate, deck, TYPICAL))
    return jobs


def run_all(work, jobs_at_once, log=sys.stderr):
    """{(candidate, bench, point): figures}, and the schematics and deck sources read."""
    work = Path(work)
    decks, sources = deck_snapshot(work)
    netlists, lock = {}, threading.Lock()

    def schematics(candidate):
        with lock:
            if candidate not in netlists:
                netlists[candidate] = prepare(candidate, work)
            return netlists[candidate]

    def one(job):
        candidate, bench, point = job
        folder = work / "runs" / candidate / bench / point.label().replace(" ", "_")
        if folder.exists():
            shutil.rmtree(folder)
        entry = {"deck": str(decks / f"{bench}.sp")}
        if bench in POSTS:
            entry["post"] = POSTS[bench]
        start = time.monotonic()
        try:
            figures = margins.run_bench(entry, point, schematics(candidate), folder, TEMPLATE)
            found = bench_figures(bench, figures, folder, point)
        except margins.MarginError:
            if bench != "keeper":
                raise
            codes = keeper_without_precharge(folder, (decks / f"{bench}.sp").read_text(), schematics(candidate))
            if codes is None:
                raise
            found = {"margin_pct": NOT_MEASURED, "unprecharged": " ".join(codes)}
        print(f"{candidate} {bench} {point.label()}: {time.monotonic() - start:.0f} s", file=log, flush=True)
        return found

    jobs = jobs_in_order()
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs_at_once) as pool:
        futures = {pool.submit(one, job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            candidate, bench, point = futures[future]
            try:
                results[(candidate, bench, point)] = future.result()
            except (margins.MarginError, waves.WaveError, CompareError, KeyError) as error:
                failures.append(f"{candidate} {bench} at {point.label()}: {error}")
    if failures:
        raise CompareError("; ".join(sorted(failures)))
    return results, netlists, sources


# table

def worst_text(sections, sense):
    text = worst(sections, sense).text
    missing = sum(1 for figure in sections if math.isnan(figure.value))
    if missing and missing < len(sections):
        text += f" ({missing} of {len(sections)} not measured)"
    return text


def collect(results, netlists):
    """{candidate: {column: text}} and the rows of figures.csv."""
    rows, csv = {}, []
    for candidate in CANDIDATES:
        row = {}
        for name, (bench, sense) in SWEPT.items():
            typical = results[(candidate, bench, TYPICAL)][name]
            sections = [results[(candidate, bench, point)][name] for point in SECTIONS]
            row[name] = (typical.text, worst_text(sections, sense))
            for point in (TYPICAL,) + SECTIONS:
                found = results[(candidate, bench, point)]
                text = found[name].text
                if math.isnan(found[name].value) and "unprecharged" in found:
                    text += f" (no precharge at the codes of {found['unprecharged']})"
                csv.append((candidate, name, point.label(), text))
        for deck in OWN_DECKS:
            for name, figure in results[(candidate, deck, TYPICAL)].items():
                row[name] = figure.text
                csv.append((candidate, name, TYPICAL.label(), figure.text))
        texts = {Path(path).stem: Path(path).read_text() for path in netlists[candidate]}
        for cell in generate.CELLS:
            width = gate_width(texts[cell], cell)
            row[f"{cell}_width"] = f"{width:.2f}"
            csv.append((candidate, "gate_width_um", cell, f"{width:.2f}"))
            csv.append((candidate, "sizes", cell, sizes_summary(texts[cell], cell)))
        rows[candidate] = row
    return rows, csv


COLUMNS = (
    ("circuit", None),
    ("pulse growth, tt (% a level)", lambda row: row["growth_pct"][0]),
    ("pulse growth, worst (% a level)", lambda row: row["growth_pct"][1]),
    ("restore − evaluate, worst fall order, tt / worst (ps)", lambda row: " / ".join(row["excess_ps"])),
    ("skew tolerance, tt / worst (ps)", lambda row: " / ".join(row["skew_ps"])),
    ("least token spacing, tt (ns)", lambda row: row["spacing_ns"][0]),
    ("least token spacing, worst (ns)", lambda row: row["spacing_ns"][1]),
    ("evaluate at 8 fF, tt, buf / and2 / xor2 (ps)",
     lambda row: " / ".join(row[f"{cell}_evaluate_ps"] for cell in RAILS)),
    ("input capacitance, tt, buf A_T / A_F (fF)", lambda row: " / ".join(row[f"buf_{rail}_ff"] for rail in RAILS["buf"])),
    ("input capacitance, tt, and2 A_T / A_F / B_T / B_F (fF)",
     lambda row: " / ".join(row[f"and2_{rail}_ff"] for rail in RAILS["and2"])),
    ("input capacitance, tt, xor2 A_T / A_F / B_T / B_F (fF)",
     lambda row: " / ".join(row[f"xor2_{rail}_ff"] for rail in RAILS["xor2"])),
    ("total gate width, buf / and2 / xor2 (um)",
     lambda row: " / ".join(row[f"{cell}_width"] for cell in generate.CELLS)),
    ("held current, tt / worst (uA)", lambda row: " / ".join(row["current_ua"])),
    ("held node, tt / worst (% of VDD)", lambda row: " / ".join(row["held_d_pct"])),
    ("crowbar share, tt / worst (%)", lambda row: " / ".join(row["crowbar_pct"])),
    ("keeper noise margin, tt / worst (% of VDD)", lambda row: " / ".join(row["margin_pct"])),
)


def section_text(point, names):
    return f"{point.section} {point.temp:g} °C {point.vdd:.2f} V ({names[point.section]})"


def table_rst(rows, names, command, notes):
    caption = (f"Candidate gates on elbow8 schematics, from ``{command}``. tt is 25 °C and 1.80 V. Worst is "
               f"the worst of {len(SECTIONS)} section{'s' if len(SECTIONS) > 1 else ''}, not the whole sweep: "
               + ", ".join(section_text(point, names) for point in SECTIONS)
               + "; sections carry the kit's labels, with the name that their measured currents give.")
    lines = [f".. generated by studies/gate/compare.py ({command})", "",
             f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for index, (title, _) in enumerate(COLUMNS):
        lines.append(("   * - " if index == 0 else "     - ") + title)
    for candidate, row in rows.items():
        for index, (_, cell) in enumerate(COLUMNS):
            label = "chosen (full dual)" if candidate == "chosen" else candidate
            lines.append(("   * - " if index == 0 else "     - ") + (label if cell is None else cell(row)))
    lines += [""] + notes
    return "\n".join(lines) + "\n"


def figures_csv(csv, command, fingerprint):
    lines = [f"# generated by studies/gate/compare.py ({command}); inputs {fingerprint}",
             "circuit,figure,where,value"]
    for candidate, name, where, text in csv:
        if any(mark in text for mark in ",\"\n"):
            text = '"' + text.replace('"', '""') + '"'
        lines.append(f"{candidate},{name},{where},{text}")
    return "\n".join(lines) + "\n"


def chosen_state(paths):
    """Hash and git state of the chosen schematics as read for the run."""
    parts = []
    status = git("status", "--porcelain", "--", *[f"cells/{Path(path).name}" for path in paths])
    head = git("rev-parse", "--short", "HEAD").strip()
    for path in paths:
        digest = hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]
        state = f"modified against HEAD {head} and not committed" if f"cells/{Path(path).name}" in status \
            else f"as committed at {head}"
        parts.append(f"``cells/{Path(path).name}`` (sha256 {digest}, {state})")
    return parts


def unmeasured_notes(results):
    notes = []
    for (candidate, bench, point), found in results.items():
        if "unprecharged" in found:
            notes += [f"The keeper noise margin of {candidate} at {point.label()} is not measured. The keeper "
                      "bench holds its inputs from the start and precharges D with R alone, which this pull-up "
                      f"cannot do with A high, and the measures {found['unprecharged']} found no crossing.", ""]
    return notes


def chosen_against_full_dual(netlists, work):
    dual = prepare("full_dual", work)
    differ = [cell for cell, chosen, generated in zip(generate.CELLS, netlists["chosen"], dual)
              if not same_devices(Path(chosen).read_text(), Path(generated).read_text(), cell)]
    if differ:
        raise CompareError(f"the chosen schematics differ from the generated full dual in {', '.join(differ)}")
    return ("The chosen schematics hold the same devices on the same nets as the full dual that "
            "``studies/gate/generate.py`` writes, so that candidate is not run again.")


def parse_section(text):
    words = text.split()
    if len(words) != 3 or words[0] not in margins.SECTIONS:
        raise CompareError(f"'{text}': a section is 'SECTION TEMP VDD', with SECTION one of {margins.SECTIONS}")
    try:
        return margins.Point(words[0], float(words[1]), float(words[2]))
    except ValueError as error:
        raise CompareError(f"'{text}': temperature and supply are numbers") from error


def shown_work(work):
    """The work folder as the generated files name it: relative to the project where it lies
    inside, else by its role, so that the files read the same on every machine."""
    work = Path(work).resolve()
    if work.is_relative_to(ROOT):
        return str(work.relative_to(ROOT))
    return "WORK"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/gate-study",
                        help="scratch folder of the candidates' schematics and every run")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--out", default=str(HERE), help="folder that receives table.rst and figures.csv")
    parser.add_argument("--section", action="append", metavar="'SECTION TEMP VDD'",
                        help="a section to run beside tt in place of the four (for example 'ss 100 1.60')")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    global SECTIONS
    if arguments.section:
        SECTIONS = tuple(parse_section(text) for text in arguments.section)
    work = Path(arguments.work).resolve()
    command = f"python3 -m studies.gate.compare --work {shown_work(work)} --jobs {arguments.jobs}"
    command += "".join(f" --section '{text}'" for text in arguments.section or ())

    start = time.monotonic()
    names, _ = margins.section_names(work / "sections")
    results, netlists, sources = run_all(work, arguments.jobs)
    minutes = (time.monotonic() - start) / 60

    rows, csv = collect(results, netlists)
    chosen = netlists["chosen"]
    notes = [
        f"The runs are in ``runs/`` of the work folder and took {minutes:.0f} minutes with {arguments.jobs} "
        f"ngspice runs at once. The decks were copied into its ``decks/`` when the run began, from "
        f"{', '.join(sorted(set(sources.values())))}. The post scripts are ``benches/post/pulse.py``, "
        "``skew.py`` and the functions of ``spacing.py``.",
        "",
        *unmeasured_notes(results),
        f"The ratioed row is ``cells/*.cdl`` at {RATIOED_COMMIT}. The chosen row is "
        + ", ".join(chosen_state(chosen)) + ". Its sizes as read: "
        + " ".join(f"{cell} {sizes_summary(Path(path).read_text(), cell)}."
                   for cell, path in zip(generate.CELLS, chosen)),
        "",
        chosen_against_full_dual(netlists, work),
        "",
        "Not run: mismatch samples, the other sections, temperatures and supplies of the sweep, elbow16, and "
        "extracted layout.",
    ]
    out = Path(arguments.out)
    inputs = [path for paths in netlists.values() for path in paths]
    inputs += [work / "decks" / f"{bench}.sp" for bench in BENCHES + OWN_DECKS]
    (out / "table.rst").write_text(table_rst(rows, names, command, notes))
    (out / "figures.csv").write_text(figures_csv(csv, command, margins.fingerprint(inputs, work)))
    print(f"compare: {minutes:.1f} minutes", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CompareError, margins.MarginError, waves.WaveError) as error:
        print(f"compare: {error}", file=sys.stderr)
        sys.exit(1)
