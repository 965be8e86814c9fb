import pytest

from char import logic


def test_inverter_arc():
    function = logic.Function("inv_4", ["A"], {"Y": logic.parse("!A")})
    (arc,) = function.arcs()
    assert (arc.pin, arc.output, arc.positive, arc.states) == ("A", "Y", False, [{}])
    assert function.static_states() == [{"A": 0}, {"A": 1}]


def test_dual_rail_and_has_two_side_states_where_either_rail_of_b_serves():
    function = logic.Function("and2", ["A_T", "A_F", "B_T", "B_F"],
                              {"X_F": logic.parse("A_F & (B_T | B_F) | A_T & B_F")},
                              logic.parse("!(A_T & A_F) & !(B_T & B_F)"))
    arcs = {(arc.pin, arc.output): arc for arc in function.arcs()}
    assert len(arcs[("A_F", "X_F")].states) == 2
    assert all(arc.positive for arc in arcs.values())
    assert len(function.static_states()) == 9


def test_operators_bind_as_in_liberty():
    expression = logic.parse("A | B & !C")
    assert expression.value({"A": 0, "B": 1, "C": 0}) == 1
    assert expression.value({"A": 0, "B": 1, "C": 1}) == 0
    assert expression.verilog() == "(A | (B & ~C))"


@pytest.mark.parametrize("text", ["A &", "(A | B", "A B", "& A", ""])
def test_garbled_expressions_fail(text):
    with pytest.raises(logic.LogicError):
        logic.parse(text)


def test_a_function_naming_an_unknown_pin_fails(tmp_path):
    path = tmp_path / "library.toml"
    path.write_text('[inv_4]\ninputs = ["A"]\noutputs = { Y = "!B" }\n')
    with pytest.raises(logic.LogicError, match="not inputs"):
        logic.load(path)


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.load(tmp_path / "none.toml")


@pytest.mark.parametrize("text, low, high", [("A & 1", 0, 1), ("A | 0", 0, 1), ("A & 0", 0, 0), ("A | 1", 1, 1),
                                             ("!0 & A", 0, 1), ("!(A | 0)", 1, 0)])
def test_constants_in_expressions(text, low, high):
    expression = logic.parse(text)
    assert (expression.value({"A": 0}), expression.value({"A": 1})) == (low, high)
    assert expression.names() == ["A"]


def test_constants_in_verilog():
    assert logic.parse("A & 1").verilog() == "(A & 1'b1)"
    assert logic.parse("!0").verilog() == "~1'b0"
    assert logic.parse("1").verilog() == "1'b1"


def test_an_input_beside_a_constant_keeps_or_loses_its_arc():
    (arc,) = logic.Function("and2", ["A"], {"Y": logic.parse("A & 1")}).arcs()
    assert (arc.pin, arc.output, arc.positive, arc.states) == ("A", "Y", True, [{}])
    assert logic.Function("or2", ["A"], {"Y": logic.parse("A | 1")}).arcs() == []
    assert logic.Function("and2", ["A"], {"Y": logic.parse("A & 0")}).arcs() == []


def test_a_constant_output_has_no_arc():
    function = logic.Function("tiehilo", [], {"HI": logic.parse("1"), "LO": logic.parse("0")})
    assert function.arcs() == []
    assert function.static_states() == [{}]
    assert (function.outputs["HI"].value({}), function.outputs["LO"].value({})) == (1, 0)


def test_a_tie_cell_is_read_from_the_library_file(tmp_path):
    path = tmp_path / "library.toml"
    path.write_text('[tiehilo]\ninputs = []\noutputs = { HI = "1", LO = "0" }\n')
    function = logic.load(path)["tiehilo"]
    assert function.outputs["HI"].tree == ("const", 1) and function.outputs["LO"].tree == ("const", 0)
    assert function.arcs() == []


def test_an_unquoted_constant_fails(tmp_path):
    path = tmp_path / "library.toml"
    path.write_text("[tiehilo]\ninputs = []\noutputs = { HI = 1, LO = 0 }\n")
    with pytest.raises(logic.LogicError, match="not a quoted expression"):
        logic.load(path)


@pytest.mark.parametrize("text", ["A & 2", "10", "1A", "A & 1 0"])
def test_garbled_constants_fail(text):
    with pytest.raises(logic.LogicError):
        logic.parse(text)
