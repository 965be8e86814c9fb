import re
import subprocess
from pathlib import Path

import pytest

from char import characterise, liberty, logic, spice, tables, verilog

CORNER = spice.Corner("tt", "tt", 1.8, 25.0)
INVERTER = logic.Function("inv_4", ["A"], {"Y": logic.parse("!A")})


def inverter_result():
    """A made-up inverter whose delay grows with slew and load, in the shape the characteriser writes."""
    slews, loads = tables.SLEWS_NS, tables.loads_for("inv_4")
    points = {}
    for slew in slews:
        for load in loads:
            points[characterise.point_key(0, 0, slew, load)] = {
                "delay1": 0.01 + 0.2 * slew + 0.9 * load, "delay2": 0.02 + 0.3 * slew + 2.0 * load,
                "slew1": 0.005 + 0.1 * slew + 1.1 * load, "slew2": 0.01 + 0.1 * slew + 2.8 * load,
                "energy1": -0.004, "energy2": 0.024, "charge1": -1.6e-14, "charge2": 1.6e-14}
    return {"cell": "elbow8__inv_4", "function": "inv_4", "corner": "tt", "vdd": 1.8, "temp": 25.0,
            "ports": ["A", "Y", "VPWR", "VGND", "VPB", "VNB"], "slews": slews, "loads": loads,
            "points": points, "leakage": {"A=0": 0.0137, "A=1": 0.0237},
            "arcs": [{"pin": "A", "output": "Y", "positive": False, "states": [{}]}]}


@pytest.fixture
def library(tmp_path):
    text = liberty.library_text("elbow8", CORNER, [inverter_result()], {"elbow8__inv_4": 6.256},
                                {"inv_4": INVERTER}, "test")
    path = tmp_path / "tt.lib"
    path.write_text(text)
    return path


def test_tables_read_back(library):
    found = liberty.read_tables(library)["elbow8__inv_4"]
    index_1, index_2, values = found[("A", "Y", "cell_fall")]
    assert index_1 == tables.SLEWS_NS
    assert values[0][0] == pytest.approx(0.01 + 0.2 * 0.01 + 0.9 * 0.002, abs=1e-5)
    # the output falls on the rising input of an inverter
    rise = found[("A", "Y", "cell_rise")][2]
    assert rise[-1][-1] > values[-1][-1]


