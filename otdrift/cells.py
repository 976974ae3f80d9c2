"""Cell catalogue"""
import itertools
import os
import re
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


class CellError(ValueError):
    """A cell description that the characteriser can't use."""


COMBINATIONAL = "combinational"
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"
RISING_EDGE = "rising_edge"
SETUP = "setup_falling"
HOLD = "hold_falling"
PULSE = "min_pulse_width"


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    sense: str                 # positive_unate or negative_unate
    states: tuple              # side states, each a tuple of (pin, level)
    when: str = ""
    kind: str = COMBINATIONAL

    @property
    def name(self):
        return f"{self.related}->{self.output}" + \
            (f" {self.kind}" if self.kind != COMBINATIONAL else "") + \
            (f" when {self.when}" if self.when else "")

    @property
    def three_state(self):
        return self.kind in (ENABLE, DISABLE)

    @property
    def paired(self):
        """An arc whose states are those of the output's rising and of its
        falling edge, run in one transient: an enable, a disable, or a latch's
        opening edge, before which the other level is stored."""
        return self.kind in (ENABLE, DISABLE, RISING_EDGE)


@dataclass(frozen=True)
class Latch:
    """A level-sensitive store: the output follows data while enable is
    high and holds its last level while enable is low. node is the netlist's
    storage node, which sits at the output's level."""
    data: str
    enable: str
    output: str
    node: str
    state: str = "IQ"


@dataclass(frozen=True)
class Constraint:
    constrained: str
    related: str
    kind: str                  # setup_falling, hold_falling or min_pulse_width


@dataclass(frozen=True)
class ConstraintGrid:
    """The grid of one constraint table as positions on the constraint slews
    (the base slews and the midpoint of each base interval): the related
    pin's, and the constrained pin's, none for a pulse width. A table with a
    reason in left_out is neither searched nor written."""
    related: tuple = ()
    constrained: tuple = ()
    left_out: str = ""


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
    refinement_runs: int = 600         # ceiling for each arc's refinement, in points
    essential: bool = False            # a library without it is of no use to Yosys
    three_state: dict = field(default_factory=dict)    # output -> Liberty three_state
    conditional: bool = False          # every arc gets a when from its side states
    latch: Latch = None
    constraints: list = field(default_factory=list)
    # (kind, edge of the constrained pin) -> ConstraintGrid
    constraint_grids: dict = field(default_factory=dict)
    constraint_runs: int = 0           # ceiling for the constraint trials of a corner

    def __post_init__(self):
        for pin in self.inputs + tuple(self.functions):
            if pin not in self.ports:
                raise CellError(f"{self.name}: pin {pin} is not a port of the subcircuit")
        for pin in SUPPLIES:
            if pin not in self.ports:
                raise CellError(f"{self.name}: supply pin {pin} is missing")
        for output, condition in self.three_state.items():
            if output not in self.functions:
                raise CellError(f"{self.name}: three_state names {output}, which is no output")
            floats = [self.floats(output, dict(zip(self.inputs, levels)))
                      for levels in itertools.product((0, 1), repeat=len(self.inputs))]
            if not any(floats):
                raise CellError(f"{self.name}: three_state \"{condition}\" of {output} is never "
                                "true, so the output never floats and is no three-state output")
            if all(floats):
                raise CellError(f"{self.name}: three_state \"{condition}\" of {output} is always "
                                "true, so the output is never driven")
        if self.latch:
            _check_latch(self)
        if not self.arcs:
            self.arcs = latch_arcs(self) if self.latch else derive_arcs(self)
        if self.latch and not self.constraints:
            self.constraints = latch_constraints(self)
        if self.constraints:
            _check_grids(self)

    @property
    def outputs(self):
        return tuple(self.functions)

    def stored_states(self):
        """Input states in which a latch holds its level, each with the two
        levels that it can hold: [(levels, stored)]; none for other cells."""
        if not self.latch:
            return []
        found = []
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            state = dict(zip(self.inputs, levels))
            if not state[self.latch.enable]:
                found += [(state, stored) for stored in (0, 1)]
        return found

    def evaluate(self, output, levels):
        return evaluate(self.functions[output], levels)

    def floats(self, output, levels):
        """True where the output is high impedance."""
        condition = self.three_state.get(output)
        return bool(condition) and bool(evaluate(condition, levels))

    def netlist_text(self):
        """The cell's subcircuit, checked before any simulator sees it."""
        try:
            with open(self.netlist) as handle:
                text = handle.read()
        except OSError as err:
            raise CellError(f"{self.name}: can't read {self.netlist}: {err.strerror}") from None
        check_netlist(self, text)
        return text

    def write_netlist(self, path, corner_name):
        """The netlist that both the characteriser and signoff simulate."""
        text = self.netlist_text()
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(f"* {self.name} at {corner_name}, written by otdrift build from "
                         f"cells/{self.name}.sp\n")
            handle.write(text)
        return path


