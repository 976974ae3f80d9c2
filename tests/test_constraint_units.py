"""Constraint grids, guesses and the D to Q point of a search"""
import dataclasses

import pytest

from otdrift import cells
from otdrift.characterise import run
from otdrift.characterise.grid import geometric
from otdrift.spice import SpiceError

LATCH = cells.cell("sky130_fd_sc_hd__dlxtp_1")


# the slews that the grids take their positions on
def test_constraint_slews_are_the_base_slews_and_their_midpoints():
    base = geometric(10e-12, 1500e-12, 7)
    found = run.constraint_slews(base)
    assert len(found) == 13
    assert found[::2] == base
    for k in range(6):
        assert found[2 * k + 1] == pytest.approx((base[k] + base[k + 1]) / 2)


# guesses from the values already found
ROWS = [10e-12, 30e-12, 70e-12]
COLUMNS = [10e-12, 20e-12, 50e-12]


def test_a_guess_adds_the_trends_of_both_axes():
    known = {(0, 0): 5.0, (0, 1): 7.0, (1, 0): 11.0}
    assert run.foretell(known, ROWS, COLUMNS, 1, 1) == pytest.approx(13.0)


def test_a_guess_goes_straight_on_along_its_row_by_slew():
    # the third column lies three times as far from the second as the second from the first
    known = {(2, 0): 4.0, (2, 1): 6.0}
    assert run.foretell(known, ROWS, COLUMNS, 2, 2) == pytest.approx(12.0)


def test_a_guess_goes_straight_on_down_its_column_by_slew():
    known = {(0, 2): 1.0, (1, 2): 3.0}
    assert run.foretell(known, ROWS, COLUMNS, 2, 2) == pytest.approx(7.0)


@pytest.mark.parametrize("known, value", [({(1, 0): 2.5}, 2.5), ({(0, 1): -1.5}, -1.5),
                                          ({(1, 0): 2.5, (0, 1): -1.5}, 2.5), ({}, None),
                                          ({(2, 2): 9.0}, None)])
def test_a_guess_with_one_neighbour_or_none(known, value):
    assert run.foretell(known, ROWS, COLUMNS, 1, 1) == value


# Q's point at the constrained slew
RECORD = {"related": "D", "output": "Q", "slews": [10e-12, 100e-12, 1000e-12],
          "loads": [0.5e-15, 5e-15],
          "rise_transition": [[30e-12, 60e-12], [40e-12, 70e-12], [130e-12, 160e-12]],
          "fall_transition": [[20e-12, 50e-12], [50e-12, 80e-12], [100e-12, 140e-12]],
          "cell_rise": [[200e-12, 250e-12], [210e-12, 260e-12], [300e-12, 360e-12]],
          "cell_fall": [[190e-12, 240e-12], [230e-12, 280e-12], [290e-12, 340e-12]]}


def test_a_point_on_the_grid_takes_the_larger_edge():
    assert run.record_point(RECORD, 100e-12, 0.5e-15) == (50e-12, 230e-12)


def test_a_point_between_rows_is_linear_in_the_slew_in_the_last_interval():
    transition, delay = run.record_point(RECORD, 550e-12, 0.5e-15)
    assert transition == pytest.approx(max(85e-12, 75e-12))
    assert delay == pytest.approx(max(255e-12, 260e-12))


@pytest.mark.parametrize("slew, load, words", [(5e-12, 0.5e-15, "outside the table"),
                                               (2e-9, 0.5e-15, "outside the table"),
                                               (100e-12, 1e-15, "no load")])
def test_a_point_off_the_record_fails(slew, load, words):
    with pytest.raises(SpiceError, match=words):
        run.record_point(RECORD, slew, load)


# the catalogue's grids
def with_grids(grids=None, **changes):
    grids = {**LATCH.constraint_grids, **(grids or {})}
    return dataclasses.replace(LATCH, arcs=list(LATCH.arcs), constraints=list(LATCH.constraints),
                               constraint_grids=grids, **changes)


def test_the_latch_has_a_grid_for_every_table():
    assert set(LATCH.constraint_grids) == {(cells.SETUP, "rise"), (cells.SETUP, "fall"),
                                           (cells.HOLD, "rise"), (cells.HOLD, "fall"),
                                           (cells.PULSE, "rise")}


