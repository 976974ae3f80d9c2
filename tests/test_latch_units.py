"""Latch search and waveform helpers"""
import math

import pytest

from otdrift import cells, kit
from otdrift.characterise import grid as grid_module
from otdrift.characterise import latch
from otdrift.characterise import run as run_module
from otdrift.characterise.bench import Bench
from otdrift.spice import SpiceError


class Counted:
    """A pass rule with its boundary at edge, which counts its trials."""

    def __init__(self, edge):
        self.edge = edge
        self.calls = []

    def __call__(self, value):
        self.calls.append(value)
        return value >= self.edge


R = latch.RESOLUTION


def test_a_search_without_a_guess_tries_both_ends_and_bisects():
    rule = Counted(300.1e-12)
    passing, failing = latch.least_passing(rule, 0.0, 1e-9)
    assert rule.calls[:2] == [0.0, pytest.approx(1e-9)]
    assert len(rule.calls) == len(set(rule.calls)) <= 2 + math.ceil(math.log2(1e-9 / R))
    assert passing == pytest.approx(300.25e-12) and failing == pytest.approx(300.0e-12)


@pytest.mark.parametrize("edge, value", [(300e-12, 300e-12), (300e-12 + 1e-16, 300.25e-12),
                                         (300e-12 - 1e-16, 300e-12)])
def test_the_value_is_the_least_multiple_that_passes(edge, value):
    passing, failing = latch.least_passing(Counted(edge), -1e-9, 1e-9)
    assert passing == pytest.approx(value, abs=1e-18)
    assert failing == pytest.approx(value - R, abs=1e-18)


@pytest.mark.parametrize("guess", [None, -400e-12, -40.1e-12, -40.0e-12, -39.9e-12, 0.0, 500e-12])
def test_any_guess_finds_the_same_value(guess):
    passing, failing = latch.least_passing(Counted(-40.05e-12), -1e-9, 1e-9, guess=guess,
                                           spread=0.5e-12)
    assert passing == pytest.approx(-40.0e-12) and failing == pytest.approx(-40.25e-12)


def test_a_guess_on_the_boundary_takes_two_trials():
    rule = Counted(120.1e-12)
    latch.least_passing(rule, 0.0, 1e-9, guess=120.2e-12, spread=R)
    assert len(rule.calls) == 2


@pytest.mark.parametrize("guess", [None, 0.9e-9, 0.1e-9])
def test_a_boundary_below_the_bracket_fails(guess):
    with pytest.raises(latch.BracketError, match="passes at the bracket's low end"):
        latch.least_passing(Counted(-1e-9), 0.0, 1e-9, guess=guess, where="setup")


@pytest.mark.parametrize("guess", [None, 0.9e-9, 0.1e-9])
def test_a_boundary_above_the_bracket_fails(guess):
    with pytest.raises(latch.BracketError, match="fails at the bracket's high end"):
        latch.least_passing(Counted(2e-9), 0.0, 1e-9, guess=guess, where="setup")


@pytest.mark.parametrize("low, high", [(1e-9, 0.0), (0.0, 0.0), (math.nan, 1e-9),
                                       (0.0, math.nan)])
def test_an_empty_or_garbled_bracket_fails(low, high):
    with pytest.raises(latch.BracketError, match="is empty"):
        latch.least_passing(Counted(0.5e-9), low, high)


def test_a_bracket_narrower_than_the_resolution_fails():
    with pytest.raises(latch.BracketError, match="no two multiples"):
        latch.least_passing(Counted(0.1e-12), 0.01e-12, 0.24e-12)


@pytest.mark.parametrize("guess", [math.nan, math.inf])
def test_a_garbled_guess_fails(guess):
    with pytest.raises(latch.BracketError, match="no search starts"):
        latch.least_passing(Counted(0.5e-9), 0.0, 1e-9, guess=guess)


@pytest.mark.parametrize("found, level", [({1: (200e-12, 1e-12), 0: (150e-12, 1e-12)}, 1),
                                          ({1: (150e-12, 1e-12), 0: (200e-12, 2e-12)}, 0)])
def test_the_pulse_width_is_the_wider_of_the_levels(found, level):
    assert latch.worst_level(found) == (level, *found[level])


def test_no_pulse_width_to_pick_fails():
    with pytest.raises(SpiceError, match="no pulse width"):
        latch.worst_level({})


def test_crossing_of_a_straight_ramp():
    assert latch.crossing([(0.0, 0.0), (10e-12, 1.0)], 0.5) == pytest.approx(5e-12)
    assert latch.crossing([(0.0, 0.0), (4e-12, 0.2), (10e-12, 1.0)], 0.6) == \
        pytest.approx(7e-12)
    with pytest.raises(SpiceError, match="never reaches"):
        latch.crossing([(0.0, 0.0), (10e-12, 0.4)], 0.5)


