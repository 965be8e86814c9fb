"""Figures of the skew bench: the largest arrival skew of the B inputs at which both six-deep chains
keep their token, and the narrower last pulse at each skew."""

import sys

from benches.post import waves

LEVELS = 6
GRID_PS = (25, 50, 75, 90, 100, 110, 125, 150, 175, 200, 225, 250, 300, 350)
STOP_S = 4e-9

# s: a buffer, four XOR gates and an AND; n: a buffer and five AND gates
CHAINS = ("s", "n")


def kept(chain, vdd, prefix="s"):
    """Width of the last pulse in ps if every level carries exactly one pulse on the true rail and
    none on the false rail, else None."""
    time = chain["time"]
    width = None
    for level in range(1, LEVELS + 1):
        found = waves.pulses(time, chain[f"v({prefix}_t{level})"], vdd / 2)
        if len(found) != 1 or found[0][1] is None or waves.pulses(time, chain[f"v({prefix}_f{level})"], vdd / 2):
            return None
        width = (found[0][1] - found[0][0]) * 1e12
    return width


def kept_by_all(data, vdd):
    """Narrowest last pulse of the chains in ps, or None if any chain lost its token."""
    widths = [kept(data, vdd, prefix) for prefix in CHAINS]
    if any(width is None for width in widths):
        return None
    return min(widths)


def largest_skew(widths):
    """Largest skew of the grid up to which every smaller skew keeps the token, in ps.

    widths: {skew in ps: last pulse width or None} of the skews run, which must hold every skew of
    the grid from the least up to the first that loses the token (the deck runs none above it)."""
    largest = 0
    for skew in sorted(GRID_PS):
        if skew not in widths:
            raise waves.WaveError(f"no result at {skew} ps, below the first skew that loses the token")
        if widths[skew] is None:
            break
        largest = skew
    return largest


def main():
    folder = waves.bench_folder()
    vdd = waves.bench_vdd()
    widths = {skew: kept_by_all(waves.load(folder / f"skew_{skew}.dat", STOP_S), vdd) for skew in GRID_PS
              if (folder / f"skew_{skew}.dat").exists()}
    print(f"skew_ps = {largest_skew(widths):g}")
    for skew in GRID_PS:
        if widths.get(skew) is not None:
            print(f"last_{skew}_ps = {widths[skew]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (waves.WaveError, KeyError) as error:
        print(f"skew: {error}", file=sys.stderr)
        sys.exit(1)