@pytest.mark.parametrize("key, grid, words", [
    ((cells.SETUP, "rise"), cells.ConstraintGrid((0, 2, 1), (0, 12)), "rise from 0"),
    ((cells.SETUP, "rise"), cells.ConstraintGrid((1, 12), (0, 12)), "rise from 0"),
    ((cells.SETUP, "rise"), cells.ConstraintGrid((0,), (0, 12)), "rise from 0"),
    ((cells.SETUP, "rise"), cells.ConstraintGrid((0, 12), (0, 6.5)), "rise from 0"),
    ((cells.PULSE, "rise"), cells.ConstraintGrid((0, 4, 11)), "rise from 0 to 12"),
    ((cells.PULSE, "rise"), cells.ConstraintGrid((0, 4, 13)), "rise from 0 to 12"),
    ((cells.PULSE, "rise"), cells.ConstraintGrid((0, 12), (0, 12)), "no constrained slews"),
    ((cells.HOLD, "fall"), cells.ConstraintGrid((0, 12), (0, 12), "misses"), "left out and has"),
])
def test_a_garbled_grid_is_refused(key, grid, words):
    with pytest.raises(cells.CellError, match=words):
        with_grids(grids={key: grid})


def test_a_hold_on_another_grid_than_its_setup_is_refused():
    grid = LATCH.constraint_grids[(cells.SETUP, "rise")]
    other = cells.ConstraintGrid(grid.related, tuple(k for k in grid.constrained if k != 4))
    with pytest.raises(cells.CellError, match="needs the grid of its setup"):
        with_grids({(cells.HOLD, "rise"): other})


def test_a_missing_grid_is_refused():
    grids = dict(LATCH.constraint_grids)
    del grids[(cells.HOLD, "rise")]
    with pytest.raises(cells.CellError, match="constraint grids for"):
        dataclasses.replace(LATCH, arcs=list(LATCH.arcs), constraints=list(LATCH.constraints),
                            constraint_grids=grids)


def test_a_latch_without_a_trial_ceiling_is_refused():
    with pytest.raises(cells.CellError, match="no ceiling"):
        with_grids(constraint_runs=0)


# where a search starts
class StubRun:
    """The parts of a cell run that a guess reads."""

    def __init__(self, values=None, amples=None):
        self.constraint_values = values or {}
        self.constraint_amples = amples or {}

    class bench:
        @staticmethod
        def where(*parts):
            return "stub"

    guess = run.CellRun.guess


SETUP_RISE = (cells.SETUP, True)
HOLD_RISE = (cells.HOLD, True)


def test_a_later_state_starts_from_the_first_states_value_and_trend():
    first = StubRun({SETUP_RISE: {(0, 0): 100e-12, (0, 1): 110e-12, (1, 0): 90e-12,
                                  (1, 1): 97e-12}})
    later = StubRun({SETUP_RISE: {(0, 0): 104e-12, (0, 1): 115e-12, (1, 0): 93e-12}})
    # the later state's differences 4, 5 and 3 ps foretell 4 ps at (1, 1)
    assert later.guess(SETUP_RISE, (1, 1), ROWS, COLUMNS, first) == pytest.approx(101e-12)


def test_a_later_state_without_the_first_states_point_fails():
    first = StubRun({SETUP_RISE: {(0, 0): 100e-12}})
    with pytest.raises(SpiceError, match="no value at"):
        StubRun().guess(SETUP_RISE, (1, 1), ROWS, COLUMNS, first)


def test_a_hold_starts_from_minus_its_setup_and_the_trend_of_their_sum():
    values = {SETUP_RISE: {(0, 0): 140e-12, (0, 1): 150e-12},
              HOLD_RISE: {(0, 0): -135e-12}}
    # setup plus hold was 5 ps at the point before
    assert StubRun(values).guess(HOLD_RISE, (0, 1), ROWS, COLUMNS, None) == \
        pytest.approx(-145e-12)


