import math

import pytest

from benches import margins
from benches.post import skew, spacing, waves
from benches.tests import test_post
from studies.gate import compare

SCHEMATIC = """* a test cell
.subckt elbow8__awp_buf_dr_8 A_T A_F X_T X_F VPWR VGND VPB VNB
XET_A0 D_T A_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XPT D_T R_T VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XKT D_T X_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.7
XEF_A0 D_F A_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XPF D_F R_F VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XKF D_F X_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.7
.ends
.subckt elbow16__awp_buf_dr_8 A_T A_F X_T X_F VPWR VGND VPB VNB
XET_A0 D_T A_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=9 l=0.15
.ends
"""


def figure(value):
    return compare.Figure(value, f"{value:g}")


@pytest.mark.parametrize("sense, values, picked", [
    ("max", (1.0, 2.0), 2.0), ("max", (2.0, 1.0), 2.0),
    ("min", (1.0, 2.0), 1.0), ("min", (2.0, 1.0), 1.0),
    ("far", (-3.0, 2.0), -3.0), ("far", (2.0, -3.0), -3.0),
])
def test_the_worst_is_picked_in_either_order(sense, values, picked):
    assert compare.worst([figure(value) for value in values], sense).value == picked


def test_a_lost_figure_is_worse_than_any_number_in_either_order():
    lost = compare.Figure(math.inf, "lost")
    assert compare.worst([lost, figure(50.0)], "far").text == "lost"
    assert compare.worst([figure(50.0), lost], "far").text == "lost"


def test_no_figures_fail():
    with pytest.raises(compare.CompareError):
        compare.worst([], "max")


def pulse_figures(**extra):
    found = {"growth_pct": 2.5, **{f"{chain}_width_ps": 200.0 for chain in compare.CHAINS}}
    found.update(extra)
    return found


def test_growth_is_read_where_every_chain_keeps_its_token():
    assert compare.growth(pulse_figures()).text == "2.5"


def test_growth_is_lost_where_one_chain_loses_its_token():
    found = pulse_figures(growth_pct=100.0)
    del found["u_width_ps"]
    assert compare.growth(found).text == "lost"


@pytest.mark.parametrize("largest, text", [
    (0, f"< {skew.GRID_PS[0]}"), (skew.GRID_PS[0], f"{skew.GRID_PS[0]}"), (150, "150"),
    (skew.GRID_PS[-2], f"{skew.GRID_PS[-2]}"), (skew.GRID_PS[-1], f"≥ {skew.GRID_PS[-1]}"),
])
def test_the_skew_tolerance_is_a_bound_only_at_the_ends_of_the_grid(largest, text):
    assert compare.skew_tolerance({"skew_ps": float(largest)}).text == text


def passing_from(least):
    return {value: value >= least for value in spacing.GRID_PS}


def test_the_least_spacing_is_the_first_from_which_every_wider_one_passes():
    assert compare.least_spacing(passing_from(spacing.GRID_PS[0])) == pytest.approx(spacing.GRID_PS[0] / 1000)
    assert compare.least_spacing(passing_from(400)) == pytest.approx(0.4)
    passed = passing_from(250)
    passed[500] = False
    assert compare.least_spacing(passed) == pytest.approx(0.525)


def test_tokens_apart_at_no_spacing_give_no_least_spacing():
    assert compare.least_spacing(passing_from(2000)) is None
    passed = passing_from(250)
    passed[spacing.GRID_PS[-1]] = False
    assert compare.least_spacing(passed) is None


def test_a_missing_spacing_fails():
    passed = passing_from(250)
    del passed[spacing.GRID_PS[-1]]
    with pytest.raises(waves.WaveError):
        compare.least_spacing(passed)
    passed = passing_from(250)
    del passed[400]
    with pytest.raises(waves.WaveError):
        compare.least_spacing(passed)


def test_the_spacing_figures_of_a_folder_without_waveforms_fail(tmp_path):
    with pytest.raises(waves.WaveError, match="no such file"):
        compare.spacing_figures(tmp_path, margins.Point("tt", 25.0, 1.8))


