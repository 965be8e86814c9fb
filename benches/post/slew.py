"""Figures of the slew bench: the largest input slew under which every cell gives exactly one output
token, and the count of extra tokens at every tested slew."""

import sys

from benches.post import waves

CELLS = ("buf", "and2", "xor2")
SLEWS_PS = (100, 200, 300, 500, 800, 1200, 1500)


def single_token_slew(data, vdd):
    """(largest slew in ns below which every cell gave one token at every tested slew, extra tokens)"""
    time = data["time"]
    largest = 0.0
    extra_total = 0
    clean = True
    for slew in SLEWS_PS:
        extra = 0
        for cell in CELLS:
            count = len(waves.pulses(time, data[f"v(y{cell}{slew})"], vdd / 2))
            if count == 0:
                raise waves.WaveError(f"{cell} gave no token under a {slew} ps slew")
            extra += count - 1
        extra_total += extra
        if extra == 0 and clean:
            largest = slew / 1000
        else:
            clean = False
    return largest, extra_total


def main():
    folder = waves.bench_folder()
    vdd = waves.bench_vdd()
    largest, extra = single_token_slew(waves.load(folder / "slew.dat"), vdd)
    print(f"single_ns = {largest:.6g}")
    print(f"extra_tokens = {extra}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (waves.WaveError, KeyError) as error:
        print(f"slew: {error}", file=sys.stderr)
        sys.exit(1)
