"""Runs the sign-off benches over model sections, temperatures and supplies that are not sign-off
corners, and writes the table of doc/spec.rst.

Each run is the bench's own deck under a header of the kit's models, .temp and .param vdd, with the
schematics of the cells included, in a folder of its own; the bench's post script then reads that
folder, as it does under signoff."""

import argparse
import concurrent.futures
import hashlib
import itertools
import os
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from char import models, spice

ROOT = Path(__file__).resolve().parent.parent
SECTIONS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40.0, 100.0)
SUPPLIES = (1.60, 1.95)
TOKEN_ROWS = ("pulse_spacing_aim", "pulse_skew", "pulse_growth")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class MarginError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    section: str
    temp: float
    vdd: float
    seed: int = 0  # 0: no mismatch; else the seed of one mismatch sample

    def label(self):
        text = f"{self.section} {self.temp:g} C {self.vdd:.2f} V"
        return text + (f" seed {self.seed}" if self.seed else "")


def header(point, full=False):
    """Models, seed, temperature and supply. The models are the cards of the section that the cells
    use (char/models.py), or with `full` the whole section of the kit's library."""
    section = point.section + ("_mm" if point.seed else "")
    try:
        loads = [models.full_section(section)] if full else models.section_lines(section)
    except models.ModelError as error:
        raise MarginError(str(error)) from error
    return ("\n".join(loads) + "\n"
            f".option seed={point.seed or 1}\n.temp {point.temp:g}\n.param vdd={point.vdd:g}\n")


def compose(deck_text, point, netlists, full=False):
    """The bench deck under a header of models, temperature and supply, with the cells included."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MarginError("a deck starts with its title line")
    includes = "".join(f".include {Path(path).resolve()}\n" for path in netlists)
    return lines[0] + "\n" + header(point, full) + includes + "\n".join(lines[1:]) + "\n"


def parse_figures(text):
    """{name: value} of the lines 'name = number' that ngspice or a post script printed.

    A name printed twice with different values is an error; a line that names a figure but holds no
    number is an error too, because it can only be a failed measure."""
    found = {}
    for line in text.splitlines():
        if re.match(r"^\s*[A-Za-z_]\w*\s*=", line) is None:
            continue
        match = FIGURE.match(line)
        if not match:
            raise MarginError(f"cannot read '{line.strip()}'")
        name, value = match.group(1), float(match.group(2))
        if name in found and found[name] != value:
            raise MarginError(f"{name} printed twice with different values")
        found[name] = value
    return found


def batch(deck, folder, timeout=None):
    try:
        return spice.batch(deck, folder, timeout)
    except spice.SpiceError as error:
        raise MarginError(str(error)) from error


def run_bench(bench, point, netlists, folder, template, full=False):
    """Figures of one bench at one point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = Path(bench["deck"])
    if not deck.is_file():
        raise MarginError(f"{deck}: no such deck (run make benches)")
    done = batch(compose(deck.read_text(), point, netlists, full), folder)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    # an aborted transient inside a control loop leaves no Error line, and the loop goes on
    if done.returncode != 0 or re.search(r"^\s*Error|Timestep too small|simulation\(s\) aborted",
                                         done.stdout + done.stderr, re.M):
        raise MarginError(f"{folder}: ngspice failed; see run.log")
    figures = parse_figures(done.stdout)
    if "post" in bench:
        environment = {**os.environ, "SIGNOFF_DIR": str(folder.resolve()), "SIGNOFF_VDD": f"{point.vdd:g}",
                       "SIGNOFF_TEMP": f"{point.temp:g}", "SIGNOFF_PROCESS": point.section,
                       "PYTHONPATH": str(ROOT)}
        post = subprocess.run(shlex.split(bench["post"]), cwd=ROOT, capture_output=True, text=True,
                              env=environment)
        (folder / "post.log").write_text(post.stdout + post.stderr)
        if post.returncode != 0:
            raise MarginError(f"{folder}: the post script failed: {post.stderr.strip()[-300:]}")
        figures.update(parse_figures(post.stdout))
    return figures


def read_config(path):
    table = tomllib.loads(Path(path).read_text())
    benches = {bench["name"]: bench for bench in table.get("bench", [])}
    netlists = [cell["schematic"] for cell in table.get("cell", []) if cell.get("layout") == ""]
    rows = table.get("spec", [])
    return benches, netlists, rows


def read_corners(path):
    """{name: Point} of the corners of a configuration and of the file it includes."""
    table = tomllib.loads(Path(path).read_text())
    corners = list(table.get("corner", []))
    if "include" in table:
        corners += tomllib.loads((ROOT / table["include"]).read_text()).get("corner", [])
    found = {}
    for corner in corners:
        if "process" in corner:
            found[corner["name"]] = Point(corner["process"], float(corner["temp"]), float(corner["vdd"]))
    return found


