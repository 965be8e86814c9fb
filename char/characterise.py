"""Characterises the extracted netlists of a library at its locked corners with ngspice."""

import argparse
import concurrent.futures
import json
import os
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from char import logic, spice, tables

ROOT = Path(__file__).resolve().parent.parent


class CharError(Exception):
    pass


@dataclass
class Job:
    cell: str
    function: logic.Function
    netlist: Path
    ports: list
    corner: spice.Corner
    slews: list
    loads: list
    folder: Path


def windows(slew_ns, load_pf, drive):
    """Start of the first edge, and the time each edge is given to settle, in ns."""
    ramp = slew_ns / 0.6
    settle = 0.3 + 1.5 * ramp + load_pf * 25.0 / drive
    return 0.1, ramp + settle


def _source_line(pin):
    return (f"vin_{pin} {pin} 0 pwl(0 {{{pin}_0}} {{t1}} {{{pin}_0}} {{t1+ramp}} {{{pin}_1}} "
            f"{{t2}} {{{pin}_1}} {{t2+ramp}} {{{pin}_0}})")


def deck(job, points, leakage_states):
    """The deck text and the figures it must print.

    points: list of (key, arc, state, slew_ns, load_pf); each gives one transient with the input rising
    and then falling, so both edges of the table point come from one run."""
    vdd = job.corner.vdd
    function = job.function
    drive = tables.drive_of(function.name)
    lines = [f"* characterisation of {job.cell} at {job.corner.name}",
             spice.models(job.corner),
             f".include {job.netlist.resolve()}",
             f".temp {job.corner.temp:g}",
             ".option seed=1",
             f".param vdd={vdd:g}",
             ".param slew=1e-10 ramp={slew/0.6} t1=2e-10 t2=3e-9 tstop=6e-9"]
    for output in function.outputs:
        lines.append(f".param load_{output}={job.loads[0] * 1e-12:g}")
    for pin in function.inputs:
        lines.append(f".param {pin}_0=0 {pin}_1=0")
    for port, level in spice.SUPPLIES.items():
        if port in job.ports:
            lines.append(f"v{port.lower()} {port.lower()} 0 {{{level}}}" if level == "vdd"
                         else f"v{port.lower()} {port.lower()} 0 0")
    for pin in function.inputs:
        lines.append(_source_line(pin))
    nodes = [port.lower() if port in spice.SUPPLIES else port for port in job.ports]
    unknown = [port for port in job.ports if port not in spice.SUPPLIES
               and port not in function.inputs and port not in function.outputs]
    if unknown:
        raise CharError(f"{job.cell}: ports {unknown} are neither supplies nor pins of {function.name}")
    lines.append(f"xdut {' '.join(nodes)} {job.cell}")
    for output in function.outputs:
        lines.append(f"cload_{output} {output} 0 {{load_{output}}}")
    lines += [".control", "set noaskquit"]
    powered = [f"v{port.lower()}#branch" for port in ("VPWR", "VPB") if port in job.ports]
    if not powered:
        raise CharError(f"{job.cell} has no power port")

    expected = []
    for key, state in leakage_states:
        for pin in function.inputs:
            level = vdd if state[pin] else 0
            lines += [f"alterparam {pin}_0={level:g}", f"alterparam {pin}_1={level:g}"]
        lines += ["reset", "op", f"let leak = {' + '.join(powered)}", f"echo @ {key} leak $&leak", "destroy all"]
        expected.append((key, "leak"))

    if points and not {"VPWR", "VPB"} <= set(job.ports):
        raise CharError(f"{job.cell} has arcs but lacks VPWR or VPB")
    for key, arc, state, slew, load in points:
        start, width = windows(slew, load, drive)
        t2 = start + width
        stop = t2 + width
        lines += [f"alterparam slew={slew * 1e-9:g}", f"alterparam t1={start * 1e-9:g}",
                  f"alterparam t2={t2 * 1e-9:g}", f"alterparam tstop={stop * 1e-9:g}"]
        for output in function.outputs:
            value = load if output == arc.output else job.loads[0]
            lines.append(f"alterparam load_{output}={value * 1e-12:g}")
        for pin in function.inputs:
            if pin == arc.pin:
                lines += [f"alterparam {pin}_0=0", f"alterparam {pin}_1={vdd:g}"]
            else:
                level = vdd if state[pin] else 0
                lines += [f"alterparam {pin}_0={level:g}", f"alterparam {pin}_1={level:g}"]
        first, second = ("rise", "fall") if arc.positive else ("fall", "rise")
        half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
        out, pin = arc.output, arc.pin
        largest_step = min(2e-12, max(0.5e-12, slew * 1e-9 / 12))
        lines += ["reset", f"tran 1e-12 {stop * 1e-9:g} 0 {largest_step:g}",
                  f"meas tran d1 trig v({pin}) val={half:g} rise=1 targ v({out}) val={half:g} {first}=1",
                  f"meas tran d2 trig v({pin}) val={half:g} fall=1 targ v({out}) val={half:g} {second}=1",
                  _slew("s1", out, first, low, high), _slew("s2", out, second, low, high),
                  f"meas tran v1 find v({out}) at={(t2 - 0.002) * 1e-9:g}",
                  f"meas tran v2 find v({out}) at={(stop - 0.002) * 1e-9:g}"]
        for name, begin, end in (("1", start, t2), ("2", t2, stop)):
            lines += [f"meas tran ep{name} integ i(vvpwr) from={begin * 1e-9:g} to={end * 1e-9:g}",
                      f"meas tran eb{name} integ i(vvpb) from={begin * 1e-9:g} to={end * 1e-9:g}",
                      f"meas tran ip{name} find i(vvpwr) at={(end - 0.002) * 1e-9:g}",
                      f"meas tran ib{name} find i(vvpb) at={(end - 0.002) * 1e-9:g}",
                      f"meas tran q{name} integ i(vin_{pin}) from={begin * 1e-9:g} to={end * 1e-9:g}"]
        names = ["d1", "d2", "s1", "s2", "v1", "v2", "ep1", "eb1", "ip1", "ib1", "q1", "ep2", "eb2", "ip2", "ib2", "q2"]
        for name in names:
            lines.append(f"echo @ {key} {name} $&{name}")
            expected.append((key, name))
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), expected


