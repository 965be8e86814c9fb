import re
from pathlib import Path

import numpy as np
import pytest

from benches import margins
from benches.post import pulse, skew, slew, spacing, waves

ROOT = Path(__file__).resolve().parents[2]
VDD = 1.8
TT = margins.Point("tt", 25.0, VDD)


def square(time, pieces):
    values = np.zeros(len(time))
    for start, end in pieces:
        values[(time >= start) & (time <= end)] = VDD
    return values


def spec_row(name):
    _, _, rows = margins.read_config(ROOT / "signoff/elbow8.toml")
    (row,) = [row for row in rows if row["name"] == name]
    return row


def judged(name, bench, figures):
    ((_, value, _, met),) = margins.worst([spec_row(name)], {(bench, TT): figures})
    return value, met


def test_one_token_at_every_slew_up_to_the_largest():
    time = np.linspace(0, 20e-9, 2001)
    data = {"time": time}
    for cell in slew.CELLS:
        for rate in slew.SLEWS_PS:
            data[f"v(y{cell}{rate})"] = square(time, [(1e-9, 4e-9)])
    largest, extra = slew.single_token_slew(data, VDD)
    assert largest == pytest.approx(slew.SLEWS_PS[-1] / 1000)
    assert extra == 0


def test_a_second_token_just_past_a_slew_ends_the_clean_range():
    time = np.linspace(0, 20e-9, 2001)
    data = {"time": time}
    for cell in slew.CELLS:
        for rate in slew.SLEWS_PS:
            data[f"v(y{cell}{rate})"] = square(time, [(1e-9, 4e-9)])
    # one cell pulses twice at the fourth slew only: the clean range ends at the third
    data[f"v(yand2{slew.SLEWS_PS[3]})"] = square(time, [(1e-9, 4e-9), (5e-9, 6e-9)])
    largest, extra = slew.single_token_slew(data, VDD)
    assert largest == pytest.approx(slew.SLEWS_PS[2] / 1000)
    assert extra == 1


def test_a_cell_that_never_fires_fails():
    time = np.linspace(0, 20e-9, 2001)
    data = {"time": time}
    for cell in slew.CELLS:
        for rate in slew.SLEWS_PS:
            data[f"v(y{cell}{rate})"] = np.zeros(len(time))
    with pytest.raises(waves.WaveError, match="no token"):
        slew.single_token_slew(data, VDD)


def least_data(first_firing):
    """Single-gate outputs in which each cell fires from its width in `first_firing` upward."""
    time = np.linspace(0, 5e-9, 5001)
    data = {"time": time}
    for cell in pulse.CELLS:
        for width in pulse.WIDTHS_PS:
            fires = width >= first_firing[cell]
            data[f"v(y{cell}{width})"] = square(time, [(1e-9, 1.2e-9)]) if fires else np.zeros(len(time))
    return data


def test_the_largest_least_pulse_is_kept_in_either_order():
    ordered = pulse.least_pulses(least_data({"buf": 20, "and2": 40, "xor2": 30}), VDD)
    reversed_order = pulse.least_pulses(least_data({"buf": 40, "and2": 20, "xor2": 30}), VDD)
    assert max(width for width, _ in ordered.values()) == 40
    assert max(width for width, _ in reversed_order.values()) == 40
    assert ordered["and2"][0] == 40 and reversed_order["buf"][0] == 40
    assert ordered["buf"][1] == pytest.approx(200, abs=2)


def test_no_evaluating_pulse_fails():
    with pytest.raises(waves.WaveError, match="no tested input pulse"):
        pulse.least_pulses(least_data({"buf": 20, "and2": 1000, "xor2": 30}), VDD)


# spacing bench

TOKEN_S = 1e-9


def token_windows(level, spacing_s=TOKEN_S, width_s=0.5e-9):
    """(start, end) of each token of the stream at one level"""
    late = level * 0.1e-9
    return [(TOKEN_S + k * spacing_s + late, TOKEN_S + k * spacing_s + late + width_s)
            for k in range(len(spacing.STREAM))]


def stream(time=None, spacing_s=TOKEN_S):
    """Rails and dynamic nodes of every chain carrying the stream apart, each node fully low under
    each evaluation of its rail."""
    if time is None:
        time = np.linspace(0, 8e-9, 8001)
    rails, nodes = {"time": time}, {"time": time}
    for prefix in spacing.CHAINS:
        for level in range(1, spacing.LEVELS + 1):
            windows = token_windows(level, spacing_s)
            for rail in "tf":
                mine = [window for window, token in zip(windows, spacing.STREAM) if token == rail]
                rails[f"v({prefix}_{rail}{level})"] = square(time, mine)
                nodes[f"v(x{prefix}{level}.x1.d_{rail})"] = VDD - square(time, [(start, start + 0.4e-9)
                                                                               for start, _ in mine])
    return rails, nodes


