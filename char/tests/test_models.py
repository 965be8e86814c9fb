from pathlib import Path

import pytest

from char import models, spice

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/models"
SECTIONS = ("tt", "ss", "ff", "sf", "fs")


@pytest.mark.parametrize("section", SECTIONS + tuple(f"{section}_mm" for section in SECTIONS))
def test_each_section_loads_its_own_parameters_and_evaluate_device(section):
    lines = models.section_lines(section)
    process = section.removesuffix("_mm")
    includes = [line.split(None, 1)[1] for line in lines if line.startswith(".include ")]
    assert [Path(path).name for path in includes] == [
        f"parameters_fet_{process}.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
        "models_global.spice", "models_fet.spice", f"sky130_fd_pr__special_nfet_01v8__{process}.pm3.spice",
        "sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice"]
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in includes)
    switch = "1" if section.endswith("_mm") else "0"
    assert f".param MC_MM_SWITCH={switch}" in lines


def test_an_unknown_section_fails():
    with pytest.raises(models.ModelError, match="no section nokit"):
        models.section_lines("nokit")


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(models.ModelError, match="no such model library"):
        models.section_lines("tt", tmp_path / "sky130.lib.spice")


def test_a_section_without_the_fet_models_fails():
    with pytest.raises(models.ModelError, match="models_fet"):
        models.section_lines("tt", CASES / "no_fets.lib.spice")


def test_a_section_that_is_never_closed_fails():
    with pytest.raises(models.ModelError, match="no section tt"):
        models.section_lines("tt", CASES / "unclosed.lib.spice")


DEVICES = """vd d 0 1.8
vg g 0 1.8
v1 d1 0 1.8
v2 d2 0 0
v3 d3 0 0
v4 d4 0 1.8
x1 d1 g 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
x2 d2 0 d d sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
x3 d3 0 d d sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.7
x4 d4 g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.2
.control
set numdgt=12
op
print i(v1) i(v2) i(v3) i(v4)
.endc
.end
"""


def test_the_cells_devices_draw_the_same_currents_as_with_the_whole_section(tmp_path):
    # the sweep compares every bench figure at tt and ss (benches/model_subset.py); this is one point
    printed = {}
    for name, lines in (("subset", models.section_lines("ss")), ("whole", [models.full_section("ss")])):
        deck = "* device currents\n" + "\n".join(lines) + "\n.temp 100\n" + DEVICES
        done = spice.batch(deck, tmp_path / name)
        assert done.returncode == 0, done.stdout[-500:]
        printed[name] = [line for line in done.stdout.splitlines() if line.startswith("i(")]
    assert len(printed["subset"]) == 4
    assert printed["subset"] == printed["whole"]


def test_a_section_whose_corner_file_is_missing_fails():
    with pytest.raises(models.ModelError, match="no such corner file"):
        models.section_lines("tt", CASES / "missing_corner.lib.spice")


FINGERS = """vd d 0 1.8
vg g 0 1.8
v1 d1 0 1.8
v4 d4 0 1.8
x1 d1 g 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
x4 d4 g 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 m=4 mult=4
.control
set numdgt=12
op
print i(v1) i(v4)
.endc
.end
"""


def test_a_stack_position_of_m_fingers_draws_m_times_one_finger(tmp_path):
    # nfet_01v8's own file also defines special_nfet_01v8, as a subcircuit around nfet_01v8 that
    # drops the instance's m; the special device's own file must be the one that the subset loads
    deck = "* fingers\n" + "\n".join(models.section_lines("tt")) + "\n.temp 25\n" + FINGERS
    done = spice.batch(deck, tmp_path / "fingers")
    assert done.returncode == 0, done.stdout[-500:]
    currents = {line.split()[0]: float(line.split()[2]) for line in done.stdout.splitlines()
                if line.startswith("i(")}
    assert currents["i(v4)"] == pytest.approx(4 * currents["i(v1)"], rel=1e-9)
    assert abs(currents["i(v1)"]) > 1e-4
