"""Cell catalogue"""
import itertools
import os
import re
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


class CellError(ValueError):
    """A cell description that the characteriser can't use."""


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    sense: str                 # positive_unate or negative_unate
    states: tuple              # side states, each a tuple of (pin, level)
    when: str = ""

    @property
    def name(self):
        return f"{self.related}->{self.output}" + (f" when {self.when}" if self.when else "")


@dataclass
class Cell:
    name: str
    ports: tuple               # subcircuit port order
    inputs: tuple
    functions: dict            # output pin -> Liberty function
    sites: int
    netlist: str = ""
    verilog: str = ""
    arcs: list = field(default_factory=list)

    def __post_init__(self):
        for pin in self.inputs + tuple(self.functions):
            if pin not in self.ports:
                raise CellError(f"{self.name}: pin {pin} is not a port of the subcircuit")
        for pin in SUPPLIES:
            if pin not in self.ports:
                raise CellError(f"{self.name}: supply pin {pin} is missing")
        if not self.arcs:
            self.arcs = derive_arcs(self)

    @property
    def outputs(self):
        return tuple(self.functions)

    def evaluate(self, output, levels):
        return evaluate(self.functions[output], levels)

    def netlist_text(self):
        with open(self.netlist) as handle:
            return handle.read()


def _python(function):
    text = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    text = text.replace("^", " != ")
    if re.search(r"[^\w\s()!=]", text.replace("not", "").replace("and", "").replace("or", "")):
        raise CellError(f"function '{function}' uses an operator the catalogue does not know")
    return text


def evaluate(function, levels):
    """Value of a Liberty function for {pin: 0 or 1}."""
    expression = _python(function)
    names = set(re.findall(r"\b[A-Za-z_]\w*\b", expression)) - {"not", "and", "or"}
    missing = names - set(levels)
    if missing:
        raise CellError(f"function '{function}' needs levels of {', '.join(sorted(missing))}")
    return int(bool(eval(expression, {"__builtins__": {}},
                         {name: bool(levels[name]) for name in names})))


def derive_arcs(cell):
    """Every input to output arc with the side states that let it switch."""
    arcs = []
    for output in cell.outputs:
        for related in cell.inputs:
            others = [pin for pin in cell.inputs if pin != related]
            positive, negative = [], []
            for levels in itertools.product((0, 1), repeat=len(others)):
                state = dict(zip(others, levels))
                low = cell.evaluate(output, {**state, related: 0})
                high = cell.evaluate(output, {**state, related: 1})
                if low != high:
                    (positive if high else negative).append(tuple(sorted(state.items())))
            if positive and negative:
                raise CellError(f"{cell.name}: {related} to {output} is non-unate; "
                                "give its arcs with a when each")
            if positive or negative:
                sense = "positive_unate" if positive else "negative_unate"
                arcs.append(Arc(related, output, sense, tuple(positive or negative)))
    return arcs


def _cell(name, ports, inputs, functions, sites):
    base = os.path.join(ROOT, "cells", name)
    return Cell(name, tuple(ports), tuple(inputs), functions, sites,
                netlist=base + ".sp", verilog=base + ".v")


CATALOGUE = {cell.name: cell for cell in (
    _cell("sky130_fd_sc_hd__inv_1", "A VGND VNB VPB VPWR Y".split(), ["A"], {"Y": "(!A)"}, 3),
    _cell("sky130_fd_sc_hd__buf_1", "A VGND VNB VPB VPWR X".split(), ["A"], {"X": "(A)"}, 3),
    _cell("sky130_fd_sc_hd__nand2_1", "A B VGND VNB VPB VPWR Y".split(), ["A", "B"],
          {"Y": "(!A) | (!B)"}, 3),
)}


def cell(name):
    try:
        return CATALOGUE[name]
    except KeyError:
        raise CellError(f"unknown cell '{name}'; known: {', '.join(CATALOGUE)}") from None


def arc_count():
    return sum(len(c.arcs) for c in CATALOGUE.values())