def test_a_garbled_spacing_waveform_fails(tmp_path):
    value = spacing.GRID_PS[0]
    for kind in ("", "d_", "r_"):
        (tmp_path / f"spacing_{kind}{value}.dat").write_text("time v(b_t1)\n0 0\n1e-12 0.9x\n2e-12 1.8\n")
    with pytest.raises(waves.WaveError, match="garbled"):
        compare.spacing_figures(tmp_path, margins.Point("tt", 25.0, 1.8))


@pytest.fixture(scope="module")
def spacing_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spacing")
    test_post.spacing_folder(folder, 400, merging="x")
    return folder


def test_the_spacing_figures_are_the_bench_script_figures(spacing_files):
    found = compare.spacing_figures(spacing_files, margins.Point("ss", 100.0, 1.6))
    assert found["spacing_ns"].text == "0.400"
    # the resets overlap the last 50 ps of each 150 ps output on both rails of every chain
    assert 27 <= found["crowbar_pct"].value <= 33.4


def test_a_spacing_at_which_no_chain_is_apart_is_a_bound(tmp_path):
    test_post.spacing_folder(tmp_path, 2000, merging="b")
    found = compare.spacing_figures(tmp_path, margins.Point("ss", 100.0, 1.6))
    assert found["spacing_ns"].text == "> 1" and found["spacing_ns"].value == math.inf


def capacitance_figures():
    return {f"{cell}_{rail}_ff": 3.0 for cell, rails in compare.RAILS.items() for rail in rails}


def test_capacitances_are_read_for_every_rail():
    found = compare.capacitances(capacitance_figures())
    assert len(found) == 10 and found["xor2_b_f_ff"].text == "3.00"


@pytest.mark.parametrize("value, good", [(1e-3, True), (0.0, False), (-0.5, False)])
def test_a_rail_that_drew_no_charge_fails(value, good):
    found = capacitance_figures()
    found["and2_b_t_ff"] = value
    if good:
        compare.capacitances(found)
    else:
        with pytest.raises(compare.CompareError, match="no charge"):
            compare.capacitances(found)


def test_a_missing_rail_capacitance_fails():
    found = capacitance_figures()
    del found["buf_a_f_ff"]
    with pytest.raises(compare.CompareError, match="buf_a_f_ff"):
        compare.capacitances(found)


def test_a_missing_evaluate_delay_fails():
    with pytest.raises(compare.CompareError, match="xor2_evaluate_ps"):
        compare.evaluate_delays({"buf_evaluate_ps": 60.0, "and2_evaluate_ps": 70.0})


@pytest.mark.parametrize("bench, figures", [("restore", {"evaluate_ps": 1.0}), ("held", {"current_ua": 1.0}),
                                            ("keeper", {}), ("skew", {}), ("pulse", {})])
def test_a_bench_that_printed_no_figure_fails(bench, figures):
    with pytest.raises(compare.CompareError, match="printed no"):
        compare.bench_figures(bench, figures, None, compare.TYPICAL)


def test_each_bench_gives_its_own_figures():
    folder, point = None, compare.TYPICAL
    assert compare.bench_figures("pulse", pulse_figures(), folder, point)["growth_pct"].text == "2.5"
    assert compare.bench_figures("skew", {"skew_ps": 150.0}, folder, point)["skew_ps"].text == "150"
    assert compare.bench_figures("restore", {"excess_ps": 51.04}, folder, point)["excess_ps"].text == "51.0"
    held = compare.bench_figures("held", {"current_ua": 0.2196, "d_pct": 21.42}, folder, point)
    assert (held["current_ua"].text, held["held_d_pct"].text) == ("0.22", "21.42")
    assert compare.bench_figures("keeper", {"margin_pct": 26.19}, folder, point)["margin_pct"].text == "26.2"
    delays = compare.bench_figures("evaluate", {f"{cell}_evaluate_ps": 60.0 + k for k, cell in enumerate(compare.RAILS)},
                                   folder, point)
    assert [delays[f"{cell}_evaluate_ps"].text for cell in compare.RAILS] == ["60.0", "61.0", "62.0"]


