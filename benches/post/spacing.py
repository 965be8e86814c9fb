"""Figures of the spacing bench: the least spacing at which a stream of tokens stays apart along
every chain, and the separation, spacer, node and crowbar figures at the spacing the library states."""

import sys

import numpy as np

from benches.post import waves

LEVELS = 6
GRID_PS = tuple(range(250, 675, 25)) + (700, 800, 900, 1000)
VALID_LOW_PCT = 10.0

# b buffers, a AND gates, x XOR gates, m a buffer, four XOR gates and an AND
CHAINS = {"b": "buf", "a": "and2", "x": "xor2", "m": "mixed"}
# the rail of each token of the stream, in order; the run ends 3 ns after the last one starts
STREAM = "ttfft"
FIRST_S = 0.5e-9
TAIL_S = 3e-9

# the spacing stated for the typical corner, and for every other point of the sweep
STATED_TYPICAL_PS = 350
STATED_PS = 600


def stated_spacing(process, temp, vdd):
    if process == "tt" and abs(temp - 25.0) < 0.5 and abs(vdd - 1.80) < 0.005:
        return STATED_TYPICAL_PS
    return STATED_PS


def stop_time(spacing_ps):
    return FIRST_S + (len(STREAM) - 1) * spacing_ps * 1e-12 + TAIL_S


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


def judge_chain(rails, nodes, prefix, vdd):
    """Separation figures of one chain at one spacing: levels at which the stream is not its tokens
    in order, each a pulse of its own, the highest spacer between two tokens, the time both rails
    are high and the highest node of an evaluation."""
    time = rails["time"]
    half = vdd / 2
    figures = {"wrong": 0, "spacer_pct": 0.0, "overlap_ps": 0.0, "d_pct": 0.0}
    for level in range(1, LEVELS + 1):
        rail_t = rails[f"v({prefix}_t{level})"]
        rail_f = rails[f"v({prefix}_f{level})"]
        both = (rail_t > half) & (rail_f > half)
        figures["overlap_ps"] = max(figures["overlap_ps"], waves.integral(time, both.astype(float)) * 1e12)

        found = {"t": waves.pulses(time, rail_t, half), "f": waves.pulses(time, rail_f, half)}
        stream = sorted((start, end, rail) for rail, pulses in found.items() for start, end in pulses)
        if "".join(rail for _, _, rail in stream) != STREAM or any(end is None for _, end, _ in stream):
            figures["wrong"] += 1
            figures["spacer_pct"] = 100.0
            continue

        # between two tokens both rails return to the valid low
        higher = np.maximum(rail_t, rail_f)
        for (_, end, _), (start, _, _) in zip(stream, stream[1:]):
            if start <= end:
                figures["spacer_pct"] = 100.0
            else:
                figures["spacer_pct"] = max(figures["spacer_pct"], lowest(time, higher, end, start) / vdd * 100)

        for rail, pulses in found.items():
            node = nodes[f"v(x{prefix}{level}.x1.d_{rail})"]
            figures["d_pct"] = max(figures["d_pct"], node_low(time, node, pulses) / vdd * 100)
    return figures


def judge(rails, nodes, vdd):
    """Figures of every chain at one spacing, and their worst: levels summed, the rest the highest."""
    chains = {prefix: judge_chain(rails, nodes, prefix, vdd) for prefix in CHAINS}
    worst = {"wrong": sum(figures["wrong"] for figures in chains.values())}
    for name in ("spacer_pct", "overlap_ps", "d_pct"):
        worst[name] = max(figures[name] for figures in chains.values())
    return worst, chains


def separated(figures):
    return (figures["wrong"] == 0 and figures["overlap_ps"] == 0
            and figures["spacer_pct"] <= VALID_LOW_PCT and figures["d_pct"] <= VALID_LOW_PCT)


def least_spacing(passed):
    """Least spacing of the grid from which every larger spacing also passes, in ns.

    passed: {spacing in ps: bool} of the spacings run, which must hold every spacing of the grid
    from the widest down to the first that fails (the deck runs no more than the stated ones
    below that)."""
    least = None
    for spacing in sorted(GRID_PS, reverse=True):
        if spacing not in passed:
            raise waves.WaveError(f"no result at {spacing} ps, above the first spacing that fails")
        if not passed[spacing]:
            break
        least = spacing
    if least is None:
        raise waves.WaveError(f"the tokens do not stay apart at {GRID_PS[-1]} ps, the widest spacing tried")
    return least / 1000


def crowbar(data, vdd, prefix):
    """Charge drawn while a rail's reset is low and its output still high, and all charge drawn, in
    fC, summed over the chain's gates."""
    time = data["time"]
    half = vdd / 2
    overlap = total = 0.0
    for level in range(1, LEVELS + 1):
        drawn = -data[f"i(v.x{prefix}{level}.vp)"]
        mask = np.zeros(len(time), dtype=bool)
        for rail in ("t", "f"):
            reset = data[f"v(x{prefix}{level}.x1.r_{rail})"]
            output = data[f"v({prefix}_{rail}{level})"]
            mask |= (reset < half) & (output > half)
        overlap += waves.integral(time, drawn, mask)
        total += waves.integral(time, drawn)
    return overlap * 1e15, total * 1e15


def load(folder, spacing, kind=""):
    name = f"spacing_{kind}_{spacing}.dat" if kind else f"spacing_{spacing}.dat"
    return waves.load(folder / name, stop_time(spacing))


def results(folder, vdd, stated):
    """Whether each chain keeps its tokens apart at each spacing that the deck ran, and the figures
    at the stated one with the crowbar share and the crowbar charge a token and gate."""
    passed = {prefix: {} for prefix in CHAINS}
    at_stated = None
    for spacing in GRID_PS:
        if spacing != stated and not (folder / f"spacing_{spacing}.dat").exists():
            continue
        rails = load(folder, spacing)
        nodes = load(folder, spacing, "d")
        worst, chains = judge(rails, nodes, vdd)
        for prefix, figures in chains.items():
            passed[prefix][spacing] = separated(figures)
        if spacing == stated:
            data = {**rails, **load(folder, spacing, "r")}
            overlap = total = 0.0
            for prefix in CHAINS:
                chain_overlap, chain_total = crowbar(data, vdd, prefix)
                overlap += chain_overlap
                total += chain_total
            worst["crowbar_pct"] = overlap / total * 100
            worst["crowbar_fc"] = overlap / (len(CHAINS) * LEVELS * len(STREAM))
            at_stated = worst
    if at_stated is None:
        raise waves.WaveError(f"the stated spacing {stated} ps is not on the grid")
    return passed, at_stated


def all_chains(passed):
    """{spacing: whether every chain keeps its tokens apart there}, for the spacings run"""
    run = set.intersection(*(set(chain) for chain in passed.values()))
    return {spacing: all(chain[spacing] for chain in passed.values()) for spacing in run}


def main():
    folder = waves.bench_folder()
    vdd = waves.bench_vdd()
    stated = stated_spacing(waves.bench_process(), waves.bench_temp(), vdd)
    passed, at_stated = results(folder, vdd, stated)
    print(f"spacing_ns = {least_spacing(all_chains(passed)):.6g}")
    # a chain's own least spacing is known only where it failed before the deck stopped
    for prefix, name in CHAINS.items():
        try:
            print(f"spacing_{name}_ns = {least_spacing(passed[prefix]):.6g}")
        except waves.WaveError:
            pass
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