def between(rails, prefix, level, token, volts):
    """Rests the rail of `token` at `volts` between its end and the start of the next token."""
    time = rails["time"]
    windows = token_windows(level)
    rail = rails[f"v({prefix}_{spacing.STREAM[token]}{level})"]
    rail[(time > windows[token][1]) & (time < windows[token + 1][0])] = volts


def test_a_stream_apart_passes_on_every_chain():
    worst, chains = spacing.judge(*stream(), VDD)
    assert worst == {"wrong": 0, "spacer_pct": 0.0, "overlap_ps": 0.0, "d_pct": 0.0}
    assert set(chains) == set(spacing.CHAINS)
    assert all(spacing.separated(figures) for figures in chains.values())


def test_the_stream_covers_each_order_of_two_tokens():
    pairs = {spacing.STREAM[k:k + 2] for k in range(len(spacing.STREAM) - 1)}
    assert pairs == {"tt", "tf", "ff", "ft"}


@pytest.mark.parametrize("prefix", list(spacing.CHAINS))
def test_merged_tokens_fail_the_chain_that_merged_them(prefix):
    rails, nodes = stream()
    between(rails, prefix, 4, 0, VDD)
    worst, chains = spacing.judge(rails, nodes, VDD)
    assert worst["wrong"] == 1 and worst["spacer_pct"] == 100
    assert [name for name, figures in chains.items() if not spacing.separated(figures)] == [prefix]


def test_a_token_on_the_wrong_rail_fails():
    rails, nodes = stream()
    time = rails["time"]
    windows = token_windows(2)
    # the third token, a false one, arrives on the true rail
    rails["v(m_t2)"] = square(time, [windows[0], windows[1], windows[2], windows[4]])
    rails["v(m_f2)"] = square(time, [windows[3]])
    worst, _ = spacing.judge(rails, nodes, VDD)
    assert worst["wrong"] == 1


def test_a_token_still_high_at_the_end_fails():
    rails, nodes = stream()
    time = rails["time"]
    (start, _) = token_windows(6)[4]
    rails["v(a_t6)"][time > start] = VDD
    worst, _ = spacing.judge(rails, nodes, VDD)
    assert worst["wrong"] == 1


def test_overlapping_rails_are_timed():
    rails, nodes = stream()
    time = rails["time"]
    windows = token_windows(2)
    # the first false token starts 100 ps before the second true one ends
    rails["v(x_f2)"] = square(time, [(windows[1][1] - 0.1e-9, windows[2][1]), windows[3]])
    worst, chains = spacing.judge(rails, nodes, VDD)
    assert worst["overlap_ps"] == pytest.approx(100, abs=2)
    assert chains["x"]["spacer_pct"] == 100
    assert not spacing.separated(worst)


@pytest.mark.parametrize("token", [0, 1, 2, 3])
def test_the_spacer_after_each_token_of_the_stream_is_read(token):
    # 0.3 V of 1.8 V is 16.667 %
    rails, nodes = stream()
    between(rails, "b", 3, token, 0.3)
    worst, _ = spacing.judge(rails, nodes, VDD)
    assert round(worst["spacer_pct"], 3) == 16.667
    assert worst["wrong"] == 0


@pytest.mark.parametrize("first, second", [(("a", 0.3), ("m", 0.09)), (("a", 0.09), ("m", 0.3))])
def test_the_highest_spacer_of_the_chains_is_kept_in_either_order(first, second):
    rails, nodes = stream()
    between(rails, first[0], 2, 1, first[1])
    between(rails, second[0], 5, 2, second[1])
    worst, _ = spacing.judge(rails, nodes, VDD)
    assert round(worst["spacer_pct"], 3) == 16.667


@pytest.mark.parametrize("volts, share, met", [(0.1798, 9.989, True), (0.1802, 10.011, False)])
def test_a_spacer_just_inside_and_just_past_the_limit(volts, share, met):
    assert spec_row("pulse_spacer")["max"] == 10
    rails, nodes = stream()
    between(rails, "x", spacing.LEVELS, 2, volts)
    worst, _ = spacing.judge(rails, nodes, VDD)
    assert round(worst["spacer_pct"], 3) == share
    assert judged("pulse_spacer", "spacing", worst)[1] == met
    assert spacing.separated(worst) == met


def weak_evaluation(nodes, prefix, level, rail, volts):
    """The node of `rail` falls only to `volts` under its second evaluation."""
    time = nodes["time"]
    node = nodes[f"v(x{prefix}{level}.x1.d_{rail})"]
    second = [window for window, token in zip(token_windows(level), spacing.STREAM) if token == rail][1]
    node[(time > second[0]) & (node < VDD / 2)] = volts


@pytest.mark.parametrize("volts, share, met", [(0.1798, 9.989, True), (0.1802, 10.011, False)])
def test_a_node_just_inside_and_just_past_the_limit(volts, share, met):
    assert spec_row("pulse_node")["max"] == 10
    rails, nodes = stream()
    weak_evaluation(nodes, "a", 3, "t", volts)
    worst, _ = spacing.judge(rails, nodes, VDD)
    assert round(worst["d_pct"], 3) == share
    assert judged("pulse_node", "spacing", worst)[1] == met
    assert spacing.separated(worst) == met