def test_a_bench_the_study_does_not_read_fails():
    with pytest.raises(compare.CompareError, match="no figures"):
        compare.bench_figures("slew", {"single_ns": 1.5}, None, compare.TYPICAL)


def results_of(value_at):
    """Results of every job in the study's order, each figure value_at(candidate, point)."""
    results = {}
    for candidate, bench, point in compare.jobs_in_order():
        if bench in compare.OWN_DECKS:
            names = capacitance_figures() if bench == "capacitance" else {f"{cell}_evaluate_ps": 60.0 for cell in compare.RAILS}
            results[(candidate, bench, point)] = {name: figure(value) for name, value in names.items()}
        else:
            results[(candidate, bench, point)] = {name: figure(value_at(candidate, point))
                                                  for name, (owner, _) in compare.SWEPT.items() if owner == bench}
    return results


@pytest.mark.parametrize("sections", [((1.0, 2.0), 2.0, 1.0), ((2.0, 1.0), 2.0, 1.0)])
def test_the_table_takes_the_worst_section_of_each_row_in_its_sense(sections, tmp_path):
    (first, second), greatest, least = sections
    chosen = {point: value for point, value in zip(compare.SECTIONS, (first, second) * len(compare.SECTIONS))}
    results = results_of(lambda candidate, point: 0.5 if point == compare.TYPICAL else chosen[point])
    netlists = {candidate: [tmp_path / f"{cell}.cdl" for cell in compare.generate.CELLS] for candidate in compare.CANDIDATES}
    for cell in compare.generate.CELLS:
        (tmp_path / f"{cell}.cdl").write_text(UNEQUAL_RAILS.replace("awp_buf_dr_8", cell))
    rows, csv = compare.collect(results, netlists)
    row = rows["chosen"]
    assert row["spacing_ns"] == ("0.5", f"{greatest:g}")
    assert row["margin_pct"] == ("0.5", f"{least:g}")
    assert row["skew_ps"] == ("0.5", f"{least:g}")
    assert row["awp_xor2_dr_2_width"] == "7.59"
    assert ("ratioed", "spacing_ns", compare.TYPICAL.label(), "0.5") in csv


def test_the_work_folder_is_named_relative_to_the_project_or_by_its_role(tmp_path):
    assert compare.shown_work(compare.ROOT / "build" / "gate-study") == "build/gate-study"
    assert compare.shown_work(tmp_path) == "WORK"


def test_a_figure_that_is_not_a_number_fails():
    with pytest.raises(compare.CompareError):
        compare.number(float("nan"), 1)


def test_the_gate_width_sums_the_elbow8_cell_only():
    assert compare.gate_width(SCHEMATIC, "awp_buf_dr_8") == pytest.approx(2 * (0.36 + 0.84 + 0.42))


def test_a_garbled_width_fails():
    with pytest.raises(compare.CompareError, match="no width"):
        compare.gate_width(SCHEMATIC.replace("w=0.84", "w=0.8x4", 1), "awp_buf_dr_8")
    with pytest.raises(compare.CompareError, match="no width"):
        compare.gate_width(SCHEMATIC.replace(" w=0.42", "", 1), "awp_buf_dr_8")


def test_a_missing_cell_fails():
    with pytest.raises(compare.CompareError, match="no subcircuit"):
        compare.gate_width(SCHEMATIC, "awp_and2_dr_2")


def test_the_sizes_of_each_rail_are_read():
    text = compare.sizes_summary(SCHEMATIC, "awp_buf_dr_8")
    assert text.startswith("T: 1 fingers, reset pfet w=0.84 l=0.15, 0 data pfets, keeper w=0.42 l=0.7")