def test_a_first_setup_starts_from_its_own_ample_delay():
    values = {SETUP_RISE: {(0, 0): 145e-12, (0, 1): 150e-12}}
    amples = {SETUP_RISE: {(0, 0): 215e-12, (0, 1): 221e-12}}
    start = StubRun(values, amples).guess(SETUP_RISE, (0, 2), ROWS, COLUMNS, None)
    # the setup lay 70 and then 71 ps before the ample delay, so 74 ps at the third column
    assert start(300e-12) == pytest.approx(226e-12)
    assert StubRun().guess(SETUP_RISE, (0, 0), ROWS, COLUMNS, None) is None


def test_a_first_pulse_width_starts_from_its_trend_alone():
    key = (cells.PULSE, True)
    values = {key: {(0, 0): 120e-12, (1, 0): 118e-12}}
    assert StubRun(values).guess(key, (2, 0), ROWS, [10e-12], None) == pytest.approx(114e-12)


# a table that the catalogue leaves out
class SearchStub(StubRun):
    """A cell run whose searches return the point's place in its table."""

    def __init__(self, cell):
        super().__init__()
        self.cell = cell
        self.lines = []

    def log(self, line):
        self.lines.append(line)

    def _search(self, constraint, rising, related, constrained, records, load, at, rows,
                columns, first):
        return {"value": (at[0] * 10 + at[1]) * 1e-12, "resolution": 0.25e-12, "trials": 3}

    constraint_tables = run.CellRun._constraint


POSITIONS = run.constraint_slews(geometric(10e-12, 1500e-12, 7))
SETUP = next(c for c in LATCH.constraints if c.kind == cells.SETUP)


def test_a_left_out_table_is_named_and_not_searched():
    cell = with_grids({(kind, "fall"): cells.ConstraintGrid(left_out="misses")
                       for kind in (cells.SETUP, cells.HOLD)})
    stub = SearchStub(cell)
    found = stub.constraint_tables(SETUP, None, POSITIONS, 0.5e-15, None)
    grid = cell.constraint_grids[(cells.SETUP, "rise")]
    assert found["left_out"] == {"fall_constraint": "misses"}
    assert "fall_constraint" not in found
    assert found["trials"] == 3 * len(grid.related) * len(grid.constrained)
    assert found["rise_constraint"]["values"][1][2] == pytest.approx(12e-12)
    assert "fall_constraint left out" in stub.lines[-1]


def test_a_constraint_with_every_table_left_out_fails():
    cell = with_grids({(cells.SETUP, edge): cells.ConstraintGrid(left_out="misses")
                       for edge in ("rise", "fall")})
    with pytest.raises(SpiceError, match="every table is left out"):
        SearchStub(cell).constraint_tables(SETUP, None, POSITIONS, 0.5e-15, None)


# the ceiling of a latch's constraint trials
class TrialBench:
    """A bench whose hold trials keep the old level from 20 ps on, one
    transient each."""
    runs = 0

    class header:
        @staticmethod
        def ramp(slew):
            return [(0.0, 0.0), (slew / 0.6, 1.0)]

    @staticmethod
    def where(*parts):
        return "stub"


def hold_search(monkeypatch, ceiling):
    bench = TrialBench()

    def trial(bench, kind, rising, related, constrained, value, load, half, step, longest=None):
        bench.runs += 1
        return value >= 20e-12, None

    monkeypatch.setattr(run.latch, "trial", trial)
    cell_run = object.__new__(run.CellRun)
    cell_run.cell, cell_run.bench, cell_run.constraint_spent = \
        with_grids(constraint_runs=ceiling), bench, 0
    hold = next(c for c in LATCH.constraints if c.kind == cells.HOLD)
    search = cell_run.search(hold, True, 10e-12, 10e-12, 0.5e-15, 50e-12, 200e-12)
    return search, cell_run.constraint_spent


def test_a_search_runs_to_its_ceiling_and_stops_one_trial_past_it(monkeypatch):
    search, spent = hold_search(monkeypatch, 1000)
    assert search["value"] == pytest.approx(20e-12)
    assert spent == search["trials"] > 2
    assert hold_search(monkeypatch, spent)[1] == spent
    with pytest.raises(SpiceError, match=f"ceiling of {spent - 1} trial transients"):
        hold_search(monkeypatch, spent - 1)