def _slew(name, node, edge, low, high):
    begin, end = (low, high) if edge == "rise" else (high, low)
    return f"meas tran {name} trig v({node}) val={begin:g} {edge}=1 targ v({node}) val={end:g} {edge}=1"


def edge_figures(raw, vdd, load_pf, positive, width):
    """Delays, slews and energies of both edges of one table point, in ns and pJ."""
    for name, target in (("v1", vdd if positive else 0.0), ("v2", 0.0 if positive else vdd)):
        if abs(raw[name] - target) > 0.05 * vdd:
            raise CharError(f"the output ended at {raw[name]:.3f} V, not {target:.2f} V: it did not settle")
    figures = {}
    for edge in ("1", "2"):
        total = -vdd * (raw["ep" + edge] + raw["eb" + edge])
        leakage = -vdd * (raw["ip" + edge] + raw["ib" + edge]) * width * 1e-9
        output_rose = (edge == "1") == positive
        load = load_pf * 1e-12 * vdd * vdd if output_rose else 0.0
        figures["delay" + edge] = raw["d" + edge] * 1e9
        figures["slew" + edge] = raw["s" + edge] * 1e9
        figures["energy" + edge] = (total - leakage - load) * 1e12
        figures["charge" + edge] = raw["q" + edge]
    # a slow input on a light load can give a negative delay, which Liberty allows; a slew cannot
    if min(figures["slew1"], figures["slew2"]) <= 0:
        raise CharError("a slew is not positive")
    return figures


def run_job(job, slews, loads, with_static=True):
    """One ngspice process: every table point of every arc and side state, and the static states."""
    arcs = job.function.arcs()
    points = []
    for a, arc in enumerate(arcs):
        for s, state in enumerate(arc.states):
            for slew in slews:
                for load in loads:
                    points.append((point_key(a, s, slew, load), arc, state, slew, load))
    leakage_states = []
    if with_static:
        leakage_states = [(f"leak{k}", state) for k, state in enumerate(job.function.static_states())]
    text, expected = deck(job, points, leakage_states)
    folder = job.folder / ("base" if with_static else "bends")
    raw = spice.run(text, folder, expected)

    drive = tables.drive_of(job.function.name)
    result = {"points": {}, "leakage": {}}
    for key, state in leakage_states:
        levels = "".join(f"{pin}={state[pin]} " for pin in job.function.inputs).strip()
        result["leakage"][levels] = -job.corner.vdd * raw[(key, "leak")] * 1e9
    for key, arc, state, slew, load in points:
        figures = {name: raw[(key, name)] for name in ("d1", "d2", "s1", "s2", "v1", "v2", "ep1", "eb1", "ip1",
                                                       "ib1", "q1", "ep2", "eb2", "ip2", "ib2", "q2")}
        width = windows(slew, load, drive)[1]
        try:
            result["points"][key] = edge_figures(figures, job.corner.vdd, load, arc.positive, width)
        except CharError as error:
            raise CharError(f"{job.cell} at {job.corner.name}, {arc.pin} to {arc.output}, slew {slew} ns, "
                            f"load {load} pF: {error}") from error
    return result


