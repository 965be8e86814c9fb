import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from char import characterise, liberty

ROOT = Path(__file__).resolve().parents[2]
CASE = ROOT / "tests/cases/char"


def run(module, *arguments):
    return subprocess.run([sys.executable, "-m", module, "--config", str(CASE / "elbow8.toml"),
                           "--limits", str(CASE / "elbow8.limits.toml"), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def write_libraries(work, out):
    return run("char.liberty", "--work", work, "--lef", CASE / "lef", "--out", out)


def write_models(lib, out, netlists=CASE / "netlists"):
    return run("char.verilog", "--lib", lib, "--netlists", netlists, "--out", out)


def result(corner, cell="elbow8__inv_4"):
    return json.loads((CASE / "work" / corner / cell / "result.json").read_text())


def grid(found, figure):
    return [[found["points"][characterise.point_key(0, 0, slew, load)][figure] for load in found["loads"]]
            for slew in found["slews"]]


def test_libraries_hold_the_tables_of_the_work_folder(tmp_path):
    done = write_libraries(CASE / "work", tmp_path / "lib")
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in (tmp_path / "lib").iterdir()) == ["ss.lib", "tt.lib"]

    for corner, name in (("tt", "elbow8__tt_025C_1v80"), ("ss", "elbow8__ss_100C_1v60")):
        library = liberty.parse((tmp_path / "lib" / f"{corner}.lib").read_text())
        assert library.arguments == [name]
        assert sorted(cell.arguments[0] for cell in library.groups("cell")) == ["elbow8__inv_4", "elbow8__tap"]

        # the output of an inverter falls on the rising input, the first edge of a point
        found = liberty.read_tables(tmp_path / "lib" / f"{corner}.lib")["elbow8__inv_4"]
        expected = result(corner)
        for kind, figure in (("cell_fall", "delay1"), ("cell_rise", "delay2"), ("fall_transition", "slew1"),
                             ("rise_transition", "slew2"), ("fall_power", "energy1"), ("rise_power", "energy2")):
            index_1, index_2, values = found[("A", "Y", kind)]
            assert (index_1, index_2) == (expected["slews"], expected["loads"])
            assert values == grid(expected, figure), kind

    # charge at 0.12 ns and 0.002 pF over 1.8 V: 1.26e-14 C rising and 1.17e-14 C falling
    library = liberty.parse((tmp_path / "lib" / "tt.lib").read_text())
    inverter = next(cell for cell in library.groups("cell") if cell.arguments == ["elbow8__inv_4"])
    (pin,) = [pin for pin in inverter.groups("pin") if pin.arguments == ["A"]]
    assert (pin.attributes["rise_capacitance"], pin.attributes["fall_capacitance"]) == ("0.007000", "0.006500")
    assert inverter.attributes["area"] == "6.2560"
    assert inverter.attributes["cell_leakage_power"] == "0.018700"


def test_models_take_the_typical_middle_point(tmp_path):
    assert write_libraries(CASE / "work", tmp_path / "lib").returncode == 0
    done = write_models(tmp_path / "lib", tmp_path / "verilog")
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in (tmp_path / "verilog").iterdir()) == ["elbow8__inv_4.v", "elbow8__tap.v"]

    inverter = (tmp_path / "verilog" / "elbow8__inv_4.v").read_text()
    assert "module elbow8__inv_4 (A, Y\n" in inverter
    assert "    assign Y = ~A;\n" in inverter
    assert "        (A => Y) = (0.0860, 0.0524);\n" in inverter

    tap = (tmp_path / "verilog" / "elbow8__tap.v").read_text()
    assert "    VPWR, VGND\n" in tap
    assert "assign" not in tap and "specify" not in tap


def drop_file(work):
    (work / "ss/elbow8__inv_4/result.json").unlink()


def truncate(work):
    path = work / "ss/elbow8__inv_4/result.json"
    text = path.read_text()
    path.write_text(text[:len(text) // 2])


def drop_point(work):
    path = work / "ss/elbow8__inv_4/result.json"
    found = json.loads(path.read_text())
    del found["points"]["a0s0x1y0.14"]
    path.write_text(json.dumps(found))


def quote_a_figure(work):
    path = work / "ss/elbow8__inv_4/result.json"
    found = json.loads(path.read_text())
    found["points"]["a0s0x0.12y0.024"]["delay2"] = "0.1381"
    path.write_text(json.dumps(found))


def swap_corner(work):
    shutil.copy(work / "tt/elbow8__inv_4/result.json", work / "ss/elbow8__inv_4/result.json")


@pytest.mark.parametrize("damage, words", [(drop_file, "no result for elbow8__inv_4 at ss"),
                                           (truncate, "garbled"),
                                           (drop_point, "no point a0s0x1y0.14"),
                                           (quote_a_figure, "a0s0x0.12y0.024 has no number delay2"),
                                           (swap_corner, "holds elbow8__inv_4 at tt, not elbow8__inv_4 at ss")])
def test_a_missing_or_garbled_result_fails(tmp_path, damage, words):
    work = tmp_path / "work"
    shutil.copytree(CASE / "work", work)
    damage(work)
    done = write_libraries(work, tmp_path / "lib")
    assert done.returncode == 1
    assert words in done.stderr
    assert "Traceback" not in done.stderr
    assert not (tmp_path / "lib/ss.lib").exists()


def test_a_missing_library_or_netlist_fails(tmp_path):
    assert write_libraries(CASE / "work", tmp_path / "lib").returncode == 0
    (tmp_path / "lib/ss.lib").unlink()
    done = write_models(tmp_path / "lib", tmp_path / "verilog")
    assert done.returncode == 1 and "ss.lib: no such library" in done.stderr
    assert "Traceback" not in done.stderr

    assert write_libraries(CASE / "work", tmp_path / "lib").returncode == 0
    netlists = tmp_path / "netlists"
    shutil.copytree(CASE / "netlists", netlists)
    (netlists / "elbow8__tap.spice").unlink()
    done = write_models(tmp_path / "lib", tmp_path / "verilog", netlists)
    assert done.returncode == 1 and "no extracted netlist" in done.stderr
    assert "Traceback" not in done.stderr