@pytest.mark.parametrize("rail", ["t", "f"])
def test_the_node_of_each_rail_is_read_under_its_own_tokens(rail):
    rails, nodes = stream()
    weak_evaluation(nodes, "m", 4, rail, 0.3)
    worst, _ = spacing.judge(rails, nodes, VDD)
    assert round(worst["d_pct"], 3) == 16.667


@pytest.mark.parametrize("levels", [{2: 0.3, 5: 0.09}, {2: 0.09, 5: 0.3}])
def test_the_highest_node_is_kept_in_either_order(levels):
    rails, nodes = stream()
    for level, volts in levels.items():
        weak_evaluation(nodes, "x", level, "f", volts)
    worst, _ = spacing.judge(rails, nodes, VDD)
    assert round(worst["d_pct"], 3) == 16.667


@pytest.mark.parametrize("first, second", [(0.3, 0.09), (0.09, 0.3)])
def test_the_weaker_of_two_evaluations_is_the_node_figure(first, second):
    time = np.linspace(0, 4e-9, 4001)
    node = np.full(len(time), VDD)
    node[(time > 1.0e-9) & (time < 1.2e-9)] = first
    node[(time > 2.0e-9) & (time < 2.2e-9)] = second
    pulses = [(1.1e-9, 1.5e-9), (2.1e-9, 2.5e-9)]
    assert spacing.node_low(time, node, pulses) == pytest.approx(0.3)


def test_the_lowest_level_takes_the_interpolated_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([1.0, 1.0, 0.0, 1.0])
    assert spacing.lowest(time, values, 1.25, 1.75) == pytest.approx(0.25)
    assert spacing.lowest(time, values, 0.5, 2.5) == pytest.approx(0.0)


def at_limits(**changes):
    return {"wrong": 0, "spacer_pct": 10.0, "overlap_ps": 0.0, "d_pct": 10.0, **changes}


@pytest.mark.parametrize("figures, apart", [
    (at_limits(), True), (at_limits(spacer_pct=10.001), False), (at_limits(d_pct=10.001), False),
    (at_limits(overlap_ps=0.001), False), (at_limits(wrong=1), False)])
def test_separation_at_and_just_past_each_limit(figures, apart):
    assert spacing.separated(figures) == apart


def grid(failing):
    return {spacing_ps: spacing_ps not in failing for spacing_ps in spacing.GRID_PS}


def test_the_least_spacing_is_where_the_passing_range_begins():
    assert spacing.least_spacing(grid(set())) == pytest.approx(0.25)
    assert spacing.least_spacing(grid({250, 275, 300, 325})) == pytest.approx(0.35)


def test_a_failing_spacing_above_a_passing_range_moves_the_least_spacing_up():
    assert spacing.least_spacing(grid({250, 275, 300, 325, 500})) == pytest.approx(0.525)
    assert spacing.least_spacing(grid({250, 900})) == pytest.approx(1.0)


def test_every_spacing_failing_fails():
    with pytest.raises(waves.WaveError, match="do not stay apart"):
        spacing.least_spacing(grid(set(spacing.GRID_PS)))
    with pytest.raises(waves.WaveError, match="do not stay apart"):
        spacing.least_spacing(grid({spacing.GRID_PS[-1]}))


def test_a_spacing_without_a_result_fails():
    passed = grid(set())
    del passed[700]
    with pytest.raises(waves.WaveError, match="700"):
        spacing.least_spacing(passed)


def test_spacings_below_the_first_failure_need_no_result():
    passed = {spacing_ps: True for spacing_ps in spacing.GRID_PS if spacing_ps >= 450}
    passed[425] = False
    passed[350] = False
    assert spacing.least_spacing(passed) == pytest.approx(0.45)


def test_the_deck_runs_the_stated_spacings_after_its_first_failure():
    text = (ROOT / "benches" / "spacing.sp").read_text()
    (skipped,) = re.findall(r"^\s*if \(failed = 1\) and (.*)$", text, re.M)
    kept = {int(value) for value in re.findall(r"\$s <> (\d+)", skipped)}
    assert kept == {spacing.STATED_TYPICAL_PS, spacing.STATED_PS}
    # the typical spacing is kept where the supply is that of the only point that states it
    assert re.search(r"^let typical = abs\(vdd - 1\.8\) lt 0\.005$", text, re.M)
    assert f"(($s <> {spacing.STATED_TYPICAL_PS}) or (typical = 0))" in skipped
    assert all(spacing.stated_spacing(process, temp, vdd) == spacing.STATED_PS
               for process in ("tt", "ss", "ff", "sf", "fs") for temp in (-40.0, 25.0, 100.0) for vdd in (1.6, 1.95))
    assert foreach_grid(text.splitlines()) == tuple(sorted(spacing.GRID_PS, reverse=True))