UNEQUAL_RAILS = """* rails of unequal sizes
.subckt elbow8__awp_buf_dr_8 A_T A_F X_T X_F VPWR VGND VPB VNB
XET_A0 D_T A_T VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XPT D_T R_T U_T VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XU0_T U_T A_T VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XKT D_T X_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.7
XEF_A0 D_F A_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XEF_A1 D_F A_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XPF D_F R_F U_F VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XU0_F U_F A_F W_F VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XU1_F W_F A_F VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XKF D_F X_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.8
.ends
"""


def test_each_rail_summary_is_read_from_its_own_devices():
    assert compare.sizes_summary(UNEQUAL_RAILS, "awp_buf_dr_8") == (
        "T: 1 fingers, reset pfet w=0.84 l=0.15, 1 data pfets, keeper w=0.42 l=0.7; "
        "F: 2 fingers, reset pfet w=1.26 l=0.15, 2 data pfets, keeper w=0.63 l=0.8")


def test_the_gate_width_of_unequal_rails():
    # T: 0.36 + 0.84 + 0.84 + 0.42, F: 2 x 0.36 + 3 x 1.26 + 0.63
    assert compare.gate_width(UNEQUAL_RAILS, "awp_buf_dr_8") == pytest.approx(2.46 + 5.13)


# the F rail of UNEQUAL_RAILS with its two fingers written as one instance
COUNTED_RAILS = UNEQUAL_RAILS.replace(
    "XEF_A0 D_F A_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15\n"
    "XEF_A1 D_F A_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15\n",
    "XEF_A D_F A_F VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 m=2 mult=2\n")


def test_an_instance_of_m_fingers_counts_as_m_devices():
    assert COUNTED_RAILS != UNEQUAL_RAILS
    assert compare.gate_width(COUNTED_RAILS, "awp_buf_dr_8") == pytest.approx(2.46 + 5.13)
    assert compare.sizes_summary(COUNTED_RAILS, "awp_buf_dr_8") == compare.sizes_summary(UNEQUAL_RAILS, "awp_buf_dr_8")
    assert compare.same_devices(COUNTED_RAILS, UNEQUAL_RAILS, "awp_buf_dr_8")
    assert compare.same_devices(UNEQUAL_RAILS, COUNTED_RAILS, "awp_buf_dr_8")


def test_a_count_of_fingers_other_than_the_devices_differs():
    three = COUNTED_RAILS.replace("m=2 mult=2", "m=3 mult=3")
    assert not compare.same_devices(three, UNEQUAL_RAILS, "awp_buf_dr_8")
    assert not compare.same_devices(UNEQUAL_RAILS, three, "awp_buf_dr_8")
    assert compare.gate_width(three, "awp_buf_dr_8") == pytest.approx(2.46 + 5.13 + 0.36)


@pytest.mark.parametrize("words", ["m=2 mult=3", "m=2x mult=2", "mult=2", "m=0 mult=0"])
def test_a_garbled_or_unequal_count_fails(words):
    with pytest.raises(compare.CompareError):
        compare.gate_width(COUNTED_RAILS.replace("m=2 mult=2", words), "awp_buf_dr_8")


def test_a_rail_without_a_keeper_fails():
    with pytest.raises(compare.CompareError, match="keeper"):
        compare.sizes_summary(SCHEMATIC.replace("XKF", "XQF"), "awp_buf_dr_8")


def test_devices_are_compared_by_their_nets_not_their_names():
    renamed = SCHEMATIC.replace("XKT", "XK9")
    assert compare.same_devices(SCHEMATIC, renamed, "awp_buf_dr_8")
    moved = SCHEMATIC.replace("XKT D_T X_T", "XKT D_T X_F")
    assert not compare.same_devices(SCHEMATIC, moved, "awp_buf_dr_8")


