import numpy as np
import pytest

from benches.post import pulse, slew, waves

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