def judged_at(row, point, corners):
    """A row that names its corners is judged at those corners only."""
    if "corners" not in row:
        return True
    for name in row["corners"]:
        if name not in corners:
            raise MarginError(f"{row['name']}: no corner named {name}")
    return any(corners[name] == point for name in row["corners"])


def worst(rows, results, corners=None):
    """For each spec row, the worst value over the points and the point that gave it.

    results: {(bench, point): figures}. A row whose figure is missing at some point is an error. A row
    with both limits reports the value with the least room to its own limit. Points are read in the
    sweep's order, so that of equal values the first point of the sweep is reported, whatever order
    the runs ended in."""
    table = []
    for row in rows:
        bench, name = row["figure"].split(".", 1)
        values = []
        for (run_bench_name, point), figures in sorted(results.items(), key=lambda item: sweep_order(item[0][1])):
            if run_bench_name != bench or not judged_at(row, point, corners or {}):
                continue
            if name not in figures:
                raise MarginError(f"{row['name']}: {bench} printed no {name} at {point.label()}")
            values.append((figures[name], point))
        if not values:
            raise MarginError(f"{row['name']}: bench {bench} did not run at a point the row is judged at")
        candidates = []
        if "max" in row:
            value, point = max(values, key=lambda pair: pair[0])
            candidates.append((row["max"] - value, value, point))
        if "min" in row:
            value, point = min(values, key=lambda pair: pair[0])
            candidates.append((value - row["min"], value, point))
        room, value, point = min(candidates, key=lambda entry: entry[0])
        table.append((row, value, point, all(entry[0] >= 0 for entry in candidates)))
    return table


def section_figures(rows, results, names):
    """For each row in `names`, its value at every point of the sweep, with whether it is met."""
    table = []
    for row in rows:
        if row["name"] not in names:
            continue
        bench, name = row["figure"].split(".", 1)
        for (run_bench_name, point), figures in sorted(results.items(), key=lambda item: sweep_order(item[0][1])):
            if run_bench_name != bench:
                continue
            if name not in figures:
                raise MarginError(f"{row['name']}: {bench} printed no {name} at {point.label()}")
            value = figures[name]
            met = (value <= row["max"] if "max" in row else True) and (value >= row["min"] if "min" in row else True)
            table.append((row, value, point, met))
    return table


def sweep_order(point):
    return sweep_points().index(point) if point in sweep_points() else len(sweep_points())


def section_names(folder):
    """Each section named by its measured currents: the kit labels its skewed sections the other way
    round. An nfet_01v8 and a pfet_01v8 of 1 um by 0.15 um are measured at 1.8 V and 25 C."""
    currents = {}
    for section in SECTIONS:
        run_folder = Path(folder) / f"currents_{section}"
        run_folder.mkdir(parents=True, exist_ok=True)
        deck = ("* device currents\n" + header(Point(section, 25.0, 1.8)) +
                "vd d 0 1.8\nvn dn 0 1.8\nvp dp 0 0\n"
                "xn dn d 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                "xp dp 0 d d sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
                ".op\n.control\nrun\nlet in = abs(vn#branch)\nlet ip = abs(vp#branch)\n"
                "echo in_a = $&in\necho ip_a = $&ip\n.endc\n.end\n")
        done = batch(deck, run_folder)
        figures = parse_figures(done.stdout)
        if done.returncode != 0 or "in_a" not in figures or "ip_a" not in figures:
            raise MarginError(f"{run_folder}: no device currents")
        currents[section] = (figures["in_a"], figures["ip_a"])
    return label_sections(currents), currents


def label_sections(currents):
    """'fast n, slow p' and so on, against the typical section; within 3 % counts as typical."""
    typical_n, typical_p = currents["tt"]
    names = {}
    for section, (n, p) in currents.items():
        def word(value, typical):
            if value > typical * 1.03:
                return "fast"
            if value < typical * 0.97:
                return "slow"
            return "typical"
        names[section] = f"{word(n, typical_n)} n, {word(p, typical_p)} p"
    return names


