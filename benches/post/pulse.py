"""Figures of the pulse bench: regeneration of the pulse along a chain of each cell, the skewed
chain's last pulse, and the least evaluating input pulse of each cell."""

import sys

from benches.post import waves

LEVELS = 6
CELLS = ("buf", "and2", "xor2")
WIDTHS_PS = (10, 20, 30, 40, 60, 90, 130)
# the deck's .tran stop, t1 + 3.5 ns
STOP_S = 4e-9


# g buffers, h and u AND gates, k and w XOR gates, q buffers with no wire load
CHAINS = {"g": "t", "h": "t", "u": "f", "k": "t", "w": "f", "q": "t"}
SETTLED_FROM = 3


def chain_widths(chain, prefix, rail, vdd):
    """{level: width in ps} of the token along one chain; a level whose token is lost, split or on
    the wrong rail is left out."""
    time = chain["time"]
    other = "f" if rail == "t" else "t"
    widths = {}
    for level in range(1, LEVELS + 1):
        found = waves.pulses(time, chain[f"v({prefix}_{rail}{level})"], vdd / 2)
        if len(found) != 1 or found[0][1] is None or waves.pulses(time, chain[f"v({prefix}_{other}{level})"], vdd / 2):
            continue
        widths[level] = (found[0][1] - found[0][0]) * 1e12
    return widths


def regeneration(widths):
    """Settling and growth of one chain's widths: the largest departure of a level from the third on
    from the last level's width, and the growth a level from the third to the last, both in %."""
    final = widths[LEVELS]
    settle = max(abs(widths[level] - final) for level in range(SETTLED_FROM, LEVELS + 1)) / final * 100
    growth = (final - widths[SETTLED_FROM]) / (LEVELS - SETTLED_FROM) / widths[SETTLED_FROM] * 100
    return settle, growth


def worst_regeneration(chains):
    """Largest settling over the chains' widths, and the growth furthest from zero; a chain that lost
    a level counts 100 % for both."""
    settles, growths = [], []
    for widths in chains:
        if len(widths) < LEVELS:
            settles.append(100.0)
            growths.append(100.0)
            continue
        settle, growth = regeneration(widths)
        settles.append(settle)
        growths.append(growth)
    return max(settles), max(growths, key=abs)


def node_lows(nodes, vdd):
    """Highest of the lowest levels of the dynamic nodes along the chains, in % of VDD."""
    return max(values.min() for name, values in nodes.items() if name != "time") / vdd * 100


def least_pulses(single, vdd):
    """{cell: (least evaluating input width in ps, output width there in ps)}"""
    time = single["time"]
    found = {}
    for cell in CELLS:
        for width in WIDTHS_PS:
            output = single[f"v(y{cell}{width})"]
            if output.max() < 0.9 * vdd:
                continue
            pulse = waves.pulses(time, output, vdd / 2)
            if len(pulse) != 1 or pulse[0][1] is None:
                raise waves.WaveError(f"{cell} under a {width} ps pulse gave {len(pulse)} output pulses")
            found[cell] = (float(width), (pulse[0][1] - pulse[0][0]) * 1e12)
            break
        else:
            raise waves.WaveError(f"no tested input pulse up to {WIDTHS_PS[-1]} ps evaluates {cell}")
    return found


def main():
    folder = waves.bench_folder()
    vdd = waves.bench_vdd()
    single = waves.load(folder / "pulse_m.dat", STOP_S)
    skewed = waves.load(folder / "pulse_s.dat", STOP_S)
    nodes = waves.load(folder / "pulse_d.dat", STOP_S)

    figures = {"wrong": 0}
    narrowest = []
    chains = []
    for prefix, rail in CHAINS.items():
        widths = chain_widths(waves.load(folder / f"pulse_{prefix}.dat", STOP_S), prefix, rail, vdd)
        figures["wrong"] += LEVELS - len(widths)
        narrowest += widths.values()
        chains.append(widths)
        if len(widths) == LEVELS:
            figures[f"{prefix}_width_ps"] = widths[LEVELS]
    figures["settle_pct"], figures["growth_pct"] = worst_regeneration(chains)
    figures["d_pct"] = node_lows(nodes, vdd)

    skewed_widths = chain_widths(skewed, "s", "t", vdd)
    figures["wrong"] += LEVELS - len(skewed_widths)
    figures["skewed_last_ps"] = skewed_widths.get(LEVELS, 0.0)
    narrowest += skewed_widths.values()

    least = least_pulses(single, vdd)
    widest_least = max(width for width, _ in least.values())
    narrowest += [output for _, output in least.values()]
    figures["least_ps"] = widest_least
    figures["least_margin"] = min(narrowest) / widest_least
    for cell, (width, output) in least.items():
        figures[f"{cell}_least_ps"] = width
        figures[f"{cell}_least_out_ps"] = output

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (waves.WaveError, KeyError) as error:
        print(f"pulse: {error}", file=sys.stderr)
        sys.exit(1)
