import math

import pytest

from benches import margins
from benches.post import skew, spacing, waves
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
    for chain in "eodr":
        (tmp_path / f"spacing_{chain}_{value}.dat").write_text("time v(e_t1)\n0 0\n1e-12 0.9x\n2e-12 1.8\n")
    with pytest.raises(waves.WaveError, match="garbled"):
        compare.spacing_figures(tmp_path, margins.Point("tt", 25.0, 1.8))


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