@pytest.mark.parametrize("order", [("b", "m"), ("m", "b")])
def test_a_spacing_passes_only_where_every_chain_passes(order):
    passed = {prefix: grid(set()) for prefix in spacing.CHAINS}
    passed[order[0]] = grid({250, 275})
    passed[order[1]] = grid({250, 275, 300, 325, 350, 375})
    assert spacing.least_spacing(spacing.all_chains(passed)) == pytest.approx(0.4)


@pytest.mark.parametrize("process, temp, vdd, stated", [
    ("tt", 25.0, 1.80, 350), ("tt", 25.0, 1.60, 600), ("tt", 25.0, 1.95, 600), ("tt", 100.0, 1.80, 600),
    ("tt", -40.0, 1.80, 600), ("ss", 25.0, 1.80, 600), ("ff", 25.0, 1.80, 600), ("sf", 25.0, 1.80, 600)])
def test_the_stated_spacing_is_the_typical_one_only_at_tt_25_c_and_1_8_v(process, temp, vdd, stated):
    assert spacing.stated_spacing(process, temp, vdd) == stated


def test_both_stated_spacings_are_on_the_grid():
    assert spacing.STATED_TYPICAL_PS in spacing.GRID_PS and spacing.STATED_PS in spacing.GRID_PS


def test_the_stop_time_grows_with_the_spacing():
    # five tokens from 0.5 ns, the last one four spacings later, and 3 ns after it
    assert spacing.stop_time(250) == pytest.approx(4.5e-9)
    assert spacing.stop_time(1000) == pytest.approx(7.5e-9)


@pytest.mark.parametrize("rails", [("t",), ("f",), ("t", "f")])
def test_crowbar_charge_counts_the_overlap_of_either_rail(rails):
    # 1 mA over 1 ns is 1000 fC a gate; each rail's reset falls 0.1 ns before its output does, so a
    # rail that pulses adds 0.1 ns of overlap, and the false rail pulses 0.3 ns after the true one
    time = np.linspace(0, 1e-9, 1001)
    data = {"time": time}
    windows = {"t": (0.2e-9, 0.4e-9), "f": (0.5e-9, 0.7e-9)}
    for level in range(1, spacing.LEVELS + 1):
        data[f"i(v.xb{level}.vp)"] = np.full(len(time), -1e-3)
        for rail, (start, end) in windows.items():
            pulsed = rail in rails
            data[f"v(xb{level}.x1.r_{rail})"] = VDD - square(time, [(end - 0.1e-9, end + 0.1e-9)] if pulsed else [])
            data[f"v(b_{rail}{level})"] = square(time, [(start, end)] if pulsed else [])
    overlap, total = spacing.crowbar(data, VDD, "b")
    assert total == pytest.approx(6000, rel=1e-6)
    assert overlap == pytest.approx(600 * len(rails), abs=10 * len(rails))