def grid_from_spec(text):
    """(sections, temperatures, supplies) of the table 'Points of the sweep' in the specification."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == ".. list-table:: Points of the sweep"]
    if len(starts) != 1:
        raise MarginError("the specification has no single table 'Points of the sweep'")
    cells = []
    for line in lines[starts[0] + 1:]:
        stripped = line.strip()
        if stripped.startswith(("* - ", "- ")):
            cells.append(stripped.split("- ", 1)[1])
        elif stripped and not stripped.startswith(":"):
            break
    if len(cells) != 6:
        raise MarginError(f"the table 'Points of the sweep' has {len(cells)} cells, not a header and a row of three")
    sections = tuple(word.strip() for word in cells[3].split(","))
    try:
        temperatures = tuple(float(word.replace("−", "-")) for word in cells[4].split(","))
        supplies = tuple(float(word) for word in cells[5].split(","))
    except ValueError as error:
        raise MarginError(f"the table 'Points of the sweep' holds a value that is not a number: {error}") from error
    return sections, temperatures, supplies


def check_grid(spec_text):
    """The sweep's own sections, temperatures and supplies must be those of the specification."""
    stated = grid_from_spec(spec_text)
    own = (SECTIONS, TEMPERATURES, SUPPLIES)
    for name, first, second in zip(("sections", "temperatures", "supplies"), own, stated):
        if sorted(first) != sorted(second):
            raise MarginError(f"the sweep's {name} {list(first)} are not the specification's {list(second)}")


def sweep_points():
    points = [Point("tt", 25.0, 1.80)]
    for section, temp, vdd in itertools.product(SECTIONS, TEMPERATURES, SUPPLIES):
        points.append(Point(section, temp, vdd))
    return points


def statistics(values):
    count = len(values)
    if count < 2:
        raise MarginError("a mismatch figure needs two samples or more")
    mean = sum(values) / count
    sigma = (sum((value - mean) ** 2 for value in values) / (count - 1)) ** 0.5
    return mean, sigma


def mismatch_rows(rows, results, point_of, sigmas):
    """For each (row, bench) in `point_of`, the mean, sigma and the mean moved `sigmas` towards the
    limit, from the samples in `results`."""
    table = []
    for row in rows:
        bench, name = row["figure"].split(".", 1)
        samples = [figures[name] for (run_bench_name, point), figures in results.items()
                   if run_bench_name == bench and point.seed and name in figures]
        if not samples:
            continue
        mean, sigma = statistics(samples)
        if "max" in row:
            edge = mean + sigmas * sigma
            met = edge <= row["max"]
        else:
            edge = mean - sigmas * sigma
            met = edge >= row["min"]
        table.append((row, len(samples), mean, sigma, edge, met, point_of[bench]))
    return table


def fingerprint(paths, base=None):
    """A hash of the files' names and contents. Each name is taken relative to `base` where one is
    given, and must not be absolute, so that the hash is the same in every checkout."""
    keyed = {}
    for path in paths:
        name = os.path.relpath(path, base) if base else str(path)
        if os.path.isabs(name) or name.startswith(".."):
            raise MarginError(f"{path}: an input named outside the folder it is hashed from")
        keyed[name] = Path(path)
    digest = hashlib.sha256()
    for name in sorted(keyed):
        digest.update(name.encode())
        digest.update(keyed[name].read_bytes())
    return digest.hexdigest()[:16]


def format_point(point, names):
    return f"{names[point.section]} ({point.section}), {point.temp:g} °C, {point.vdd:.2f} V"


def bound_text(row):
    bounds = []
    if "min" in row:
        bounds.append(f"≥ {row['min']:g}")
    if "max" in row:
        bounds.append(f"≤ {row['max']:g}")
    return " and ".join(bounds)


def bound_csv(row):
    bounds = []
    if "min" in row:
        bounds.append(f"min {row['min']:g}")
    if "max" in row:
        bounds.append(f"max {row['max']:g}")
    return " ".join(bounds)


def token_table(sections, names, command):
    """The library's token figures at every point of the sweep, a row a point."""
    rows = sorted({row["name"] for row, *_ in sections})
    by_point = {}
    for row, value, point, met in sections:
        by_point.setdefault(point, {})[row["name"]] = (value, met)
    lines = [".. list-table:: Token figures at every point of the sweep (schematics), from ``" + command + "``",
             "   :header-rows: 1", "", "   * - section, temperature, supply"]
    lines += [f"     - {name}" for name in rows]
    for point in sorted(by_point, key=sweep_order):
        lines.append(f"   * - {format_point(point, names)}")
        for name in rows:
            value, met = by_point[point][name]
            lines.append(f"     - {value:.4g}" + ("" if met else " (unmet)"))
    return "\n".join(lines) + "\n"


