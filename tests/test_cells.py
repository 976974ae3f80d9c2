"""Cell catalogue tests"""
import itertools
import re

import pytest

from otdrift import cells

PORTS = ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X")


def table(function, pins):
    return [cells.evaluate(function, dict(zip(pins, levels)))
            for levels in itertools.product((0, 1), repeat=len(pins))]


# function values
@pytest.mark.parametrize("function, pins, expected", [
    ("(!A)", "A", [1, 0]),
    ("(A)", "A", [0, 1]),
    ("(!A) | (!B)", "AB", [1, 1, 1, 0]),
    ("A & B", "AB", [0, 0, 0, 1]),
    ("A ^ B", "AB", [0, 1, 1, 0]),
    ("!(A | B) & C", "ABC", [0, 1, 0, 0, 0, 0, 0, 0]),
    ("A | B & C", "ABC", [0, 0, 0, 1, 1, 1, 1, 1]),
    ("A + B", "AB", [0, 1, 1, 1]),
    ("A * B", "AB", [0, 0, 0, 1]),
    ("A B", "AB", [0, 0, 0, 1]),
    ("A'", "A", [1, 0]),
    ("(A B)' + 1", "AB", [1, 1, 1, 1]),
])
def test_evaluate(function, pins, expected):
    assert table(function, pins) == expected


# xor chains and inverted operands
@pytest.mark.parametrize("function, pins, expected", [
    ("A ^ B ^ C", "ABC", [0, 1, 1, 0, 1, 0, 0, 1]),
    ("A ^ !B", "AB", [1, 0, 0, 1]),
])
def test_evaluate_xor_beyond_two_plain_pins(function, pins, expected):
    assert table(function, pins) == expected


def test_evaluate_needs_every_level():
    with pytest.raises(cells.CellError, match="needs the level of B"):
        cells.evaluate("A & B", {"A": 1})


@pytest.mark.parametrize("function", ["A - B", "A = B", "A % B", "A && B |"])
def test_unknown_operator(function):
    with pytest.raises(cells.CellError):
        cells.evaluate(function, {"A": 1, "B": 0})


# arcs of the catalogue
def test_inv_arcs():
    (arc,) = cells.cell("sky130_fd_sc_hd__inv_1").arcs
    assert (arc.related, arc.output, arc.sense) == ("A", "Y", "negative_unate")
    assert arc.states == ((),)
    assert arc.name == "A->Y"


def test_buf_arcs():
    (arc,) = cells.cell("sky130_fd_sc_hd__buf_1").arcs
    assert (arc.related, arc.output, arc.sense) == ("A", "X", "positive_unate")
    assert arc.states == ((),)


def test_nand2_arcs():
    arcs = {arc.related: arc for arc in cells.cell("sky130_fd_sc_hd__nand2_1").arcs}
    assert sorted(arcs) == ["A", "B"]
    assert arcs["A"].sense == arcs["B"].sense == "negative_unate"
    assert arcs["A"].states == ((("B", 1),),)
    assert arcs["B"].states == ((("A", 1),),)


def test_side_states_of_a_three_input_cell():
    cell = cells.Cell("ao_test", PORTS + ("C",), ("A", "B", "C"), {"X": "A | B & C"}, 3)
    arcs = {arc.related: arc for arc in cell.arcs}
    assert arcs["A"].states == ((("B", 0), ("C", 0)), (("B", 0), ("C", 1)),
                                (("B", 1), ("C", 0)))
    assert arcs["B"].states == ((("A", 0), ("C", 1)),)


@pytest.mark.parametrize("function", ["", "(A", "A & ", "A B)"])
def test_garbled_function(function):
    with pytest.raises(cells.CellError):
        cells.evaluate(function, {"A": 1, "B": 0})


def test_non_unate_function():
    with pytest.raises(cells.CellError, match="non-unate"):
        cells.Cell("xor_test", PORTS, ("A", "B"), {"X": "A ^ B"}, 3)


def test_unknown_operator_in_a_cell():
    with pytest.raises(cells.CellError, match="operator"):
        cells.Cell("or_test", PORTS, ("A", "B"), {"X": "A - B"}, 3)


# ports
@pytest.mark.parametrize("ports, inputs, message", [
    (tuple(pin for pin in PORTS if pin != "VPB"), ("A", "B"), "supply pin VPB is missing"),
    (PORTS, ("A", "C"), "pin C is not a port"),
])
def test_bad_ports(ports, inputs, message):
    with pytest.raises(cells.CellError, match=message):
        cells.Cell("and_test", ports, inputs, {"X": " & ".join(inputs)}, 3)


def test_unknown_cell():
    with pytest.raises(cells.CellError, match="unknown cell 'nokit_cell'"):
        cells.cell("nokit_cell")


# netlist check
def inverter_netlist(old, new):
    cell = cells.cell("sky130_fd_sc_hd__inv_1")
    with open(cell.netlist) as handle:
        text = handle.read()
    assert old in text
    return cell, text.replace(old, new, 1)


@pytest.mark.parametrize("old, new", [
    ("w=0.65", "w = 0.65"),
    ("l=0.15\n", "l=0.15 $ pull-down\n"),
    ("l=0.15\n", "l=0.15 ; pull-down\n"),
    ("w=0.65", "W=0.65"),
    ("w=0.65 l=0.15", "w=0.65\n+ l=0.15"),
])
def test_legal_netlists_pass(old, new):
    cells.check_netlist(*inverter_netlist(old, new))


@pytest.mark.parametrize("old, new, message", [
    ("w=0.65", "wx=0.65", "has no parameter wx"),
    ("w=0.65 ", "", "needs w"),
    (" l=0.15\nXMP", "\nXMP", "needs l"),
    ("l=0.15\n", "l=0.15 (( =\n", "is not a name=value parameter"),
    (" VPB VPWR Y", " VPWR Y", "the subcircuit's ports are A VGND VNB VPWR Y"),
    (".ends", "", "has no .ends"),
    ("XMN Y A", "XMN Y w=1 A", "'A' is not a name=value parameter"),
])
def test_bad_netlists_fail(old, new, message):
    with pytest.raises(cells.CellError, match=re.escape(message)):
        cells.check_netlist(*inverter_netlist(old, new))


def test_three_state_with_two_states_an_edge_is_refused():
    ports = ("A", "B", "TE_B") + cells.SUPPLIES + ("Z",)
    with pytest.raises(cells.CellError, match="TE_B enables Z in more than one state"):
        cells.Cell("case_ebufn_and", ports, ("A", "B", "TE_B"), {"Z": "(A&B)"}, 1,
                   three_state={"Z": "(TE_B)"})