MOSFET_PARAMETERS = ("l", "w", "nf", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd",
                     "mult", "m")
_PARAMETER = re.compile(r"[A-Za-z_]\w*=(?:[^\s=(){}']+|\{[^{}]*\}|'[^']*')")


def check_netlist(cell, text):
    """One subcircuit of the cell's name and ports, whose element lines hold
    nodes, a model and name=value parameters only. ngspice passes over some
    garbled parameters in silence, so they are refused here."""
    where = f"{cell.netlist or cell.name}"
    lines, inside, seen = [], False, 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = "" if raw.lstrip().startswith("*") else re.split(r";|\s\$", raw)[0].strip()
        line = re.sub(r"\s*=\s*", "=", line)
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise CellError(f"{where}:{number}: a continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside or seen:
                raise CellError(f"{where}:{number}: a second .subckt; a cell netlist holds one")
            if len(words) < 2 or words[1] != cell.name:
                raise CellError(f"{where}:{number}: the subcircuit must be named {cell.name}")
            if tuple(words[2:]) != cell.ports:
                raise CellError(f"{where}:{number}: the subcircuit's ports are "
                                f"{' '.join(words[2:]) or 'none'}, the catalogue's "
                                f"{' '.join(cell.ports)}")
            inside, seen = True, 1
        elif keyword == ".ends":
            if not inside:
                raise CellError(f"{where}:{number}: .ends without .subckt")
            inside = False
        elif keyword in (".model", ".param"):
            continue
        elif keyword.startswith("."):
            raise CellError(f"{where}:{number}: '{words[0]}' has no place in a cell netlist")
        elif not inside:
            raise CellError(f"{where}:{number}: an element outside the subcircuit: '{line}'")
        else:
            _check_element(where, number, words)
    if not seen:
        raise CellError(f"{where}: no .subckt {cell.name}")
    if inside:
        raise CellError(f"{where}: .subckt {cell.name} has no .ends")


def _check_element(where, number, words):
    """Nodes and a model or value first, then name=value parameters only."""
    first_parameter = next((k for k, w in enumerate(words) if "=" in w), len(words))
    positional = words[1:first_parameter]
    for word in words[first_parameter:]:
        if not _PARAMETER.fullmatch(word):
            raise CellError(f"{where}:{number}: '{word}' is not a name=value parameter")
    for word in positional:
        if not re.fullmatch(r"[\w.#:\[\]-]+", word):
            raise CellError(f"{where}:{number}: '{word}' is not a node, model or value")
    if len(positional) < 3:
        raise CellError(f"{where}:{number}: too few nodes for an element")

    # a misspelt or missing size would leave the kit's default of 1 um in silence
    if re.match(r"sky130_fd_pr__[np]fet", positional[-1]):
        names = [word.split("=")[0].lower() for word in words[first_parameter:]]
        unknown = [name for name in names if name not in MOSFET_PARAMETERS]
        if unknown:
            raise CellError(f"{where}:{number}: {positional[-1]} has no parameter "
                            f"{', '.join(unknown)}")
        for needed in ("w", "l"):
            if needed not in names:
                raise CellError(f"{where}:{number}: {positional[-1]} needs {needed}")


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")


def _tokens(function):
    tokens = []
    for match in _TOKEN.finditer(function):
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("pin", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif symbol and not symbol.isspace():
            if symbol not in "!'&*^|+()":
                raise CellError(f"function '{function}' uses '{symbol}', "
                                "an operator the catalogue does not know")
            tokens.append(("op", symbol))
    return tokens


class _Parser:
    """Liberty function syntax: ! and ' invert, & * and a space are AND, ^ is
    XOR, | and + are OR, from the tightest binding to the loosest."""

    def __init__(self, function, levels):
        self.function = function
        self.levels = levels
        self.tokens = _tokens(function)
        self.position = 0

    def fail(self, what):
        raise CellError(f"function '{self.function}': {what}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            self.fail("is empty")
        value = self.either()
        if self.position != len(self.tokens):
            self.fail(f"unexpected '{self.peek()[1]}'")
        return value

    def either(self):
        value = self.exclusive()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            value = self.exclusive() | value
        return value

    def exclusive(self):
        value = self.both()
        while self.peek() == ("op", "^"):
            self.take()
            value ^= self.both()
        return value

    def both(self):
        value = self.unary()
        while True:
            kind, text = self.peek()
            if (kind, text) in (("op", "&"), ("op", "*")):
                self.take()
            elif not (kind in ("pin", "const") or (kind, text) in (("op", "!"), ("op", "("))):
                return value
            value = self.unary() & value

    def unary(self):
        kind, text = self.take()
        if (kind, text) == ("op", "!"):
            value = 1 - self.unary()
        elif (kind, text) == ("op", "("):
            value = self.either()
            if self.take() != ("op", ")"):
                self.fail("has an unclosed '('")
        elif kind == "pin":
            if text not in self.levels:
                self.fail(f"needs the level of {text}")
            value = int(bool(self.levels[text]))
        elif kind == "const":
            value = text
        else:
            self.fail(f"expects a pin, a constant or '(' where it has '{text}'")
        while self.peek() == ("op", "'"):
            self.take()
            value = 1 - value
        return value


def evaluate(function, levels):
    """Value of a Liberty function for {pin: 0 or 1}."""
    return _Parser(function, levels).parse()


def derive_arcs(cell):
    """Every input to output arc with the side states that let it switch. A
    three-state output gets data arcs where it is driven, and an enable and a
    disable arc from each pin of its three_state condition."""
    arcs = []
    for output in cell.outputs:
        for related in cell.inputs:
            others = [pin for pin in cell.inputs if pin != related]
            positive, negative, enables = [], [], {0: [], 1: []}
            for levels in itertools.product((0, 1), repeat=len(others)):
                state = dict(zip(others, levels))
                low, high = ({**state, related: level} for level in (0, 1))
                floating = (cell.floats(output, low), cell.floats(output, high))
                if floating == (False, False):
                    if cell.evaluate(output, low) != cell.evaluate(output, high):
                        side = tuple(sorted(state.items()))
                        (positive if cell.evaluate(output, high) else negative).append(side)
                elif floating[0] != floating[1]:
                    driven = high if floating[0] else low
                    enables[cell.evaluate(output, driven)].append(
                        (tuple(sorted(state.items())), floating[0]))
            if enables[0] or enables[1]:
                arcs += _three_state_arcs(cell, related, output, enables)
            if positive and negative:
                if not cell.conditional:
                    raise CellError(f"{cell.name}: {related} to {output} is non-unate; "
                                    "give its arcs with a when each")
                arcs.append(_arc(cell, related, output, "positive_unate", positive))
                arcs.append(_arc(cell, related, output, "negative_unate", negative))
            elif positive or negative:
                sense = "positive_unate" if positive else "negative_unate"
                arcs.append(_arc(cell, related, output, sense, positive or negative))
    return arcs


def _check_latch(cell):
    latch = cell.latch
    for pin in (latch.data, latch.enable):
        if pin not in cell.inputs:
            raise CellError(f"{cell.name}: the latch's pin {pin} is not an input")
    if cell.functions.get(latch.output) != latch.state:
        raise CellError(f"{cell.name}: the function of {latch.output} must be "
                        f"\"{latch.state}\", the latch's state")
    if len(cell.inputs) != 2 or len(cell.outputs) != 1:
        raise CellError(f"{cell.name}: a latch takes data and enable alone and one output")


def constraint_edges(constraint):
    """The constrained pin's edges that a constraint has a table for: both
    for setup and hold, the rising one for a high pulse."""
    return ("rise",) if constraint.kind == PULSE else ("rise", "fall")


# the constraint slews are the 7 base slews and the midpoints of their 6 intervals
LAST_POSITION = 12


def _check_grids(cell):
    wanted = {(c.kind, edge) for c in cell.constraints for edge in constraint_edges(c)}
    if set(cell.constraint_grids) != wanted:
        raise CellError(f"{cell.name}: constraint grids for {sorted(cell.constraint_grids)}, "
                        f"where its constraints need {sorted(wanted)}")
    if cell.constraint_runs <= 0:
        raise CellError(f"{cell.name}: no ceiling for its constraint trials")
    for (kind, edge), grid in sorted(cell.constraint_grids.items()):
        if grid.left_out:
            if grid.related or grid.constrained:
                raise CellError(f"{cell.name}: {kind} {edge}_constraint is left out and has a "
                                "grid")
            continue
        axes = [grid.related] + ([] if kind == PULSE else [grid.constrained])
        if kind == PULSE and grid.constrained:
            raise CellError(f"{cell.name}: a pulse width has no constrained slews")
        for axis in axes:
            if len(axis) < 2 or any(not isinstance(k, int) or isinstance(k, bool) for k in axis) \
                    or any(b <= a for a, b in zip(axis, axis[1:])) or axis[0] != 0 \
                    or axis[-1] != LAST_POSITION:
                raise CellError(f"{cell.name}: {kind} {edge}_constraint needs positions that "
                                f"rise from 0 to {LAST_POSITION}, got {axis}")

    # a hold starts its search from the setup at the same point of the grid
    for edge in ("rise", "fall"):
        setup, hold = (cell.constraint_grids.get((kind, edge)) for kind in (SETUP, HOLD))
        if setup and hold and not setup.left_out and not hold.left_out and setup != hold:
            raise CellError(f"{cell.name}: hold_falling {edge}_constraint needs the grid of "
                            f"its setup")


def latch_arcs(cell):
    """D to Q while the latch is open, and Q after the opening edge of GATE,
    whose rise stores D low before the edge and D high after it."""
    latch = cell.latch
    return [Arc(latch.data, latch.output, "positive_unate", (((latch.enable, 1),),)),
            Arc(latch.enable, latch.output, "non_unate",
                (((latch.data, 1),), ((latch.data, 0),)), kind=RISING_EDGE)]


def latch_constraints(cell):
    latch = cell.latch
    return [Constraint(latch.data, latch.enable, SETUP),
            Constraint(latch.data, latch.enable, HOLD),
            Constraint(latch.enable, latch.enable, PULSE)]


def _arc(cell, related, output, sense, states):
    """An arc, with a when of the side pins that its states hold fixed where
    the cell asks for conditions."""
    when = ""
    if cell.conditional:
        fixed = [(pin, level) for pin, level in states[0]
                 if all(dict(state)[pin] == level for state in states)]
        when = "&".join(pin if level else f"!{pin}" for pin, level in fixed)
    return Arc(related, output, sense, tuple(states), when)


def _three_state_arcs(cell, related, output, enables):
    """The enable and the disable arc of one pin of a three_state condition.
    Each needs one state in which the output rises and one in which it falls,
    with the same sense of the related pin."""
    senses = {floated_low for level in (0, 1) for _, floated_low in enables[level]}
    if len(senses) != 1 or not enables[0] or not enables[1]:
        raise CellError(f"{cell.name}: {related} must enable {output} by one edge and drive "
                        "it to both levels there")
    (floated_low,) = senses
    if len(enables[0]) > 1 or len(enables[1]) > 1:
        raise CellError(f"{cell.name}: {related} enables {output} in more than one state of "
                        "the other inputs for an edge; the three-state runs take one state "
                        "an edge")
    rise, fall = enables[1][0][0], enables[0][0][0]
    enable_sense = "positive_unate" if floated_low else "negative_unate"
    disable_sense = "negative_unate" if floated_low else "positive_unate"
    return [Arc(related, output, enable_sense, (rise, fall), kind=ENABLE),
            Arc(related, output, disable_sense, (rise, fall), kind=DISABLE)]


def _cell(name, ports, inputs, functions, sites, **options):
    base = os.path.join(ROOT, "cells", name)
    return Cell(name, tuple(ports), tuple(inputs), functions, sites,
                netlist=base + ".sp", verilog=base + ".v", **options)


# dlxtp_1's constraint grids, as positions on the base slews and their midpoints (0 is
# 10 ps, 12 is default_max_transition). The two tables of D rising share one grid, and
# both are close to linear from 10 to 122.5 ps of GATE. The pulse width is flat up to
# its kink near 90 ps (position 5) and then follows the rail rule, which is linear in
# the slew. The two tables of D falling share one grid. They cross zero along their
# diagonal, where the bound is 2 ps, so they take every position from 122.5 ps up.
LATCH_RISE_GRID = ConstraintGrid((0, 6, 8, 9, 11, 12), (0, 4, 6, 7, 8, 9, 10, 11, 12))
LATCH_FALL_GRID = ConstraintGrid((0, 6, 7, 8, 9, 10, 11, 12), (0, 6, 7, 8, 9, 10, 11, 12))
LATCH_PULSE_GRID = ConstraintGrid((0, 2, 4, 5, 6, 12))
LATCH_GRIDS = {(SETUP, "rise"): LATCH_RISE_GRID, (HOLD, "rise"): LATCH_RISE_GRID,
               (SETUP, "fall"): LATCH_FALL_GRID, (HOLD, "fall"): LATCH_FALL_GRID,
               (PULSE, "rise"): LATCH_PULSE_GRID}

# Ceilings sit about a fifth or more above the largest need measured at tt: inv_1 took
# 401 refinement runs (409 at ff in a trial), nand2_1 393 and 350, buf_1 46, buf_2 47,
# buf_4 72, buf_8 74, mux2_1 46 an arc at six side states a point, ebufn_1's enable
# table 64, and dlxtp_1's arcs none. nand2_1 and ebufn_1 keep their older ceilings.
# dlxtp_1's constraint searches took 1,669 trial transients at tt and 1,459 aged, and
# their ceiling sits 23% above the larger.
CATALOGUE = {cell.name: cell for cell in (
    _cell("sky130_fd_sc_hd__inv_1", "A VGND VNB VPB VPWR Y".split(), ["A"], {"Y": "(!A)"}, 3,
          essential=True, refinement_runs=500),
    _cell("sky130_fd_sc_hd__buf_1", "A VGND VNB VPB VPWR X".split(), ["A"], {"X": "(A)"}, 3,
          refinement_runs=60),
    _cell("sky130_fd_sc_hd__nand2_1", "A B VGND VNB VPB VPWR Y".split(), ["A", "B"],
          {"Y": "(!A) | (!B)"}, 3, refinement_runs=400),
    _cell("sky130_fd_sc_hd__buf_2", "A VGND VNB VPB VPWR X".split(), ["A"], {"X": "(A)"}, 4,
          refinement_runs=60),
    _cell("sky130_fd_sc_hd__buf_4", "A VGND VNB VPB VPWR X".split(), ["A"], {"X": "(A)"}, 6,
          refinement_runs=90),
    _cell("sky130_fd_sc_hd__buf_8", "A VGND VNB VPB VPWR X".split(), ["A"], {"X": "(A)"}, 12,
          refinement_runs=90),
    _cell("sky130_fd_sc_hd__ebufn_1", "A TE_B VGND VNB VPB VPWR Z".split(), ["A", "TE_B"],
          {"Z": "(A)"}, 8, three_state={"Z": "(TE_B)"}, refinement_runs=75),
    _cell("sky130_fd_sc_hd__mux2_1", "A0 A1 S VGND VNB VPB VPWR X".split(), ["A0", "A1", "S"],
          {"X": "(A0&!S) | (A1&S)"}, 9, conditional=True, refinement_runs=55),
    _cell("sky130_fd_sc_hd__dlxtp_1", "D GATE VGND VNB VPB VPWR Q".split(), ["D", "GATE"],
          {"Q": "IQ"}, 12, latch=Latch("D", "GATE", "Q", "m"), refinement_runs=10,
          constraint_grids=LATCH_GRIDS, constraint_runs=2050),
)}


def cell(name):
    try:
        return CATALOGUE[name]
    except KeyError:
        raise CellError(f"unknown cell '{name}'; known: {', '.join(CATALOGUE)}") from None


def arc_count():
    return sum(len(c.arcs) for c in CATALOGUE.values())