def rst_table(sweep, mismatch, names, command, sigmas, samples):
    lines = [".. list-table:: Sweep over sections, temperatures and supplies (schematics), from ``"
             + command + "``", "   :header-rows: 1", "", "   * - row", "     - limit", "     - worst",
             "     - where", "     - met"]
    for row, value, point, met in sweep:
        lines += [f"   * - {row['name']}", f"     - {bound_text(row)} {row.get('unit', '')}".rstrip(),
                  f"     - {value:.4g}", f"     - {format_point(point, names)}", f"     - {'yes' if met else 'no'}"]
    lines += ["", f".. list-table:: Mismatch, {samples} samples at the worst point of the first row of each bench, judged at the mean moved "
              f"{sigmas:g} sigma towards the limit", "   :header-rows: 1", "", "   * - row", "     - limit",
              "     - mean", "     - sigma", f"     - mean ± {sigmas:g} sigma", "     - where", "     - met"]
    for row, count, mean, sigma, edge, met, point in mismatch:
        lines += [f"   * - {row['name']}", f"     - {bound_text(row)}", f"     - {mean:.4g}", f"     - {sigma:.3g}",
                  f"     - {edge:.4g}", f"     - {format_point(point, names)}", f"     - {'yes' if met else 'no'}"]
    return "\n".join(lines) + "\n"


def replace_between(text, begin, end, body):
    if begin not in text or end not in text:
        raise MarginError(f"the specification lacks the markers '{begin}' and '{end}'")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n\n" + body + "\n" + end + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/elbow8.toml")
    parser.add_argument("--work", default="build/margins")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--sigmas", type=float, default=4.0)
    parser.add_argument("--spec", default="doc/spec.rst")
    parser.add_argument("--csv", default="benches/margins.csv")
    parser.add_argument("--only", action="append", help="benches to run (all by default)")
    arguments = parser.parse_args(argv)

    check_grid(Path(arguments.spec).read_text())
    benches, netlists, rows = read_config(arguments.config)
    template = Path(arguments.config).stem
    if arguments.only:
        benches = {name: bench for name, bench in benches.items() if name in arguments.only}
        rows = [row for row in rows if row["figure"].split(".")[0] in benches]
    work = Path(arguments.work)
    names, _ = section_names(work)

    def run_all(jobs):
        results, failures = {}, []
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            futures = {}
            for name, point in jobs:
                folder = work / name / point.label().replace(" ", "_")
                futures[pool.submit(run_bench, benches[name], point, netlists, folder, template)] = (name, point)
            for future in concurrent.futures.as_completed(futures):
                name, point = futures[future]
                try:
                    results[(name, point)] = future.result()
                except MarginError as error:
                    failures.append(f"{name} at {point.label()}: {error}")
        return results, failures

    results, failures = run_all([(name, point) for name in benches for point in sweep_points()])
    if failures:
        raise MarginError("; ".join(sorted(failures)))
    corners = read_corners(arguments.config)
    sweep = worst([row for row in rows if not row.get("stretch")], results, corners)
    sections = section_figures(rows, results, TOKEN_ROWS)

    # mismatch at the worst nominal point of the held and keeper rows
    point_of = {}
    for row, value, point, met in sweep:
        bench = row["figure"].split(".")[0]
        if bench in ("held", "keeper") and bench not in point_of:
            point_of[bench] = point
    samples = [(bench, Point(point.section, point.temp, point.vdd, seed))
               for bench, point in point_of.items() for seed in range(1, arguments.samples + 1)]
    sampled, failures = run_all(samples)
    if failures:
        raise MarginError("; ".join(sorted(failures)))
    mismatch = mismatch_rows([row for row in rows if not row.get("stretch")], sampled, point_of, arguments.sigmas)

    command = f"make margins (benches/margins.py --config {arguments.config})"
    spec_path = Path(arguments.spec)
    body = rst_table(sweep, mismatch, names, command, arguments.sigmas, arguments.samples)
    text = replace_between(spec_path.read_text(), ".. margins-begin", ".. margins-end", body)
    if sections:
        text = replace_between(text, ".. tokens-begin", ".. tokens-end", token_table(sections, names, command))
    spec_path.write_text(text)

    inputs = [arguments.config] + netlists + [bench["deck"].replace(f"build/benches/{template}/", "benches/")
                                              for bench in benches.values()]
    lines = [f"# generated by '{command}'; inputs {fingerprint(inputs)}", "row,kind,limit,value,where,met"]
    for row, value, point, met in sweep:
        lines.append(f"{row['name']},sweep,{bound_csv(row)},{value:.6g},{point.label()},{'yes' if met else 'no'}")
    for row, value, point, met in sections:
        lines.append(f"{row['name']},section,{bound_csv(row)},{value:.6g},{point.label()},{'yes' if met else 'no'}")
    for row, count, mean, sigma, edge, met, point in mismatch:
        lines.append(f"{row['name']},mismatch,{bound_csv(row)},{edge:.6g},{point.label()},{'yes' if met else 'no'}")
    Path(arguments.csv).write_text("\n".join(lines) + "\n")
    print(body)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        sys.exit(1)
