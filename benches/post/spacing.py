"""Figures of the spacing bench: the least spacing at which two tokens stay apart along the chains,
and the separation, spacer, node and crowbar figures at the spacing the library states."""

import sys

import numpy as np

from benches.post import waves

LEVELS = 6
GRID_PS = tuple(range(250, 675, 25)) + (700, 800, 900, 1000)
STOP_S = 4e-9
VALID_LOW_PCT = 10.0

# the spacing stated for the typical corner, and for every other point of the sweep
STATED_TYPICAL_PS = 350
STATED_PS = 600


def stated_spacing(process, temp, vdd):
    if process == "tt" and abs(temp - 25.0) < 0.5 and abs(vdd - 1.80) < 0.005:
        return STATED_TYPICAL_PS
    return STATED_PS


def lowest(time, values, start, end):
    """Lowest level between two times, the levels at both ends interpolated."""
    inside = values[(time > start) & (time < end)]
    ends = np.interp([start, end], time, values)
    return float(min(ends.min(), inside.min() if len(inside) else ends.min()))


def node_low(time, node, pulses):
    """Lowest level of a dynamic node before each output pulse ends, from the end of the one before."""
    lows = []
    start = time[0]
    for _, end in pulses:
        lows.append(lowest(time, node, start, end))
        start = end
    return max(lows)


def judge(chain_e, chain_o, nodes, vdd):
    """Separation figures of one spacing: levels with a lost, split or misplaced token, the highest
    spacer, the rails' overlap and the highest node of an evaluation."""
    time = chain_e["time"]
    half = vdd / 2
    figures = {"wrong": 0, "spacer_pct": 0.0, "overlap_ps": 0.0, "d_pct": 0.0}
    for level in range(1, LEVELS + 1):
        # equal tokens: two pulses on the true rail with a full spacer between, none on false
        true_rail = chain_e[f"v(e_t{level})"]
        found = waves.pulses(time, true_rail, half)
        if (len(found) != 2 or None in (found[0][1], found[1][1])
                or waves.pulses(time, chain_e[f"v(e_f{level})"], half)):
            figures["wrong"] += 1
            figures["spacer_pct"] = 100.0
        else:
            low = lowest(time, true_rail, found[0][1], found[1][0])
            figures["spacer_pct"] = max(figures["spacer_pct"], low / vdd * 100)
            node = nodes[f"v(xe{level}.x1.d_t)"]
            figures["d_pct"] = max(figures["d_pct"], node_low(time, node, found) / vdd * 100)

        # opposite tokens: one pulse on each rail, both rails low between them, never high together
        rail_t = chain_o[f"v(o_t{level})"]
        rail_f = chain_o[f"v(o_f{level})"]
        first, second = waves.pulses(time, rail_t, half), waves.pulses(time, rail_f, half)
        both = (rail_t > half) & (rail_f > half)
        figures["overlap_ps"] = max(figures["overlap_ps"], waves.integral(time, both.astype(float)) * 1e12)
        if len(first) != 1 or len(second) != 1 or None in (first[0][1], second[0][1]):
            figures["wrong"] += 1
            figures["spacer_pct"] = 100.0
            continue
        if second[0][0] <= first[0][1]:
            figures["spacer_pct"] = 100.0
        else:
            low = lowest(time, np.maximum(rail_t, rail_f), first[0][1], second[0][0])
            figures["spacer_pct"] = max(figures["spacer_pct"], low / vdd * 100)
        for rail, pulse in (("t", first), ("f", second)):
            node = nodes[f"v(xo{level}.x1.d_{rail})"]
            figures["d_pct"] = max(figures["d_pct"], node_low(time, node, pulse) / vdd * 100)
    return figures


def separated(figures):
    return (figures["wrong"] == 0 and figures["overlap_ps"] == 0
            and figures["spacer_pct"] <= VALID_LOW_PCT and figures["d_pct"] <= VALID_LOW_PCT)


def least_spacing(passed):
    """Least spacing of the grid from which every larger spacing also passes, in ns.

    passed: {spacing in ps: bool}, one entry for every spacing of the grid."""
    missing = [spacing for spacing in GRID_PS if spacing not in passed]
    if missing:
        raise waves.WaveError(f"no result at the spacings {missing} ps")
    least = None
    for spacing in sorted(GRID_PS, reverse=True):
        if not passed[spacing]:
            break
        least = spacing
    if least is None:
        raise waves.WaveError(f"the tokens do not stay apart at {GRID_PS[-1]} ps, the widest spacing tried")
    return least / 1000


def crowbar(chain, vdd, prefix, rails):
    """Charge drawn while a rail's reset is low and its output still high, and all charge drawn, in
    fC, summed over the chain's gates."""
    time = chain["time"]
    half = vdd / 2
    overlap = total = 0.0
    for level in range(1, LEVELS + 1):
        drawn = -chain[f"i(v.x{prefix}{level}.vp)"]
        mask = np.zeros(len(time), dtype=bool)
        for rail in rails:
            reset = chain[f"v(x{prefix}{level}.x1.r_{rail})"]
            output = chain[f"v({prefix}_{rail}{level})"]
            mask |= (reset < half) & (output > half)
        overlap += waves.integral(time, drawn, mask)
        total += waves.integral(time, drawn)
    return overlap * 1e15, total * 1e15


def main():
    folder = waves.bench_folder()
    vdd = waves.bench_vdd()
    stated = stated_spacing(waves.bench_process(), waves.bench_temp(), vdd)
    passed = {}
    at_stated = None
    for spacing in GRID_PS:
        chain_e = waves.load(folder / f"spacing_e_{spacing}.dat", STOP_S)
        chain_o = waves.load(folder / f"spacing_o_{spacing}.dat", STOP_S)
        nodes = waves.load(folder / f"spacing_d_{spacing}.dat", STOP_S)
        figures = judge(chain_e, chain_o, nodes, vdd)
        passed[spacing] = separated(figures)
        if spacing == stated:
            resets = waves.load(folder / f"spacing_r_{spacing}.dat", STOP_S)
            crowbar_e, total_e = crowbar({**chain_e, **resets}, vdd, "e", ("t",))
            crowbar_o, total_o = crowbar({**chain_o, **resets}, vdd, "o", ("t", "f"))
            figures["crowbar_pct"] = (crowbar_e + crowbar_o) / (total_e + total_o) * 100
            figures["crowbar_fc"] = (crowbar_e + crowbar_o) / (4 * LEVELS)
            at_stated = figures

    print(f"spacing_ns = {least_spacing(passed):.6g}")
    print(f"stated_ns = {stated / 1000:.6g}")
    for name, value in at_stated.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (waves.WaveError, KeyError) as error:
        print(f"spacing: {error}", file=sys.stderr)
        sys.exit(1)