def test_an_overlapping_pulse_is_cut_where_its_edges_meet():
    rise = [(0.0, 0.0), (10.0, 1.8)]
    fall = [(4.0, 1.8), (14.0, 0.0)]
    pulse = latch.envelope(rise, fall)
    assert pulse[0] == (0.0, 0.0)
    assert pulse[-1] == (14.0, 0.0)
    peak = max(pulse, key=lambda point: point[1])
    assert peak[0] == pytest.approx(7.0)
    assert peak[1] == pytest.approx(1.26)


def test_a_pulse_that_does_not_overlap_keeps_both_edges():
    rise = [(0.0, 0.0), (10.0, 1.8)]
    fall = [(20.0, 1.8), (30.0, 0.0)]
    assert latch.envelope(rise, fall) == [(0.0, 0.0), (10.0, 1.8), (20.0, 1.8), (30.0, 0.0)]


def test_the_latch_pins_its_catalogue_entry():
    cell = cells.cell("sky130_fd_sc_hd__dlxtp_1")
    assert [(arc.related, arc.kind) for arc in cell.arcs] == \
        [("D", cells.COMBINATIONAL), ("GATE", cells.RISING_EDGE)]
    assert {c.kind for c in cell.constraints} == {cells.SETUP, cells.HOLD, cells.PULSE}
    assert len(cell.stored_states()) == 4
    assert latch.gate_nodes(cell) == {"xdut.dn", "xdut.g", "xdut.gn", "xdut.m", "xdut.mb"}


def test_a_latch_whose_output_is_not_its_state_is_refused():
    with pytest.raises(cells.CellError, match="must be \"IQ\""):
        cells.Cell("bad_latch", ("D", "GATE") + cells.SUPPLIES + ("Q",), ("D", "GATE"),
                   {"Q": "D"}, 1, latch=cells.Latch("D", "GATE", "Q", "m"))


# a pulse that never comes within a tenth of the supply of the high rail
class StubBench:
    """Enough of a bench to build a trial's waveforms, and no simulator, so a
    trial that would run a transient stops on set_pwl."""

    def __init__(self):
        self.cell = cells.cell("sky130_fd_sc_hd__dlxtp_1")
        self.vdd = 1.8
        self.header = kit.read_header(kit.corner("tt_025C_1v80"))

    ramp = Bench.ramp

    def where(self, *parts):
        return "stub"


@pytest.mark.parametrize("slew", [10e-12, 1.5e-9])
def test_a_pulse_short_of_the_rail_fails_without_a_run(slew):
    bench = StubBench()
    length = latch.ramp_length(bench, slew)

    # a straight ramp peaks at (length + width) / (2 length), so 0.9 of the supply at 0.8 length
    floor = latch.rail_floor(bench, slew)
    assert floor == pytest.approx(0.8 * length)
    assert latch.trial(bench, cells.PULSE, True, slew, 10e-12, floor * 0.999, 0.5e-15,
                       200e-12, 1e-12) == (False, None)
    with pytest.raises(AttributeError, match="set_pwl"):
        latch.trial(bench, cells.PULSE, True, slew, 10e-12, floor * 1.001, 0.5e-15, 200e-12,
                    1e-12)


def test_the_latch_worst_case_counts_its_other_runs():
    cell = cells.cell("sky130_fd_sc_hd__dlxtp_1")
    base = 7 * 7 + 6 * 6
    grid = min((7 + grid_module.MAX_INSERTIONS) ** 2, 7 * 7 + cell.refinement_runs)
    # D to Q takes a transient a run, the opening edge one for each output edge
    arcs = (1 + 2) * (base + cell.refinement_runs + 2 * grid)
    assert run_module.worst_case_transients(cell) == arcs + cell.constraint_runs + 4 + 2 * 7 * 2


# steadiness of a held level
@pytest.mark.parametrize("share, moved", [(0.0099, []), (0.0101, ["xdut.ni"]),
                                          (-0.0101, ["xdut.ni"]), (math.nan, ["xdut.ni"])])
def test_a_node_that_leaves_its_level_is_named(share, moved):
    first = {"xdut.m": 1.8, "xdut.ni": 0.0256}
    last = {"xdut.m": 1.8 - 1e-9, "xdut.ni": 0.0256 + share * 1.8}
    assert latch.drifted(first, last, 1.8) == moved


@pytest.mark.parametrize("first, last", [({}, {}), ({"xdut.m": 1.8}, {}),
                                         ({"xdut.m": 1.8}, {"xdut.mb": 0.0})])
def test_node_levels_that_do_not_match_fail(first, last):
    with pytest.raises(SpiceError, match="no matching node levels"):
        latch.drifted(first, last, 1.8)