def point_key(a, s, slew, load):
    return f"a{a}s{s}x{slew:g}y{load:g}"


def characterise(job):
    """The tables of one cell at one corner, with rows added where a delay bends."""
    started = time.monotonic()
    arcs = job.function.arcs()
    slews, loads = list(job.slews), list(job.loads)
    result = run_job(job, slews, loads)
    transients = len(result["points"])

    added_slews, added_loads = set(), set()
    for a, arc in enumerate(arcs):
        for s in range(len(arc.states)):
            for edge in ("delay1", "delay2"):
                grid = [[result["points"][point_key(a, s, x, y)][edge] for y in loads] for x in slews]
                middle_load = len(loads) // 2
                added_slews.update(tables.bends(slews, [row[middle_load] for row in grid]))
                middle_slew = len(slews) // 2
                added_loads.update(tables.bends(loads, grid[middle_slew]))
    if added_slews or added_loads:
        all_slews = sorted(set(slews) | added_slews)
        all_loads = sorted(set(loads) | added_loads)
        extra = run_job(job, all_slews, all_loads, with_static=False)
        transients += sum(1 for key in extra["points"] if key not in result["points"])
        for key, value in extra["points"].items():
            result["points"].setdefault(key, value)
        slews, loads = all_slews, all_loads

    result.update({"cell": job.cell, "function": job.function.name, "corner": job.corner.name, "ports": job.ports,
                   "vdd": job.corner.vdd, "temp": job.corner.temp, "slews": slews, "loads": loads,
                   "transients": transients, "seconds": round(time.monotonic() - started, 1)})
    result["arcs"] = [{"pin": arc.pin, "output": arc.output, "positive": arc.positive, "states": arc.states}
                      for arc in arcs]
    return result


def read_corners(limits):
    table = tomllib.loads(Path(limits).read_text())
    corners = [spice.Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
               for entry in table.get("corner", [])]
    if not corners:
        raise CharError(f"{limits}: no [[corner]]")
    return corners


def read_cells(config):
    table = tomllib.loads(Path(config).read_text())
    cells = table.get("library", {}).get("cells", [])
    if not cells:
        raise CharError(f"{config}: no cells in [library]")
    return cells


def function_of(cell):
    if "__" not in cell:
        raise CharError(f"{cell} is not named TEMPLATE__FUNCTION")
    return cell.split("__", 1)[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True, help="signoff/TEMPLATE.toml, for the cells")
    parser.add_argument("--limits", required=True, help="signoff/TEMPLATE.limits.toml, for the corners")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--work", required=True, help="a run folder for each cell and corner goes here")
    parser.add_argument("--corner", action="append", help="only these corners")
    parser.add_argument("--cell", action="append", help="only these cells")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args(argv)

    functions = logic.load(ROOT / "cells/library.toml")
    corners = [c for c in read_corners(arguments.limits) if not arguments.corner or c.name in arguments.corner]
    cells = [c for c in read_cells(arguments.config) if not arguments.cell or c in arguments.cell]
    jobs = []
    for corner in corners:
        for cell in cells:
            name = function_of(cell)
            if name not in functions:
                raise CharError(f"cells/library.toml has no function {name}")
            netlist = Path(arguments.netlists) / f"{cell}.spice"
            jobs.append(Job(cell, functions[name], netlist, spice.subckt_ports(netlist, cell), corner,
                            tables.SLEWS_NS, tables.loads_for(name), Path(arguments.work) / corner.name / cell))

    started = time.monotonic()
    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = {pool.submit(characterise, job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            try:
                result = future.result()
            except (CharError, spice.SpiceError, tables.TableError) as error:
                failed.append(f"{job.cell} at {job.corner.name}: {error}")
                continue
            job.folder.mkdir(parents=True, exist_ok=True)
            (job.folder / "result.json").write_text(json.dumps(result, indent=1, sort_keys=True))
            print(f"char: {job.cell} at {job.corner.name}: {result['transients']} transients in "
                  f"{result['seconds']} s")
    print(f"char: {len(jobs)} jobs in {time.monotonic() - started:.1f} s on {arguments.jobs} workers")
    for line in failed:
        print(f"char: FAILED {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
