"""Figures of the pulse bench: token separation along the chains, pulse widths, the least evaluating
input pulse of each cell, and the crowbar charge."""

import sys

import numpy as np

from benches.post import waves

LEVELS = 6
CELLS = ("buf", "and2", "xor2")
WIDTHS_PS = (10, 20, 30, 40, 60, 90, 130)


def token_starts(data, vdd):
    """Times at which the chain inputs rise, two tokens a chain."""
    time = data["time"]
    starts = sorted(waves.crossings(time, data["v(e_t0)"], vdd / 2, True))
    if len(starts) != 2:
        raise waves.WaveError(f"chain e has {len(starts)} input tokens, not two")
    return starts


def chain_figures(chain_e, chain_o, dyn_e, dyn_o, vdd):
    time = chain_e["time"]
    half = vdd / 2
    first, second = token_starts(chain_e, vdd)
    end = time[-1]
    figures = {"wrong": 0, "spacer_pct": 0.0, "overlap_ps": 0.0, "d_pct": 0.0}
    widths = {}

    for level in range(1, LEVELS + 1):
        # equal tokens: two separate pulses on the true rail, a full spacer between them, none on false
        true_rail = chain_e[f"v(e_t{level})"]
        found = waves.pulses(time, true_rail, half)
        if len(found) != 2 or None in (found[0][1], found[1][1]) or waves.pulses(time, chain_e[f"v(e_f{level})"], half):
            figures["wrong"] += 1
            figures["spacer_pct"] = max(figures["spacer_pct"], 100.0)
        else:
            low = waves.window(time, true_rail, found[0][1], found[1][0]).min()
            figures["spacer_pct"] = max(figures["spacer_pct"], low / vdd * 100)
            widths[level] = (found[0][1] - found[0][0]) * 1e12

        # opposite tokens: one pulse on each rail, never both rails high at once
        opposite_t = chain_o[f"v(o_t{level})"]
        opposite_f = chain_o[f"v(o_f{level})"]
        if len(waves.pulses(time, opposite_t, half)) != 1 or len(waves.pulses(time, opposite_f, half)) != 1:
            figures["wrong"] += 1
        both = (opposite_t > half) & (opposite_f > half)
        figures["overlap_ps"] = max(figures["overlap_ps"], waves.integral(time, both.astype(float)) * 1e12)

        # every evaluation takes its dynamic node fully low
        for node, start, stop in ((dyn_e[f"v(xe{level}.x1.d_t)"], first, second),
                                  (dyn_e[f"v(xe{level}.x1.d_t)"], second, end),
                                  (dyn_o[f"v(xo{level}.x1.d_t)"], first, second),
                                  (dyn_o[f"v(xo{level}.x1.d_f)"], second, end)):
            low = waves.window(time, node, start, stop).min()
            figures["d_pct"] = max(figures["d_pct"], low / vdd * 100)
    return figures, widths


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


def crowbar(chain, rails, vdd, prefix):
    """Charge drawn while a rail's precharge is on (reset low) and its output still high, and all the
    charge drawn, summed over the chain's gates, in fC."""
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
    chain_e = waves.load(folder / "pulse_e.dat")
    chain_o = waves.load(folder / "pulse_o.dat")
    dyn_e = waves.load(folder / "pulse_ed.dat")
    dyn_o = waves.load(folder / "pulse_od.dat")
    reset_e = waves.load(folder / "pulse_er.dat")
    reset_o = waves.load(folder / "pulse_or.dat")
    single = waves.load(folder / "pulse_m.dat")
    skewed = waves.load(folder / "pulse_s.dat")

    figures, widths = chain_figures(chain_e, chain_o, dyn_e, dyn_o, vdd)
    least = least_pulses(single, vdd)
    narrowest = min(list(widths.values()) + [output for _, output in least.values()])
    widest_least = max(width for width, _ in least.values())
    figures["least_ps"] = widest_least
    figures["least_margin"] = narrowest / widest_least
    for cell, (width, output) in least.items():
        figures[f"{cell}_least_ps"] = width
        figures[f"{cell}_least_out_ps"] = output
    if 1 in widths and LEVELS in widths:
        figures["width_first_ps"] = widths[1]
        figures["width_last_ps"] = widths[LEVELS]
        figures["growth_ps"] = (widths[LEVELS] - widths[1]) / (LEVELS - 1)

    # the skewed chain: one token that must survive every level
    skewed_widths = []
    for level in range(1, LEVELS + 1):
        found = waves.pulses(skewed["time"], skewed[f"v(s_t{level})"], vdd / 2)
        if len(found) != 1 or found[0][1] is None:
            figures["wrong"] += 1
            skewed_widths.append(0.0)
        else:
            skewed_widths.append((found[0][1] - found[0][0]) * 1e12)
    figures["skewed_last_ps"] = skewed_widths[-1]
    narrowest = min(narrowest, min(skewed_widths))
    figures["least_margin"] = narrowest / widest_least

    crowbar_e, total_e = crowbar({**chain_e, **reset_e}, ("t",), vdd, "e")
    crowbar_o, total_o = crowbar({**chain_o, **reset_o}, ("t", "f"), vdd, "o")
    figures["crowbar_fc"] = (crowbar_e + crowbar_o) / (4 * LEVELS)
    figures["crowbar_pct"] = (crowbar_e + crowbar_o) / (total_e + total_o) * 100

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (waves.WaveError, KeyError) as error:
        print(f"pulse: {error}", file=sys.stderr)
        sys.exit(1)