def test_opensta_reads_the_library(library, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\nputs \"cells [llength [get_lib_cells */*]]\"\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert "cells 1" in output
    assert "Warning" not in output and "Error" not in output, output


def test_yosys_reads_the_library(library):
    done = subprocess.run(["yosys", "-p", f"read_liberty -lib {library}; ls"], capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Imported 1 cell types" in done.stdout


def test_a_broken_library_is_refused(tmp_path):
    path = tmp_path / "bad.lib"
    path.write_text("library (x) {\n  cell (y) {\n    area : 1.0;\n")
    with pytest.raises(liberty.LibertyError):
        liberty.read_tables(path)


def test_specify_delays_lie_inside_every_corner(library):
    typical = liberty.read_tables(library)["elbow8__inv_4"]
    slow = {key: (i1, i2, [[value * 3 for value in row] for row in values])
            for key, (i1, i2, values) in typical.items()}
    delay = verilog.specify_delay([typical, slow], ("A", "Y", "cell_fall"))
    for found in (typical, slow):
        values = [value for row in found[("A", "Y", "cell_fall")][2] for value in row]
        assert min(values) <= delay <= max(values)


def test_corners_that_share_no_value_are_refused(library):
    typical = liberty.read_tables(library)["elbow8__inv_4"]
    far = {key: (i1, i2, [[value + 100 for value in row] for row in values])
           for key, (i1, i2, values) in typical.items()}
    with pytest.raises(verilog.VerilogError):
        verilog.specify_delay([typical, far], ("A", "Y", "cell_fall"))


def test_a_dual_rail_model_is_unknown_when_a_pair_is_high():
    function = logic.Function("buf", ["A_T", "A_F"], {"X_T": logic.parse("A_T"), "X_F": logic.parse("A_F")},
                              logic.parse("!(A_T & A_F)"), [["A_T", "A_F"]])
    table = {("A_T", "X_T", kind): ([0.1, 0.2], [0.01, 0.02], [[0.1, 0.2], [0.3, 0.4]])
             for kind in ("cell_rise", "cell_fall")}
    table.update({("A_F", "X_F", kind): value for (_, _, kind), value in list(table.items())})
    text = verilog.model_text("elbow8__buf", function, ["A_T", "A_F", "X_T", "X_F", "VPWR", "VGND"], [table], "t")
    assert "assign X_T = ((A_T & A_F)) ? 1'bx : A_T;" in text
    assert "`celldefine" in text and "specify" in text


def test_an_unsettled_output_fails():
    raw = {"d1": 1e-11, "d2": 2e-11, "s1": 1e-11, "s2": 1e-11, "v1": 0.5, "v2": 1.8,
           "ep1": -1e-14, "eb1": 0.0, "ip1": 0.0, "ib1": 0.0, "q1": 0.0,
           "ep2": -1e-14, "eb2": 0.0, "ip2": 0.0, "ib2": 0.0, "q2": 0.0}
    with pytest.raises(characterise.CharError, match="did not settle"):
        characterise.edge_figures(raw, 1.8, 0.01, False, 1.0)
    raw["v1"] = 0.0
    figures = characterise.edge_figures(raw, 1.8, 0.01, False, 1.0)
    # the rising output (second edge) pays for charging the load
    assert figures["energy2"] == pytest.approx(1.8e-14 * 1e12 - 0.01 * 1.8 * 1.8, rel=1e-6)
    assert figures["energy1"] == pytest.approx(1.8e-14 * 1e12, rel=1e-6)


MEASURE = re.compile(r"^meas tran (\w+) trig v\((\w+)\) val=(\S+) (rise|fall)=1 targ v\((\w+)\) val=(\S+) (rise|fall)=1$")


def inverter_deck():
    job = characterise.Job("elbow8__inv_4", INVERTER, Path("elbow8__inv_4.spice"),
                           ["A", "Y", "VPWR", "VGND", "VPB", "VNB"], CORNER, [0.12], [0.024], Path("."))
    (arc,) = INVERTER.arcs()
    text, _ = characterise.deck(job, [("p", arc, {}, 0.12, 0.024)], [])
    return text


def test_written_thresholds_are_the_levels_the_deck_measures(library):
    header = liberty.parse(library.read_text()).attributes
    text = inverter_deck()
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            found[match.group(1)] = match.groups()[1:]
    assert sorted(found) == ["d1", "d2", "s1", "s2"]

    def share(volts):
        return round(float(volts) / CORNER.vdd * 100, 6)

    # the inverter's output falls on the first edge, so the four measures use all eight thresholds
    for name in ("d1", "d2"):
        pin, trigger, edge, output, target, output_edge = found[name]
        assert (pin, output) == ("A", "Y")
        assert share(trigger) == float(header[f"input_threshold_pct_{edge}"])
        assert share(target) == float(header[f"output_threshold_pct_{output_edge}"])
    for name in ("s1", "s2"):
        node, trigger, edge, other, target, same = found[name]
        assert node == other == "Y" and edge == same
        first, last = ("lower", "upper") if edge == "rise" else ("upper", "lower")
        assert share(trigger) == float(header[f"slew_{first}_threshold_pct_{edge}"])
        assert share(target) == float(header[f"slew_{last}_threshold_pct_{edge}"])

    # the table's input slew spans the same thresholds of a rail-to-rail ramp
    (divisor,) = re.findall(r"ramp=\{slew/([\d.]+)\}", text)
    for edge in ("rise", "fall"):
        span = float(header[f"slew_upper_threshold_pct_{edge}"]) - float(header[f"slew_lower_threshold_pct_{edge}"])
        assert float(divisor) == pytest.approx(span / 100)
    assert float(header["slew_derate_from_library"]) == 1.0


def test_the_verilog_time_unit_is_the_liberty_time_unit(library):
    unit = liberty.parse(library.read_text()).attributes["time_unit"]
    text = verilog.model_text("elbow8__inv_4", INVERTER, ["A", "Y", "VPWR", "VGND", "VPB", "VNB"],
                              [liberty.read_tables(library)["elbow8__inv_4"]], "test")
    (timescale,) = re.findall(r"^`timescale (\S+) / (\S+)$", text, re.M)
    assert timescale[0] == unit


def tie():
    return logic.Function("tiehilo", [], {"HI": logic.parse("1"), "LO": logic.parse("0")})


def tie_result():
    return {"cell": "elbow8__tiehilo", "function": "tiehilo", "corner": "tt", "vdd": 1.8, "temp": 25.0,
            "ports": ["HI", "LO", "VPWR", "VGND", "VPB", "VNB"], "slews": tables.SLEWS_NS,
            "loads": tables.loads_for("tiehilo"), "points": {}, "leakage": {"": 0.0012}, "arcs": []}


def test_a_tie_cell_model_assigns_its_constants_without_a_path(tmp_path):
    text = verilog.model_text("elbow8__tiehilo", tie(), ["HI", "LO", "VPWR", "VGND", "VPB", "VNB"], [{}], "test")
    assert "    assign HI = 1'b1;\n" in text and "    assign LO = 1'b0;\n" in text
    assert "    output HI, LO;\n" in text
    assert "input" not in text and "specify" not in text
    path = tmp_path / "elbow8__tiehilo.v"
    path.write_text(text)
    done = subprocess.run(["yosys", "-p", f"read_verilog {path}; ls"], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "elbow8__tiehilo" in done.stdout


def test_a_tie_cell_library_gives_constant_functions_and_no_timing():
    text = liberty.library_text("elbow8", CORNER, [tie_result()], {"elbow8__tiehilo": 1.2512}, {"tiehilo": tie()},
                                "test")
    (cell,) = liberty.parse(text).groups("cell")
    pins = {pin.arguments[0]: pin for pin in cell.groups("pin")}
    assert sorted(pins) == ["HI", "LO"]
    assert (pins["HI"].attributes["function"], pins["LO"].attributes["function"]) == ("1", "0")
    assert not pins["HI"].groups("timing") and not pins["LO"].groups("timing")


def test_a_constant_inside_an_expression_keeps_the_path():
    function = logic.Function("and2", ["A"], {"Y": logic.parse("A & 1")})
    table = {("A", "Y", kind): ([0.1, 0.2], [0.01, 0.02], [[0.1, 0.2], [0.3, 0.4]])
             for kind in ("cell_rise", "cell_fall")}
    text = verilog.model_text("elbow8__and2", function, ["A", "Y", "VPWR", "VGND"], [table], "t")
    assert "    assign Y = (A & 1'b1);\n" in text
    assert "        (A => Y) = (0.4000, 0.4000);\n" in text
