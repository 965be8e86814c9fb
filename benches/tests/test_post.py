import re
from pathlib import Path

import numpy as np
import pytest

from benches import margins
from benches.post import pulse, slew, waves

ROOT = Path(__file__).resolve().parents[2]
VDD = 1.8


def square(time, pieces):
    values = np.zeros(len(time))
    for start, end in pieces:
        values[(time >= start) & (time <= end)] = VDD
    return values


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


def chains(merge_level=None, overlap_level=None):
    """Chain waveforms: equal tokens at 1 ns and 3 ns, opposite tokens at the same times."""
    time = np.linspace(0, 6e-9, 6001)
    e = {"time": time, "v(e_t0)": square(time, [(1e-9, 1.2e-9), (3e-9, 3.2e-9)]), "v(e_f0)": np.zeros(len(time))}
    o = {"time": time}
    dyn_e, dyn_o = {"time": time}, {"time": time}
    for level in range(1, pulse.LEVELS + 1):
        late = level * 0.1e-9
        pieces = [(1e-9 + late, 1.5e-9 + late), (3e-9 + late, 3.5e-9 + late)]
        if level == merge_level:
            pieces = [(1e-9 + late, 3.5e-9 + late)]
        e[f"v(e_t{level})"] = square(time, pieces)
        e[f"v(e_f{level})"] = np.zeros(len(time))
        o[f"v(o_t{level})"] = square(time, [pieces[0]])
        o[f"v(o_f{level})"] = square(time, [(3e-9 + late, 3.5e-9 + late)])
        if level == overlap_level:
            o[f"v(o_f{level})"] = square(time, [(1.4e-9 + late, 3.5e-9 + late)])
        low = VDD - square(time, [(1e-9 + late, 1.4e-9 + late), (3e-9 + late, 3.4e-9 + late)])
        dyn_e[f"v(xe{level}.x1.d_t)"] = low
        dyn_o[f"v(xo{level}.x1.d_t)"] = low
        dyn_o[f"v(xo{level}.x1.d_f)"] = low
    return e, o, dyn_e, dyn_o


def test_separate_tokens_pass():
    figures, widths = pulse.chain_figures(*chains(), VDD)
    assert figures["wrong"] == 0 and figures["spacer_pct"] == 0 and figures["overlap_ps"] == 0
    assert widths[1] == pytest.approx(500, abs=2)


def test_merged_tokens_fail_the_spacer():
    figures, _ = pulse.chain_figures(*chains(merge_level=4), VDD)
    assert figures["wrong"] == 1
    assert figures["spacer_pct"] == 100


def test_overlapping_rails_are_timed():
    figures, _ = pulse.chain_figures(*chains(overlap_level=2), VDD)
    assert figures["overlap_ps"] == pytest.approx(100, abs=2)


def with_spacers(levels):
    """The chains of `chains()`, with the true rail of each level in `levels` resting at that many volts
    between its two pulses."""
    e, o, dyn_e, dyn_o = chains()
    time = e["time"]
    for level, volts in levels.items():
        rail = e[f"v(e_t{level})"]
        (_, end), (start, _) = waves.pulses(time, rail, VDD / 2)
        rail[(time > end) & (time < start)] = volts
    return e, o, dyn_e, dyn_o


def test_a_partly_discharged_spacer_is_its_share_of_vdd():
    # 0.3 V of 1.8 V is 16.667 %
    figures, _ = pulse.chain_figures(*with_spacers({3: 0.3}), VDD)
    assert round(figures["spacer_pct"], 3) == 16.667
    assert figures["wrong"] == 0


def test_the_highest_spacer_is_kept_in_either_order():
    # 0.09 V of 1.8 V is 5 %
    for levels in ({2: 0.3, 5: 0.09}, {2: 0.09, 5: 0.3}):
        figures, _ = pulse.chain_figures(*with_spacers(levels), VDD)
        assert round(figures["spacer_pct"], 3) == 16.667


def spacer_row():
    _, _, rows = margins.read_config(ROOT / "signoff/elbow8.toml")
    (row,) = [row for row in rows if row["name"] == "pulse_spacer"]
    return row


@pytest.mark.parametrize("volts, share, met", [(0.1798, 9.989, True), (0.1802, 10.011, False)])
def test_a_spacer_just_inside_and_just_past_the_limit(volts, share, met):
    row = spacer_row()
    assert row["max"] == 10
    figures, _ = pulse.chain_figures(*with_spacers({pulse.LEVELS: volts}), VDD)
    assert round(figures["spacer_pct"], 3) == share
    ((_, _, _, judged),) = margins.worst([row], {("pulse", margins.Point("tt", 25.0, VDD)): figures})
    assert judged == met


def deck_lines(name):
    return (ROOT / "benches" / name).read_text().splitlines()


def test_the_pulse_script_reads_every_level_of_the_deck():
    lines = deck_lines("pulse.sp")
    for chain in "eos":
        levels = sorted(int(found) for line in lines for found in re.findall(rf"^x{chain}(\d+) ", line))
        assert levels == list(range(1, pulse.LEVELS + 1)), chain
    written = " ".join(line for line in lines if line.startswith("wrdata "))
    for pattern in (r"v\(e_t(\d+)\)", r"v\(o_f(\d+)\)", r"v\(s_t(\d+)\)", r"v\(xe(\d+)\.x1\.d_t\)",
                    r"v\(xo(\d+)\.x1\.r_f\)", r"i\(v\.xo(\d+)\.vp\)"):
        found = sorted({int(level) for level in re.findall(pattern, written)})
        assert found == list(range(found[0], pulse.LEVELS + 1)) and found[0] <= 1, pattern


def test_the_post_scripts_read_every_width_and_slew_of_their_decks():
    widths = {(cell, int(width)) for line in deck_lines("pulse.sp")
              for cell, width in re.findall(r"^x(buf|and2|xor2)\d+ \S+ vgnd vpb vnb \w+pulse w=(\d+)p$", line)}
    assert widths == {(cell, width) for cell in pulse.CELLS for width in pulse.WIDTHS_PS}
    slews = {(cell, int(rate)) for line in deck_lines("slew.sp")
             for cell, rate in re.findall(r"^x(buf|and2|xor2)\d+ \S+ vgnd vpb vnb \w+slew slew=(\d+)p$", line)}
    assert slews == {(cell, rate) for cell in slew.CELLS for rate in slew.SLEWS_PS}
