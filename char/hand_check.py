"""Hand RC estimate of the inverter's delay at the slowest load, against its Liberty table.

The output node is charged or discharged through one device type at a time. With a fast input the
device is fully on from the start, so the 50 % delay is C V/2 over the mean of the device current at
VDS = VDD and VDS = VDD/2 (the end points of the swing that the 50 % point covers)."""

import argparse
import re
import sys
from pathlib import Path

from char import characterise, liberty, spice


def wiring_on(netlist, node):
    """Sum of the extracted wiring capacitors with one end on `node`, in F."""
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("c") and node in words[1:3]:
            total += float(words[3])
    return total


def device_currents(netlist, cell, corner, folder):
    """Pull-down and pull-up currents of the output at VDS = VDD and VDD/2, in A."""
    vdd = corner.vdd
    ports = spice.subckt_ports(netlist, cell)
    nodes = [port.lower() if port in spice.SUPPLIES else port for port in ports]
    lines = [f"* device currents of {cell}", spice.models(corner), f".include {Path(netlist).resolve()}",
             f".temp {corner.temp:g}", f".param vdd={vdd:g} va=0 vy=0",
             "vvpwr vpwr 0 {vdd}", "vvgnd vgnd 0 0", "vvpb vpb 0 {vdd}", "vvnb vnb 0 0",
             "va A 0 {va}", "vy Y 0 {vy}", f"xdut {' '.join(nodes)} {cell}", ".control"]
    expected = []
    for name, input_level, output_level in (("n_full", vdd, vdd), ("n_half", vdd, vdd / 2),
                                            ("p_full", 0, 0), ("p_half", 0, vdd / 2)):
        lines += [f"alterparam va={input_level:g}", f"alterparam vy={output_level:g}", "reset", "op",
                  "let current = abs(vy#branch)", f"echo @ {name} i $&current", "destroy all"]
        expected.append((name, "i"))
    lines += ["quit", ".endc", ".end", ""]
    found = spice.run("\n".join(lines), folder, expected)
    return {name: found[(name, "i")] for name, _ in expected}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="elbow8__inv_4")
    parser.add_argument("--limits", default="signoff/elbow8.limits.toml")
    parser.add_argument("--lib", default="build/elbow8/lib")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--work", default="build/char/hand_check")
    arguments = parser.parse_args(argv)

    corner = next(c for c in characterise.read_corners(arguments.limits) if c.name == "tt")
    netlist = Path(arguments.netlists) / f"{arguments.cell}.spice"
    currents = device_currents(netlist, arguments.cell, corner, arguments.work)
    found = liberty.read_tables(Path(arguments.lib) / "tt.lib")[arguments.cell]
    slews, loads, fall_table = found[("A", "Y", "cell_fall")]
    rise_table = found[("A", "Y", "cell_rise")][2]
    load = loads[-1] * 1e-12
    capacitance = load + wiring_on(netlist, "Y")
    half = corner.vdd / 2
    estimate_fall = capacitance * half / ((currents["n_full"] + currents["n_half"]) / 2) * 1e9
    estimate_rise = capacitance * half / ((currents["p_full"] + currents["p_half"]) / 2) * 1e9
    table_fall, table_rise = fall_table[0][-1], rise_table[0][-1]

    print(f"hand check: {arguments.cell} at tt, slew {slews[0]:g} ns, load {loads[-1]:g} pF")
    print(f"  capacitance on Y {capacitance * 1e15:.1f} fF (load and extracted wiring)")
    print(f"  pull-down {currents['n_full'] * 1e3:.3f} mA at VDS 1.8 V, {currents['n_half'] * 1e3:.3f} mA at 0.9 V")
    print(f"  pull-up   {currents['p_full'] * 1e3:.3f} mA at VDS 1.8 V, {currents['p_half'] * 1e3:.3f} mA at 0.9 V")
    print(f"  fall: estimate {estimate_fall * 1e3:.1f} ps, Liberty {table_fall * 1e3:.1f} ps, "
          f"ratio {table_fall / estimate_fall:.3f}")
    print(f"  rise: estimate {estimate_rise * 1e3:.1f} ps, Liberty {table_rise * 1e3:.1f} ps, "
          f"ratio {table_rise / estimate_rise:.3f}")
    failures = []
    for edge, ratio in (("fall", table_fall / estimate_fall), ("rise", table_rise / estimate_rise)):
        if not 0.75 <= ratio <= 1.33:
            failures.append(f"{edge} differs from the estimate by a factor of {ratio:.2f}")
    if (table_rise > table_fall) != (estimate_rise > estimate_fall):
        failures.append("rise and fall are in the other order than the estimate")
    for failure in failures:
        print(f"hand check: FAILED {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, liberty.LibertyError, KeyError, StopIteration) as error:
        print(f"hand check: {error!r}", file=sys.stderr)
        sys.exit(1)