def write(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def spacing_folder(folder, least_ps, merging="a"):
    """Spacing bench files in which chain `merging` merges the last two tokens at its last level below
    `least_ps`; every gate draws 1 mA while its output is high, and each reset falls 50 ps before
    its output does."""
    for spacing_ps in spacing.GRID_PS:
        time = np.linspace(0, spacing.stop_time(spacing_ps), 1201)
        rails, nodes = {"time": time}, {"time": time}
        resets = {"time": time}
        gap = spacing_ps * 1e-12
        for prefix in spacing.CHAINS:
            for level in range(1, spacing.LEVELS + 1):
                windows = [(0.5e-9 + k * gap + level * 0.05e-9, 0.5e-9 + k * gap + level * 0.05e-9 + 0.15e-9)
                           for k in range(len(spacing.STREAM))]
                if prefix == merging and level == spacing.LEVELS and spacing_ps < least_ps:
                    windows = windows[:3] + [(windows[3][0], windows[4][1])]
                    stream_rails = "ttff"
                else:
                    stream_rails = spacing.STREAM
                for rail in "tf":
                    mine = [window for window, token in zip(windows, stream_rails) if token == rail]
                    rails[f"v({prefix}_{rail}{level})"] = square(time, mine)
                    nodes[f"v(x{prefix}{level}.x1.d_{rail})"] = VDD - square(time, mine)
                    resets[f"v(x{prefix}{level}.x1.r_{rail})"] = VDD - square(time, [(end - 50e-12, end + 100e-12)
                                                                                     for _, end in mine])
                resets[f"i(v.x{prefix}{level}.vp)"] = -1e-3 * square(time, windows) / VDD
        write(folder / f"spacing_{spacing_ps}.dat", rails)
        write(folder / f"spacing_d_{spacing_ps}.dat", nodes)
        write(folder / f"spacing_r_{spacing_ps}.dat", resets)


def run_post(module, folder, monkeypatch, capsys, process="tt", temp="25", vdd="1.8"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    assert module.main() == 0
    return margins.parse_figures(capsys.readouterr().out)


@pytest.fixture(scope="module")
def spacing_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spacing")
    spacing_folder(folder, 375)
    return folder


def test_the_spacing_script_reads_its_grid_at_tt(spacing_files, monkeypatch, capsys):
    figures = run_post(spacing, spacing_files, monkeypatch, capsys)
    assert figures["spacing_ns"] == pytest.approx(0.375)
    assert figures["spacing_and2_ns"] == pytest.approx(0.375)
    assert figures["spacing_buf_ns"] == figures["spacing_xor2_ns"] == figures["spacing_mixed_ns"] == pytest.approx(0.25)
    assert figures["stated_ns"] == pytest.approx(0.35)
    # at the stated 350 ps the last level of the AND chain merges its last two tokens
    assert figures["wrong"] == 1 and figures["spacer_pct"] == 100


def test_the_spacing_script_judges_other_points_at_600_ps(spacing_files, monkeypatch, capsys):
    figures = run_post(spacing, spacing_files, monkeypatch, capsys, process="ss", temp="100", vdd="1.8")
    assert figures["stated_ns"] == pytest.approx(0.6)
    assert figures["wrong"] == 0 and figures["spacer_pct"] == 0
    # the reset overlaps the last 50 ps of each 150 ps output; a step (4.1 ps here) counts only when
    # the overlap holds at both of its ends, which loses up to a step at each end
    assert 50 / 150 * 100 * 0.83 <= figures["crowbar_pct"] <= 50 / 150 * 100
    assert 50 * 0.83 <= figures["crowbar_fc"] <= 50


def test_files_missing_below_the_first_failure_are_not_read(tmp_path, monkeypatch, capsys):
    spacing_folder(tmp_path, 375)
    for kind in ("", "d_", "r_"):
        (tmp_path / f"spacing_{kind}325.dat").unlink()
    figures = run_post(spacing, tmp_path, monkeypatch, capsys)
    assert figures["spacing_ns"] == pytest.approx(0.375)
    assert figures["spacing_and2_ns"] == pytest.approx(0.375)
    # the other chains passed at every spacing run, so their own least spacing is not known
    assert "spacing_buf_ns" not in figures


@pytest.mark.parametrize("name", ["spacing_350.dat", "spacing_d_700.dat"])
def test_a_missing_stated_spacing_or_grid_file_fails(tmp_path, monkeypatch, name):
    spacing_folder(tmp_path, 375)
    (tmp_path / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(waves.WaveError, match=name):
        spacing.main()


def test_a_run_that_stops_before_its_stop_time_fails(tmp_path):
    time = np.linspace(0, spacing.stop_time(500) * 0.9, 11)
    write(tmp_path / "spacing_500.dat", {"time": time, "v(b_t1)": np.zeros(len(time))})
    with pytest.raises(waves.WaveError, match="stopped"):
        spacing.load(tmp_path, 500)


@pytest.mark.parametrize("name, text", [("SIGNOFF_PROCESS", "nokit"), ("SIGNOFF_PROCESS", ""),
                                        ("SIGNOFF_TEMP", "hot"), ("SIGNOFF_TEMP", "")])
def test_the_spacing_script_refuses_a_garbled_point(spacing_files, monkeypatch, name, text):
    monkeypatch.setenv("SIGNOFF_DIR", str(spacing_files))
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv(name, text)
    with pytest.raises(waves.WaveError, match=name):
        spacing.main()


# skew bench

def skewed_chain(lost_level=None, false_level=None, split_level=None, prefix="s", shrink_ps=10):
    time = np.linspace(0, 4e-9, 4001)
    chain = {"time": time}
    for level in range(1, skew.LEVELS + 1):
        start = 0.5e-9 + level * 0.1e-9
        width = 0.2e-9 - level * shrink_ps * 1e-12
        pieces = [(start, start + width)]
        if level == split_level:
            pieces = [(start, start + 0.05e-9), (start + 0.1e-9, start + width)]
        chain[f"v({prefix}_t{level})"] = np.zeros(len(time)) if level == lost_level else square(time, pieces)
        chain[f"v({prefix}_f{level})"] = square(time, pieces) if level == false_level else np.zeros(len(time))
    return chain


def both_chains(s_fault=None, n_fault=None, s_shrink=10, n_shrink=10):
    return {**skewed_chain(**(s_fault or {}), shrink_ps=s_shrink),
            **skewed_chain(**(n_fault or {}), prefix="n", shrink_ps=n_shrink)}


def test_a_kept_token_gives_the_last_width():
    assert skew.kept(skewed_chain(), VDD) == pytest.approx(140, abs=2)


@pytest.mark.parametrize("fault", [{"lost_level": 3}, {"false_level": 6}, {"split_level": 2}])
def test_a_lost_misplaced_or_split_token_is_not_kept(fault):
    assert skew.kept(skewed_chain(**fault), VDD) is None


@pytest.mark.parametrize("lost_in", ["s", "n"])
def test_a_token_lost_in_either_chain_is_not_kept(lost_in):
    fault = {"lost_level": 4}
    data = both_chains(s_fault=fault) if lost_in == "s" else both_chains(n_fault=fault)
    assert skew.kept_by_all(data, VDD) is None


@pytest.mark.parametrize("shrinks", [(10, 20), (20, 10)])
def test_the_narrower_last_pulse_of_the_two_chains(shrinks):
    data = both_chains(s_shrink=shrinks[0], n_shrink=shrinks[1])
    assert skew.kept_by_all(data, VDD) == pytest.approx(80, abs=2)


def test_a_skew_file_without_the_and_chain_fails():
    with pytest.raises(KeyError):
        skew.kept_by_all(skewed_chain(), VDD)


def skews(failing, descending=False):
    order = sorted(skew.GRID_PS, reverse=descending)
    return {skew_ps: (None if skew_ps in failing else 150.0) for skew_ps in order}


@pytest.mark.parametrize("descending", [False, True])
def test_a_failing_skew_in_the_middle_ends_the_range(descending):
    assert skew.largest_skew(skews(set(), descending)) == 350
    assert skew.largest_skew(skews({110}, descending)) == 100
    assert skew.largest_skew(skews({110, 300}, descending)) == 100
    assert skew.largest_skew(skews({25}, descending)) == 0


@pytest.mark.parametrize("failing, met", [({110}, True), ({100}, False)])
def test_the_skew_row_just_inside_and_just_past(failing, met):
    assert spec_row("pulse_skew")["min"] == 100
    figures = {"skew_ps": skew.largest_skew(skews(failing))}
    assert judged("pulse_skew", "skew", figures)[1] == met


def test_a_skew_without_a_result_fails():
    widths = skews(set())
    del widths[90]
    with pytest.raises(waves.WaveError, match="90"):
        skew.largest_skew(widths)


def test_skews_above_the_first_loss_need_no_result():
    widths = {25: 150.0, 50: 150.0, 75: None}
    assert skew.largest_skew(widths) == 50


def test_a_missing_skew_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(waves.WaveError, match="no result at 25 ps"):
        skew.main()


def test_a_garbled_skew_file_fails(tmp_path, monkeypatch):
    (tmp_path / "skew_25.dat").write_text("time v(s_t1)\n0 0\n1e-12 0.9x\n2e-12 1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(waves.WaveError, match="garbled"):
        skew.main()


def test_the_skew_deck_stops_where_a_level_loses_its_one_pulse():
    text = (ROOT / "benches" / "skew.sp").read_text()
    assert re.search(r"^\s*if \(abs\(rises_t - 1\) gt 0\.5\) or \(rises_f gt 0\.5\)$", text, re.M)
    assert re.search(r"^\s*foreach chain (\w+) (\w+)$", text, re.M).groups() == skew.CHAINS
    assert re.search(r"^\s*foreach level ([\d ]+)$", text, re.M).group(1).split() == [
        str(level) for level in range(1, skew.LEVELS + 1)]


# pulse bench

def pulse_chain(prefix, rail, widths_ps):
    """One token along a chain, `widths_ps[level]` wide at each level; a width of None loses it."""
    time = np.linspace(0, 4e-9, 8001)
    other = "f" if rail == "t" else "t"
    chain = {"time": time}
    for level in range(0, pulse.LEVELS + 1):
        start = 0.5e-9 + level * 0.05e-9
        width = widths_ps.get(level, 200)
        chain[f"v({prefix}_{rail}{level})"] = np.zeros(len(time)) if width is None else square(time, [(start, start + width * 1e-12)])
        chain[f"v({prefix}_{other}{level})"] = np.zeros(len(time))
    return chain


def test_the_widths_along_a_chain():
    widths = pulse.chain_widths(pulse_chain("u", "f", {1: 250, 6: 180}), "u", "f", VDD)
    assert sorted(widths) == list(range(1, pulse.LEVELS + 1))
    assert widths[1] == pytest.approx(250, abs=1) and widths[6] == pytest.approx(180, abs=1)


def test_a_lost_or_misplaced_token_leaves_its_level_out():
    widths = pulse.chain_widths(pulse_chain("g", "t", {4: None}), "g", "t", VDD)
    assert sorted(widths) == [1, 2, 3, 5, 6]
    chain = pulse_chain("k", "t", {})
    chain["v(k_f2)"] = chain["v(k_t2)"].copy()
    assert 2 not in pulse.chain_widths(chain, "k", "t", VDD)


def widths_of(third, fourth, last):
    return {1: 150.0, 2: 120.0, 3: third, 4: fourth, 5: (fourth + last) / 2, 6: last}


@pytest.mark.parametrize("widths, settle, met", [
    (widths_of(100.0, 104.99, 100.0), 4.99, True), (widths_of(100.0, 105.01, 100.0), 5.01, False),
    (widths_of(100.0, 95.01, 100.0), 4.99, True), (widths_of(100.0, 94.99, 100.0), 5.01, False)])
def test_settling_just_inside_and_just_past_5_percent(widths, settle, met):
    assert spec_row("pulse_settle")["max"] == 5
    found, growth = pulse.regeneration(widths)
    assert round(found, 3) == settle and growth == 0
    assert judged("pulse_settle", "pulse", {"settle_pct": found})[1] == met


@pytest.mark.parametrize("last, growth, met", [(102.97, 0.99, True), (103.03, 1.01, False),
                                               (97.03, -0.99, True), (96.97, -1.01, False)])
def test_growth_just_inside_and_just_past_1_percent_a_level(last, growth, met):
    row = spec_row("pulse_growth")
    assert (row["min"], row["max"]) == (-1, 1)
    _, found = pulse.regeneration(widths_of(100.0, 100.0, last))
    assert round(found, 3) == growth
    assert judged("pulse_growth", "pulse", {"growth_pct": found}) == (pytest.approx(found), met)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_worst_chain_in_either_order(reverse):
    # settles 3 % and grows 1 %, settles 2.913 % and shrinks 0.971 % a level
    growing, shrinking = widths_of(100.0, 100.0, 103.0), widths_of(103.0, 103.0, 100.0)
    settle, growth = pulse.worst_regeneration([shrinking, growing][::-1 if reverse else 1])
    assert round(settle, 3) == 3.0 and round(growth, 3) == 1.0
    shrinking = widths_of(104.0, 104.0, 100.0)
    settle, growth = pulse.worst_regeneration([shrinking, growing][::-1 if reverse else 1])
    assert round(settle, 3) == 4.0 and round(growth, 3) == -1.282


@pytest.mark.parametrize("reverse", [False, True])
def test_a_chain_that_lost_a_level_fails_both_rows(reverse):
    broken = widths_of(100.0, 100.0, 100.0)
    del broken[2]
    chains = [widths_of(100.0, 100.0, 100.5), broken][::-1 if reverse else 1]
    assert pulse.worst_regeneration(chains) == (100.0, 100.0)


@pytest.mark.parametrize("first, second", [(0.05, 0.2), (0.2, 0.05)])
def test_the_highest_node_low_in_either_order(first, second):
    time = np.linspace(0, 1, 11)
    nodes = {"time": time, "v(xg1.x1.d_t)": np.where(time > 0.5, first, VDD),
             "v(xh1.x1.d_t)": np.where(time > 0.5, second, VDD)}
    assert pulse.node_lows(nodes, VDD) == pytest.approx(0.2 / VDD * 100)


def pulse_folder(folder, widths_of_chain):
    time = np.linspace(0, 4e-9, 8001)
    for prefix, rail in pulse.CHAINS.items():
        write(folder / f"pulse_{prefix}.dat", pulse_chain(prefix, rail, widths_of_chain.get(prefix, {})))
    skewed = pulse_chain("s", "t", {})
    write(folder / "pulse_s.dat", {name: values for name, values in skewed.items() if not name.endswith("0)")})
    nodes = {"time": time}
    for prefix, rail in pulse.CHAINS.items():
        for level in range(1, pulse.LEVELS + 1):
            nodes[f"v(x{prefix}{level}.x1.d_{rail})"] = np.where(time > 1e-9, 0.01, VDD)
    write(folder / "pulse_d.dat", nodes)
    write(folder / "pulse_m.dat", least_data({"buf": 20, "and2": 30, "xor2": 30}))


def test_the_pulse_script_reports_a_shrinking_chain_beside_a_growing_one(tmp_path, monkeypatch, capsys):
    # h grows 0.5 % a level, w shrinks 1.5 % a level
    pulse_folder(tmp_path, {"h": {3: 200, 4: 201, 5: 202, 6: 203}, "w": {3: 200, 4: 197, 5: 194, 6: 191}})
    figures = run_post(pulse, tmp_path, monkeypatch, capsys)
    assert figures["wrong"] == 0
    assert figures["growth_pct"] == pytest.approx(-1.5, abs=0.02)
    assert not judged("pulse_growth", "pulse", figures)[1]
    assert figures["least_margin"] == pytest.approx(191 / 30, rel=0.01)


def test_the_pulse_script_fails_without_its_node_file(tmp_path, monkeypatch):
    pulse_folder(tmp_path, {})
    (tmp_path / "pulse_d.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(waves.WaveError, match="pulse_d.dat"):
        pulse.main()


# the decks against what their post scripts read

def deck_lines(name):
    return (ROOT / "benches" / name).read_text().splitlines()


def written(lines, file_pattern):
    """Vectors of the wrdata lines whose file matches `file_pattern`."""
    found = []
    for line in lines:
        words = line.split()
        if words[:1] == ["wrdata"] and re.fullmatch(file_pattern, words[1]):
            found += words[2:]
    return found


def levels_of(lines, chain):
    """{level: subcircuit} of a chain's instances; the level after the last measured one is its load."""
    found = {}
    for line in lines:
        match = re.match(rf"^x{chain}(\d+) .* (\w+)$", line)
        if match:
            found[int(match.group(1))] = match.group(2)
    return found


def cell_of(subcircuit):
    """andlevel and andskewed are both an AND level"""
    return re.sub(r"(level|skewed)$", "", subcircuit)


def assert_loaded_levels(lines, chain, first, last):
    levels = levels_of(lines, chain)
    assert sorted(levels) == list(range(first, last + 2)), chain
    assert cell_of(levels[last + 1]) == cell_of(levels[last]), chain


def foreach_grid(lines):
    (grid,) = [tuple(int(word) for word in line.split()[2:]) for line in lines if line.strip().startswith("foreach s ")]
    return grid


def test_the_pulse_script_reads_every_level_of_the_deck():
    lines = deck_lines("pulse.sp")
    every = list(range(1, pulse.LEVELS + 1))
    for prefix, rail in pulse.CHAINS.items():
        assert_loaded_levels(lines, prefix, 0, pulse.LEVELS)
        vectors = written(lines, f"pulse_{prefix}.dat")
        for name in (f"v({prefix}_t{level})" for level in every):
            assert name in vectors
        for name in (f"v({prefix}_f{level})" for level in every):
            assert name in vectors
        nodes = written(lines, "pulse_d.dat")
        assert [level for level in every if f"v(x{prefix}{level}.x1.d_{rail})" in nodes] == every, prefix
    assert_loaded_levels(lines, "s", 1, pulse.LEVELS)
    assert written(lines, "pulse_s.dat") == [f"v(s_{rail}{level})" for level in every for rail in "tf"]


def test_the_spacing_script_reads_every_level_and_spacing_of_the_deck():
    lines = deck_lines("spacing.sp")
    every = range(1, spacing.LEVELS + 1)
    for chain in spacing.CHAINS:
        first = 1 if chain == "m" else 0
        assert_loaded_levels(lines, chain, first, spacing.LEVELS)
    vectors = written(lines, r"spacing_\{\$s\}\.dat")
    nodes = written(lines, r"spacing_d_\{\$s\}\.dat")
    resets = written(lines, r"spacing_r_\{\$s\}\.dat")
    for chain in spacing.CHAINS:
        assert all(f"v({chain}_{rail}{level})" in vectors for level in every for rail in "tf"), chain
        assert all(f"v(x{chain}{level}.x1.d_{rail})" in nodes for level in every for rail in "tf"), chain
        assert all(f"v(x{chain}{level}.x1.r_{rail})" in resets for level in every for rail in "tf"), chain
        assert all(f"i(v.x{chain}{level}.vp)" in resets for level in every), chain
    assert sorted(foreach_grid(lines)) == sorted(spacing.GRID_PS)


def test_the_spacing_deck_sends_the_stream_that_its_script_reads():
    text = (ROOT / "benches" / "spacing.sp").read_text()
    (tokens,) = re.findall(r"^\s*foreach k ([\d ]+)$", text, re.M)
    (false_tokens,) = re.findall(r"^\s*if (\(\$k = \d\)(?: or \(\$k = \d\))*)$", text, re.M)
    count = len(tokens.split())
    falses = {int(k) for k in re.findall(r"\$k = (\d)", false_tokens)}
    assert "".join("f" if k in falses else "t" for k in range(count)) == spacing.STREAM
    seconds = {name: float(value.replace("n", "e-9")) for name, value in re.findall(r"^\s*let (t1|tail) = (\S+)$", text, re.M)}
    assert seconds == {"t1": spacing.FIRST_S, "tail": spacing.TAIL_S}
    assert re.search(r"^\s*let stop = t1 \+ 4 \* gap \+ tail$", text, re.M)
    assert len(spacing.STREAM) - 1 == 4


def test_the_skew_script_reads_every_level_and_skew_of_the_deck():
    lines = deck_lines("skew.sp")
    every = range(1, skew.LEVELS + 1)
    for chain in skew.CHAINS:
        assert_loaded_levels(lines, chain, 1, skew.LEVELS)
    vectors = written(lines, r"skew_\{\$s\}\.dat")
    assert all(f"v({chain}_{rail}{level})" in vectors for chain in skew.CHAINS for level in every for rail in "tf")
    assert foreach_grid(lines) == skew.GRID_PS


def test_the_post_scripts_read_every_width_and_slew_of_their_decks():
    widths = {(cell, int(width)) for line in deck_lines("pulse.sp")
              for cell, width in re.findall(r"^x(buf|and2|xor2)\d+ \S+ vgnd vpb vnb \w+pulse w=(\d+)p$", line)}
    assert widths == {(cell, width) for cell in pulse.CELLS for width in pulse.WIDTHS_PS}
    slews = {(cell, int(rate)) for line in deck_lines("slew.sp")
             for cell, rate in re.findall(r"^x(buf|and2|xor2)\d+ \S+ vgnd vpb vnb \w+slew slew=(\d+)p$", line)}
    assert slews == {(cell, rate) for cell in slew.CELLS for rate in slew.SLEWS_PS}