def test_every_row_of_the_table_has_a_cell_under_every_header():
    row = {name: ("1", "2") for name in compare.SWEPT}
    row.update({f"{cell}_evaluate_ps": "60" for cell in compare.RAILS})
    row.update({name: "3" for name in capacitance_figures()})
    row.update({f"{cell}_width": "40" for cell in compare.generate.CELLS})
    names = {section: "a name" for section in margins.SECTIONS}
    text = compare.table_rst({"ratioed": row, "chosen": row}, names, "a command", ["a note."])
    lines = text.splitlines()
    assert lines[0].startswith(".. generated by studies/gate/compare.py")
    starts = [k for k, line in enumerate(lines) if line.startswith("   * - ")]
    assert len(starts) == 3
    for first, second in zip(starts, starts[1:] + [lines.index("a note.") - 1]):
        assert second - first == len(compare.COLUMNS)


def test_a_csv_value_with_a_comma_is_quoted():
    text = compare.figures_csv([("chosen", "sizes", "awp_buf_dr_8", "T: 4, F: 4")], "a command", "abc")
    assert text.splitlines()[0].startswith("# generated by studies/gate/compare.py")
    assert text.splitlines()[2] == 'chosen,sizes,awp_buf_dr_8,"T: 4, F: 4"'


def test_no_jobs_are_refused(tmp_path):
    with pytest.raises(SystemExit):
        compare.main(["--work", str(tmp_path), "--jobs", "0"])


KEEPER_DECK = """* keeper
xna1 n lo hi lo at1 af1 vpwr vgnd vpb vnb elbow8__awp_and2_dr_2
xna2 hi lo n lo at2 af2 vpwr vgnd vpb vnb elbow8__awp_and2_dr_2
.meas tran ma1 find v(n) when v(at1)='0.1*vdd' rise=1
.meas tran ma2 find v(n) when v(at2)='0.1*vdd' rise=1
"""


def keeper_case(tmp_path, candidate, log):
    sizes = compare.generate.chosen_sizes()
    schematics = compare.generate.write(tmp_path / candidate, candidate, sizes, candidate)
    (tmp_path / "run.log").write_text(log)
    return compare.keeper_without_precharge(tmp_path, KEEPER_DECK, schematics)


def failed(name):
    return f"Error: measure  {name}  find(AT) : out of interval\n .meas tran {name} failed!\nUndefined parameter [{name}]\n"


def test_a_failed_keeper_code_that_cannot_be_precharged_is_not_measured(tmp_path):
    assert keeper_case(tmp_path, "a_rails", failed("ma2")) == ["ma2"]


def test_a_failed_keeper_code_that_can_be_precharged_fails(tmp_path):
    assert keeper_case(tmp_path, "a_rails", failed("ma1")) is None
    assert keeper_case(tmp_path, "full_dual", failed("ma2")) is None


def test_a_keeper_run_that_stopped_for_another_reason_fails(tmp_path):
    log = failed("ma2") + "doAnalyses: TRAN:  Timestep too small; time = 1e-09\n"
    assert keeper_case(tmp_path, "a_rails", log) is None
    assert keeper_case(tmp_path, "a_rails", failed("mb9")) is None
    assert keeper_case(tmp_path, "a_rails", "no errors\n") is None


def test_a_keeper_run_without_a_log_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="no such file"):
        compare.keeper_without_precharge(tmp_path, KEEPER_DECK, [])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2)])
def test_figures_not_measured_are_passed_over_in_any_order(order):
    figures = [compare.NOT_MEASURED, figure(30.0), figure(20.0)]
    picked = compare.worst([figures[k] for k in order], "min")
    assert picked.value == 20.0
    assert compare.worst_text([figures[k] for k in order], "min") == "20 (1 of 3 not measured)"


def test_no_figure_measured_is_written_as_such():
    assert compare.worst_text([compare.NOT_MEASURED, compare.NOT_MEASURED], "min") == "not measured"


def test_a_section_is_read_from_its_text():
    assert compare.parse_section("ss 100 1.60") == margins.Point("ss", 100.0, 1.6)


@pytest.mark.parametrize("text", ["ss 100", "nokit 100 1.60", "ss hot 1.60"])
def test_a_garbled_section_fails(text):
    with pytest.raises(compare.CompareError):
        compare.parse_section(text)
