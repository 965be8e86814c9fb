from benches import check_margins, margins

VDD = 1.8
STREAM = ("t", "t", "f", "f", "t")


def rail(starts, floors):
    """PWL of one rail: a 200 ps pulse with 10 ps edges from each start (ns), falling after the k-th
    pulse to floors[k] volts, and to 0 V where no floor is given."""
    points = [(0.0, 0.0)]
    low = 0.0
    for k, start in enumerate(starts):
        points += [(start, low), (start + 0.01, VDD), (start + 0.2, VDD)]
        low = floors.get(k, 0.0)
        points.append((start + 0.21, low))
    return " ".join(f"{time:.3f}n {volts:g}" for time, volts in points)


def deck(stream=STREAM, floors=None, chain="x"):
    """The four chains' sixth levels as sources: every chain carries the stream 0.4 ns apart from
    0.5 ns, and the named chain carries `stream` with its true rail held at `floors` after a pulse."""
    lines = ["* canned streams for the spacing judge"]
    for prefix in check_margins.CHAINS:
        tokens = stream if prefix == chain else STREAM
        starts = {kind: [0.5 + 0.4 * k for k, each in enumerate(tokens) if each == kind] for kind in "tf"}
        held = (floors or {}) if prefix == chain else {}
        lines += [f"v{prefix}t6 {prefix}t6 0 pwl({rail(starts['t'], held)})",
                  f"v{prefix}f6 {prefix}f6 0 pwl({rail(starts['f'], {})})",
                  f"b{prefix}high {prefix}high 0 v=max(v({prefix}t6), v({prefix}f6))"]
    lines += [".control", f"let half = {VDD / 2}", f"let valid = {VDD / 10}", "tran 2p 3n", "let apart = 1",
              check_margins.spacing_judge(), "echo judged = $&apart", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def judged(text, folder):
    done = margins.batch(text, folder)
    figures = margins.parse_figures("\n".join(line for line in done.stdout.splitlines() if line.startswith("judged")))
    assert done.returncode == 0, done.stdout + done.stderr
    return figures["judged"]


def test_a_stream_in_order_with_low_spacers_is_apart(tmp_path):
    assert judged(deck(), tmp_path) == 1


def test_a_stream_out_of_order_in_one_chain_is_not_apart(tmp_path):
    for chain in ("b", "m"):
        assert judged(deck(stream=("t", "f", "t", "f", "t"), chain=chain), tmp_path / chain) == 0


def test_a_spacer_just_above_a_tenth_of_vdd_is_not_apart_and_just_below_is(tmp_path):
    assert judged(deck(floors={0: 0.19}), tmp_path / "above") == 0
    assert judged(deck(floors={0: 0.17}), tmp_path / "below") == 1


def test_a_chain_with_a_token_missing_is_not_apart(tmp_path):
    assert judged(deck(stream=("t", "t", "f", "f"), chain="a"), tmp_path) == 0
