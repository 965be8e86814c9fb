import pytest

from char import spice


def test_figures_are_read():
    text = "Circuit: x\n@ p0 d1 1.5e-11\n@ p0 d2 -2e-12\nnoise line\n"
    found = spice.parse_results(text, [("p0", "d1"), ("p0", "d2")])
    assert found[("p0", "d1")] == pytest.approx(1.5e-11)
    assert found[("p0", "d2")] == pytest.approx(-2e-12)


def test_a_garbled_line_fails():
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.parse_results("@ p0 d1 1e-11 extra words\n", [("p0", "d1")])


def test_a_garbled_number_fails():
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.parse_results("@ p0 d1 1.2.3e-11\n", [("p0", "d1")])


def test_a_failed_measure_fails_and_never_reads_as_zero():
    # ngspice leaves the variable unexpanded when its measure failed
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.parse_results("@ p0 d1 $&d1\n", [("p0", "d1")])
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.parse_results("@ p0 d1 \n", [("p0", "d1")])


def test_a_missing_measure_fails():
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.parse_results("@ p0 d1 1e-11\n", [("p0", "d1"), ("p0", "d2")])


def test_a_figure_printed_twice_fails():
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.parse_results("@ p0 d1 1e-11\n@ p0 d1 2e-11\n", [("p0", "d1")])


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no extracted netlist"):
        spice.subckt_ports(tmp_path / "elbow8__inv_4.spice", "elbow8__inv_4")


def test_a_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(spice.SpiceError, match="no .subckt"):
        spice.subckt_ports(path, "elbow8__inv_4")


def test_ports_in_order(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* x\n.subckt elbow8__inv_4 A Y VPWR VGND VPB VNB\n.ends\n")
    assert spice.subckt_ports(path, "elbow8__inv_4") == ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]
