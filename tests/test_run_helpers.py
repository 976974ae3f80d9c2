"""Characterisation helper tests"""
import pytest

from otdrift import cells
from otdrift.characterise import bench, grid, run
from otdrift.characterise.bench import EdgeResult
from otdrift.characterise.cost import CornerCost, Ledger
from otdrift.spice import SpiceError

INV, BUF = (cells.cell(f"sky130_fd_sc_hd__{name}_1").arcs[0] for name in ("inv", "buf"))


# slowest side state
def test_slowest_takes_each_quantity_on_its_own():
    first = {"delay_rise": 30e-12, "delay_fall": 20e-12, "transition_rise": 40e-12}
    second = {"delay_rise": 25e-12, "delay_fall": 22e-12, "transition_rise": 41e-12}
    expected = {"delay_rise": 30e-12, "delay_fall": 22e-12, "transition_rise": 41e-12}
    assert run.slowest([first, second]) == expected
    assert run.slowest([second, first]) == expected


# half-step comparison
def edges(rise_delay, rise_transition=50e-12, fall_delay=40e-12, fall_transition=30e-12):
    return [EdgeResult(rise_delay, rise_transition, 1e-15, True),
            EdgeResult(fall_delay, fall_transition, 1e-15, False)]


def test_step_differences_around_half_a_percent():
    inside = run.step_differences(edges(100e-12), edges(100.49e-12))
    past = run.step_differences(edges(100e-12), edges(100.51e-12))
    assert inside["delay_rise"] == pytest.approx(0.49, rel=1e-6, abs=0)
    assert inside["delay_rise"] <= run.HALF_STEP_PCT
    assert past["delay_rise"] > run.HALF_STEP_PCT
    assert past["delay_fall"] == 0.0


def test_step_differences_of_a_transition():
    moves = run.step_differences(edges(100e-12), edges(100e-12, fall_transition=30.18e-12))
    assert moves["transition_fall"] == pytest.approx(0.6, rel=1e-6, abs=0)
    assert moves["transition_rise"] == 0.0


def test_step_differences_of_a_delay_near_zero():
    # 0.2 ps against a 50 ps transition, though it is twice the delay itself
    moves = run.step_differences(edges(0.1e-12), edges(0.3e-12))
    assert moves["delay_rise"] == pytest.approx(0.4, rel=1e-6, abs=0)
    moves = run.step_differences(edges(-0.1e-12), edges(0.2e-12))
    assert moves["delay_rise"] == pytest.approx(0.6, rel=1e-6, abs=0)


def test_step_differences_of_a_disable_run_leave_out_its_transitions():
    # a disable run's transition is the current's fall time, which is not written
    full, half = edges(100e-12), edges(100.51e-12, fall_transition=33e-12)
    moves = run.step_differences(full, half, transitions=False)
    assert sorted(moves) == ["delay_fall", "delay_rise"]
    assert moves["delay_rise"] > run.HALF_STEP_PCT
    assert run.step_differences(full, half)["transition_fall"] == pytest.approx(10.0, rel=1e-6,
                                                                                abs=0)


@pytest.mark.parametrize("half", [
    edges(100e-12)[:1],
    edges(100e-12)[::-1],
    [],
])
def test_step_differences_on_mismatched_edges(half):
    with pytest.raises(SpiceError):
        run.step_differences(edges(100e-12), half)


def test_when_text():
    assert run.when_text((("A", 1), ("B", 0))) == "A&!B"
    assert run.when_text((("B", 1),)) == "B"
    assert run.when_text(()) == ""


# output settling
@pytest.mark.parametrize("rail", [0.0, 1.8])
def test_settled_within_one_percent_of_each_rail(rail):
    toward = -1 if rail else 1
    assert bench.settled(rail + toward * 0.0179, rail, 1.8)
    assert not bench.settled(rail + toward * 0.0181, rail, 1.8)
    assert bench.settled(rail - toward * 0.0179, rail, 1.8)
    assert not bench.settled(rail - toward * 0.0181, rail, 1.8)


def test_transition_estimate_with_a_zero_load():
    points = run.Points(bench=None)
    points.transitions = {(10e-12, 0.0): 5e-12, (10e-12, 2e-15): 20e-12}
    assert points.estimate(10e-12, 2e-15) == 20e-12
    assert points.estimate(10e-12, 0.0) == 5e-12
    assert points.estimate(10e-12, 8e-15) == pytest.approx(80e-12, rel=1e-6, abs=0)

    # a zero load alone gives its transition unscaled
    points.transitions = {(10e-12, 0.0): 5e-12}
    assert points.estimate(10e-12, 1e-15) == 5e-12


def test_transition_estimate_from_the_nearest_slew_and_load():
    points = run.Points(bench=None)
    points.transitions = {(10e-12, 1e-15): 5e-12, (1e-9, 1e-15): 120e-12,
                          (10e-12, 100e-15): 900e-12}
    assert points.estimate(800e-12, 1.2e-15) == pytest.approx(120e-12 * 1.2, rel=1e-6, abs=0)
    assert points.estimate(12e-12, 1e-15) == 5e-12
    assert points.estimate(10e-12, 90e-15) == 900e-12


# the guess of a point's transition
def test_line_through_the_bracketing_pair_and_beyond_either_end():
    pairs = [(3.0, 30.0), (1.0, 10.0), (2.0, 40.0)]
    assert run.through(pairs, 1.5) == pytest.approx(25.0)
    assert run.through(pairs, 2.5) == pytest.approx(35.0)
    assert run.through(pairs, 4.0) == pytest.approx(20.0)
    assert run.through(pairs, 0.0) == pytest.approx(-20.0)


def points_with(rows, nearest):
    points = run.Points(bench=None)
    points.rows[("arc", "state")] = rows
    points.transitions = {(1e-10, 1e-15): nearest}
    return points


def test_estimate_is_linear_in_load_then_slew_for_its_own_arc():
    points = points_with({1e-10: [(1e-15, 20e-12), (3e-15, 40e-12)],
                          3e-10: [(1e-15, 60e-12), (3e-15, 100e-12)]}, 1e-9)
    assert points.estimate(2e-10, 2e-15, "arc", "state") == pytest.approx(55e-12, rel=1e-9)
    assert points.estimate(4e-10, 4e-15, "arc", "state") == pytest.approx(155e-12, rel=1e-9)
    # another arc, or a row with one load, falls back on the nearest point
    assert points.estimate(2e-10, 2e-15, "other", "state") == pytest.approx(2e-9, rel=1e-9)
    points.rows[("arc", "state")][3e-10] = [(1e-15, 60e-12)]
    assert points.estimate(2e-10, 2e-15, "arc", "state") == pytest.approx(2e-9, rel=1e-9)


def test_estimate_scales_the_nearest_slew_by_a_shared_load():
    points = points_with({1e-10: [(1e-15, 20e-12), (3e-15, 40e-12), (9e-15, 90e-12)],
                          3e-10: [(1e-15, 60e-12), (2e-15, 75e-12)]}, 1e-9)
    # at 3e-10 and 3e-15, 1e-10's 40 ps times 60 / 20 at the one shared load
    assert points.estimate(3e-10, 3e-15, "arc", "state") == pytest.approx(120e-12, rel=1e-9)

    # the nearest other slew wins over a farther one with a nearer shared load
    rows = points.rows[("arc", "state")]
    rows[1e-10].append((2.9e-15, 35e-12))
    rows[1e-9] = [(9e-15, 300e-12), (2.9e-15, 200e-12)]
    rows[2e-9] = [(9e-15, 600e-12), (3e-15, 400e-12)]
    assert points.estimate(1e-9, 3e-15, "arc", "state") == pytest.approx(200e-12, rel=1e-9)


def test_estimate_below_zero_falls_back_on_the_nearest_point():
    points = points_with({1e-10: [(1e-15, 20e-12), (2e-15, 10e-12)],
                          2e-10: [(1e-15, 20e-12), (2e-15, 10e-12)]}, 20e-12)
    assert points.estimate(1e-10, 5e-15, "arc", "state") == pytest.approx(100e-12, rel=1e-9)


def test_estimate_takes_the_same_point_of_the_first_state():
    first = points_with({1e-10: [(1e-15, 21e-12), (3e-15, 43e-12), (9e-15, 90e-12)],
                         3e-10: [(3e-15, 80e-12)]}, 1e-9)
    points = points_with({}, 1e-9)
    points.first = first
    # no point shared yet: the first state's transition as it is
    assert points.estimate(1e-10, 3e-15, "arc", "state") == 43e-12

    # else scaled by the ratio at the nearest shared point, whichever side it lies
    points.rows[("arc", "state")] = {1e-10: [(1e-15, 23.1e-12)], 3e-10: [(3e-15, 96e-12)]}
    assert points.estimate(1e-10, 3e-15, "arc", "state") == pytest.approx(43e-12 * 1.1,
                                                                         rel=1e-9)
    assert points.estimate(1e-10, 9e-15, "arc", "state") == pytest.approx(90e-12 * 1.2,
                                                                         rel=1e-9)

    # a point, arc or state that the first state has not run falls back on the own rules
    assert points.estimate(3e-10, 1e-15, "arc", "state") == pytest.approx(1e-9, rel=1e-9)
    assert points.estimate(1e-10, 3e-15, "other", "state") == pytest.approx(3e-9, rel=1e-9)


# step and window ladders
def test_step_rung_is_at_or_below_its_limit():
    for limit in (0.05e-12, 0.07e-12, 1e-12, 1.5e-12, 11.85e-12):
        step, _ = run.ladder(run.step_rung(limit), 0)
        assert step <= limit * (1 + 1e-9)
        assert step * run.RUNG > limit


def test_window_rung_is_at_or_above_its_need():
    for need in (1e-12, 200e-12, 201e-12, 3e-9):
        _, half = run.ladder(0, run.window_rung(need))
        assert half >= need
        assert half >= run.WINDOW_BASE
        if need > run.WINDOW_BASE:
            assert half / run.RUNG < need


def test_rungs_follow_the_output_transition_alone():
    assert run.rungs(100e-12) == (run.step_rung(10e-12), run.window_rung(800e-12))
    assert run.rungs(1e-9, 1 / 20) == (run.step_rung(50e-12), run.window_rung(8e-9))
    for transition in (0.0, -1e-12):
        with pytest.raises(SpiceError, match="no step for an output transition"):
            run.rungs(transition)


# worst-case transients
def test_catalogue_fits_the_corner_ceiling():
    total = sum(run.worst_case_transients(cell) for cell in cells.CATALOGUE.values())
    assert total <= run.CORNER_TRANSIENT_CEILING


def test_worst_case_counts_arcs_and_the_largest_grid():
    nand = cells.cell("sky130_fd_sc_hd__nand2_1")
    base = run.BASE_POINTS ** 2 + (run.BASE_POINTS - 1) ** 2
    largest = (run.BASE_POINTS + grid.MAX_INSERTIONS) ** 2
    assert nand.refinement_runs + run.BASE_POINTS ** 2 > largest
    assert run.worst_case_transients(nand) == 2 * (base + nand.refinement_runs + 2 * largest)


def test_worst_case_grid_is_bounded_by_the_ceiling():
    buf = cells.cell("sky130_fd_sc_hd__buf_8")
    base = run.BASE_POINTS ** 2 + (run.BASE_POINTS - 1) ** 2
    grown = run.BASE_POINTS ** 2 + buf.refinement_runs
    assert grown < (run.BASE_POINTS + grid.MAX_INSERTIONS) ** 2
    assert run.worst_case_transients(buf) == base + buf.refinement_runs + 2 * grown


def test_worst_case_counts_side_states():
    cell = cells.Cell("case_and3", ("A", "B", "C") + cells.SUPPLIES + ("X",), ("A", "B", "C"),
                      {"X": "A & B & C"}, 1, refinement_runs=10)
    base = run.BASE_POINTS ** 2 + (run.BASE_POINTS - 1) ** 2
    grown = run.BASE_POINTS ** 2 + 10
    assert run.worst_case_transients(cell) == 3 * (base + 10 + 2 * grown)


def fake_cost():
    return CornerCost(Ledger(["fake"]), "fake")


class FakeBench:
    """Stands in for a loaded bench: an edge whose settling time is fixed and
    whose transition is a number or a function of the step. A step in stops
    runs one rung finer, as where ngspice stops."""

    def __init__(self, transition, settle_time, stops=()):
        self.transition = transition if callable(transition) else lambda step: transition
        self.settle_time = settle_time
        self.stops = stops
        self.calls = []
        self.last_step = None
        self.last_second_from_dc = False
        self.cost = fake_cost()

    def where(self, arc="", point=""):
        return f"fake, {arc}, {point}"

    def ramp(self, slew, rising):
        return [], slew / 0.6

    def edge_pair(self, arc, state, slew, load, half, step, leak_after=None,
                  second_from_dc=None, expect_dc=False):
        self.calls.append((half, step))
        self.last_step = step / run.RUNG if step in self.stops else step
        if half < self.settle_time:
            return None
        transition = self.transition(step)
        return [EdgeResult(10e-12, transition, 0.0, True),
                EdgeResult(12e-12, transition, 0.0, False)]


ARC = cells.cell("sky130_fd_sc_hd__inv_1").arcs[0]


def test_point_settings_do_not_depend_on_history():
    settings = []
    for history in ({}, {(10e-12, 1e-15): 1e-12}, {(10e-12, 1e-15): 5e-9}):
        points = run.Points(FakeBench(transition=40e-12, settle_time=0.0))
        points.transitions = dict(history)
        settings.append(points.edge_pair(ARC, (), 100e-12, 2e-15)[1])
    assert settings[0] == settings[1] == settings[2]
    step, half = run.ladder(*run.rungs(40e-12))
    assert settings[0] == {"half": half, "step": step, "second_from_dc": False}


def test_window_grows_until_settled():
    bench = FakeBench(transition=40e-12, settle_time=1.5e-9)
    _, settings = run.Points(bench).edge_pair(ARC, (), 100e-12, 2e-15)
    assert settings["half"] >= 1.5e-9
    assert settings["half"] / 2 < 1.5e-9


def test_window_gives_up_with_the_point_named():
    bench = FakeBench(transition=40e-12, settle_time=1.0)
    with pytest.raises(SpiceError, match="slew 100 ps, load 2 fF"):
        run.Points(bench).edge_pair(ARC, (), 100e-12, 2e-15)
    assert len(bench.calls) == run.WINDOW_TRIES + 1


def first_window(points, slew, load):
    return run.ladder(*run.rungs(points.estimate(slew, load)))[1]


def window_case(settle_share, doublings):
    """A point whose output settles just past (share over 1) or just inside
    the window that the given count of doublings reaches."""
    bench = FakeBench(transition=40e-12, settle_time=0.0)
    points = run.Points(bench)
    points.transitions = {(100e-12, 2e-15): 40e-12}
    bench.settle_time = first_window(points, 100e-12, 2e-15) * 2 ** doublings * settle_share
    return bench, points


def test_window_just_too_short_grows_once():
    bench, points = window_case(1.001, 0)
    _, settings = points.edge_pair(ARC, (), 100e-12, 2e-15)
    first = bench.calls[0][0]
    assert [half for half, _ in bench.calls] == pytest.approx([first, 2 * first], rel=1e-9, abs=0)
    assert settings["half"] == pytest.approx(2 * first, rel=1e-9, abs=0)


def test_window_just_inside_its_last_doubling_settles():
    bench, points = window_case(0.999, run.WINDOW_TRIES)
    _, settings = points.edge_pair(ARC, (), 100e-12, 2e-15)
    assert len(bench.calls) == run.WINDOW_TRIES + 1
    assert settings["half"] == pytest.approx(bench.calls[0][0] * 2 ** run.WINDOW_TRIES,
                                             rel=1e-9, abs=0)


def test_window_just_past_its_last_doubling_gives_up():
    bench, points = window_case(1.001, run.WINDOW_TRIES)
    with pytest.raises(SpiceError, match=f"after {run.WINDOW_TRIES} doublings of the window"):
        points.edge_pair(ARC, (), 100e-12, 2e-15)
    assert len(bench.calls) == run.WINDOW_TRIES + 1


def test_step_on_a_rung_boundary_keeps_the_finer_step():
    # the finer rung measures a transition that calls for the coarser one, and back
    fine, coarse = run.STEP_BASE * run.RUNG ** 19, run.STEP_BASE * run.RUNG ** 20
    boundary = coarse * 10

    def transition(step):
        return boundary * (1.0005 if step < 0.5 * (fine + coarse) else 0.9995)

    for start in (1e-12, 5e-9):
        points = run.Points(FakeBench(transition, settle_time=0.0))
        points.transitions = {(1e-9, 2e-15): start}
        _, settings = points.edge_pair(ARC, (), 1e-9, 2e-15)
        assert settings["step"] == pytest.approx(fine, rel=1e-6, abs=0)


def test_max_capacitance_takes_the_least_in_both_orders():
    nand = cells.cell("sky130_fd_sc_hd__nand2_1")
    for found in ({"A": 150e-15, "B": 120e-15}, {"A": 120e-15, "B": 150e-15}):
        cell_run = object.__new__(run.CellRun)
        cell_run.cost = fake_cost()
        cell_run.cell = nand
        cell_run.header = type("Header", (), {"max_transition": 1.5e-9})()
        cell_run._search_load = lambda arc, state, slew, target, found=found: found[arc.related]
        assert cell_run.max_capacitance("Y", 10e-12) == 120e-15


# energy tails over side states
class TailBench:
    def __init__(self, whole):
        self.whole = whole

    def edge_energies(self, arc, state, slew, load, half, step, leak_after):
        return self.whole[state]


LOW, HIGH = (("B", 0),), (("B", 1),)


def tail_run(states, windows, whole):
    arc = cells.Arc("A", "Y", "negative_unate", states)
    cell_run = object.__new__(run.CellRun)
    cell_run.cost = fake_cost()
    cell_run.bench = TailBench(whole)
    cell_run.settings = {(arc, state, 10e-12, 1e-15): {"half": 1e-9, "step": 1e-12}
                         for state in states}
    cell_run.windows = {(arc, state, 10e-12, 1e-15): windows[state] for state in states}
    cell_run.leak_after = lambda arc, state: {True: 0.0, False: 0.0}
    point = {"energy_rise": 0.0, "energy_fall": 0.0}
    table = grid.Table([10e-12], [1e-15], {(10e-12, 1e-15): point})
    return cell_run.add_tails(arc, table), point


@pytest.mark.parametrize("states", [(LOW, HIGH), (HIGH, LOW)])
def test_tails_keep_the_larger_energy_of_the_states(states):
    # LOW has the larger window, HIGH the larger tail and the larger whole rise
    windows = {LOW: {"energy_rise": 5e-15, "energy_fall": -1e-15},
               HIGH: {"energy_rise": 4e-15, "energy_fall": -2e-15}}
    whole = {LOW: {True: 5.1e-15, False: -1e-15}, HIGH: {True: 5.5e-15, False: -1.8e-15}}
    worst, point = tail_run(states, windows, whole)
    assert point["energy_rise"] == pytest.approx(5.5e-15, rel=1e-9, abs=0)
    assert point["energy_fall"] == pytest.approx(-1e-15, rel=1e-9, abs=0)
    assert worst["energy"] == pytest.approx(1.5e-15, rel=1e-9, abs=0)
    assert worst["edge"] == "rise"
    assert worst["share_pct"] == pytest.approx(100 * 1.5 / 5.5, rel=1e-9, abs=0)


# three-state energies from one held run a point
EBUFN = cells.cell("sky130_fd_sc_hd__ebufn_1")
ENABLE_ARC, DISABLE_ARC = EBUFN.arcs[1:]
ENABLE_SLEWS, LOADS = [10e-12, 100e-12], [2e-15, 5e-15]
DISABLE_SLEWS = [10e-12, 55e-12, 100e-12]


class NamedBench:
    def where(self, arc="", point=""):
        return "ebufn_1"


def three_state_code(slew, load):
    """A number of its own for each slew and load, in fJ."""
    return (1000 * slew / 1e-12 + load / 1e-15) * 1e-15


def three_state_energy_run(monkeypatch):
    calls = []

    def held(bench, arc, states, slew, load, half, step, leakage, disable=True):
        calls.append((arc, slew, load, step, disable))
        code = three_state_code(slew, load)
        found = {cells.ENABLE: {True: code + 0.1e-15, False: code + 0.2e-15}, cells.DISABLE: {}}
        if disable:
            found[cells.DISABLE] = {True: -code - 0.3e-15, False: -code - 0.4e-15}
        return found

    monkeypatch.setattr(run.three_state, "edge_energies", held)
    cell_run = object.__new__(run.CellRun)
    cell_run.cell = EBUFN
    cell_run.cost = fake_cost()
    cell_run.bench = NamedBench()
    cell_run.leakage = {}
    cell_run.energies = {}
    cell_run.log = lambda text: None
    cell_run.settings = {(ENABLE_ARC, ENABLE_ARC.states, s, l): {"half": 1e-9, "step": 1e-12}
                         for s in ENABLE_SLEWS for l in LOADS}
    cell_run.settings.update({(DISABLE_ARC, DISABLE_ARC.states, s, 0.0):
                              {"half": 1e-9, "step": 0.5e-12} for s in DISABLE_SLEWS})
    timing = {"delay_rise": 30e-12, "delay_fall": 20e-12, "transition_rise": 50e-12,
              "transition_fall": 40e-12, "energy_rise": 0.0, "energy_fall": 0.0}
    enable = grid.Table(ENABLE_SLEWS, LOADS, {(s, l): dict(timing) for s in ENABLE_SLEWS
                                              for l in LOADS})
    disable = grid.Table(DISABLE_SLEWS, [0.0], {(s, 0.0): dict(timing) for s in DISABLE_SLEWS})
    records = [cell_run.three_state_record(arc, table, LOADS[0])
               for arc, table in ((ENABLE_ARC, enable), (DISABLE_ARC, disable))]
    return calls, enable, disable, records


def test_three_state_energies_by_edge_and_point(monkeypatch):
    _, enable, disable, _ = three_state_energy_run(monkeypatch)
    for (slew, load), point in enable.points.items():
        code = three_state_code(slew, load)
        assert point["energy_rise"] == pytest.approx(code + 0.1e-15, rel=1e-12, abs=0)
        assert point["energy_fall"] == pytest.approx(code + 0.2e-15, rel=1e-12, abs=0)

    # the disable energies come from the runs at the first load
    for (slew, _), point in disable.points.items():
        code = three_state_code(slew, LOADS[0])
        assert point["energy_rise"] == pytest.approx(-code - 0.3e-15, rel=1e-12, abs=0)
        assert point["energy_fall"] == pytest.approx(-code - 0.4e-15, rel=1e-12, abs=0)


def test_three_state_disable_runs_only_its_own_slews(monkeypatch):
    calls, _, _, records = three_state_energy_run(monkeypatch)
    points = len(ENABLE_SLEWS) * len(LOADS)
    assert all(arc is ENABLE_ARC for arc, *_ in calls)

    # one run at each enable point, and only those at the first load measure disables
    assert sorted((slew, load, step, disable) for _, slew, load, step, disable
                  in calls[:points]) == [(slew, load, 1e-12, load == LOADS[0])
                                         for slew in ENABLE_SLEWS for load in LOADS]

    # the slew that only the disable table holds runs at the disable point's step
    assert calls[points:] == [(ENABLE_ARC, 55e-12, LOADS[0], 0.5e-12, True)]
    assert records[0]["three_state_energy"] == {"runs": points}
    assert records[1]["three_state_energy"] == {"runs": 1, "load": LOADS[0]}


def test_to_point_in_either_edge_order():
    rise = EdgeResult(30e-12, 50e-12, 4e-15, True)
    fall = EdgeResult(20e-12, 40e-12, -1e-15, False)
    expected = {"delay_rise": 30e-12, "transition_rise": 50e-12, "energy_rise": 4e-15,
                "delay_fall": 20e-12, "transition_fall": 40e-12, "energy_fall": -1e-15}
    assert run.to_point([rise, fall]) == expected
    assert run.to_point([fall, rise]) == expected


# tail runs
def test_step_mean_reads_through_alternation():
    """Trapezoidal integration after long steps: each point alternates about
    the leakage by a nanoamp while every step's mean is the leakage."""
    leakage = 1.5e-12
    times = [0.0, 1e-9, 2e-5, 4e-5, 6e-5, 8e-5]
    currents = [1e-6, 3e-9] + [leakage + (-1) ** k * 1e-9 for k in range(4)]
    assert bench.step_mean(times, currents, 8e-5) == pytest.approx(leakage, rel=1e-9, abs=0)
    assert bench.back_to_leakage(bench.step_mean(times, currents, 8e-5), leakage)
    assert not bench.back_to_leakage(currents[-1], leakage)
    # a stop inside a step reads the last whole step before it
    assert bench.step_mean(times, currents, 7e-5) == pytest.approx(leakage, rel=1e-9, abs=0)
    assert bench.step_mean(times, currents, 1.5e-5) == pytest.approx((1e-6 + 3e-9) / 2)


def test_step_mean_of_a_current_still_falling_is_no_leakage():
    leakage = 1.5e-12
    times = [0.0, 1e-5, 2e-5, 3e-5]
    currents = [leakage * 1.2, leakage * 1.1, leakage * 1.05, leakage * 1.03]
    assert bench.step_mean(times, currents, 3e-5) == pytest.approx(leakage * 1.04, rel=1e-9)
    assert not bench.back_to_leakage(bench.step_mean(times, currents, 3e-5), leakage)


@pytest.mark.parametrize("times, values, stop", [
    ([0.0, 1e-9], [1.0, 2.0], 0.5e-9),     # no whole step by the stop
    ([1e-9, 2e-9], [1.0, 2.0], 0.0),       # stop before the run
    ([0.0], [1.0], 1e-9),                  # one point
    ([0.0, 1e-9, 2e-9], [1.0, 2.0], 2e-9),  # a value short
])
def test_step_mean_without_a_step_fails(times, values, stop):
    with pytest.raises(SpiceError, match="no time step ends by"):
        bench.step_mean(times, values, stop)


@pytest.mark.parametrize("leakage", [2e-12, -2e-12, 0.0])
def test_back_to_leakage_around_its_limit(leakage):
    limit = 0.01 * abs(leakage) + 1e-15
    for sign in (1, -1):
        assert bench.back_to_leakage(leakage + sign * 0.99 * limit, leakage)
        assert not bench.back_to_leakage(leakage + sign * 1.01 * limit, leakage)


# max_capacitance search
@pytest.mark.parametrize("share, reached", [(0.00199, True), (0.00201, False),
                                            (-0.00199, True), (-0.00201, False)])
def test_transition_around_the_search_limit(share, reached):
    assert run.MAXCAP_PCT == 0.2
    assert run.reaches(1.5e-9 * (1 + share), 1.5e-9) == reached


class CurvedLoad:
    """Stands in for Points: the output transition grows with the square
    root of the load, so that the secant search needs several tries."""

    def __init__(self, kept_error=0.0):
        self.loads = []
        self.scales = []
        self.kept_error = kept_error

    def edge_pair(self, arc, state, slew, load, leak_after=None, step_scale=1.0, fixed=None):
        if fixed is None:
            self.loads.append(load)
        self.scales.append(step_scale)
        transition = 1.5e-9 * (load / 300e-15) ** 0.5
        if fixed is None:
            transition *= 1 + self.kept_error
        return [EdgeResult(1e-10, transition, 0.0, True),
                EdgeResult(1e-10, 0.5 * transition, 0.0, False)], {"step": 1e-12}


def curved_search():
    cell_run = object.__new__(run.CellRun)
    cell_run.points = CurvedLoad()
    cell_run.bench = FakeBench(transition=0.0, settle_time=0.0)
    cell_run.cost = cell_run.bench.cost
    cell_run.leakage = {(("A", 0),): 0.0, (("A", 1),): 0.0}
    return cell_run


def test_search_at_its_count_of_tries(monkeypatch):
    cell_run = curved_search()
    found = cell_run._search_load(BUF, (), 10e-12, 1.5e-9)
    tries = len(cell_run.points.loads) - 1
    assert found == pytest.approx(300e-15, rel=0.004, abs=0)
    assert tries > 2

    monkeypatch.setattr(run, "MAXCAP_TRIES", tries)
    assert curved_search()._search_load(BUF, (), 10e-12, 1.5e-9) == found
    monkeypatch.setattr(run, "MAXCAP_TRIES", tries - 1)
    with pytest.raises(SpiceError, match=f"no load within 0.2% of 1.5 ns after {tries - 1} tries"):
        curved_search()._search_load(BUF, (), 10e-12, 1.5e-9)


def test_search_reads_the_quarter_step_run():
    cell_run = curved_search()
    cell_run.points = CurvedLoad(kept_error=0.01)
    found = cell_run._search_load(BUF, (), 10e-12, 1.5e-9)
    assert found == pytest.approx(300e-15, rel=0.004, abs=0)
    assert set(cell_run.points.scales) == {1.0, run.SEARCH_STEP_SCALE}


# half-step rerun of every point
class HalfStepCase:
    """A CellRun over a fake bench whose delays move by a given share of the
    edge's transition when the step halves, at one chosen point."""

    def __init__(self, arc, tables, move, at, stops=(), moves=None):
        self.run = object.__new__(run.CellRun)
        self.run.bench = FakeBench(transition=40e-12, settle_time=0.0, stops=stops)
        self.run.cost = self.run.bench.cost
        self.run.points = run.Points(self.run.bench)
        self.run.leakage = {(("A", 0),): 0.0, (("A", 1),): 0.0}
        self.run.settings, self.run.windows = {}, {}
        self.run.log = lambda text: None
        self.tables = tables
        for table in [t for _, t in tables]:
            for slew, load in table.points:
                edges, settings = self.run.points.edge_pair(arc, (), slew, load)
                self.run.settings[(arc, (), slew, load)] = settings
                self.run.windows[(arc, (), slew, load)] = run.to_point(edges)
        kept = self.run.bench.edge_pair

        def moved(arc_, state, slew, load, half, step, leak_after=None, second_from_dc=None,
                  expect_dc=False):
            edges = kept(arc_, state, slew, load, half, step, leak_after, second_from_dc,
                         expect_dc)
            share = (moves or {at: move}).get((slew, load), 0.0)
            edges[0].delay += share * edges[0].transition
            return edges
        self.run.bench.edge_pair = moved


def grid_table(points, passed=True):
    slews = sorted({slew for slew, _ in points})
    loads = sorted({load for _, load in points})
    return grid.Table(slews, loads, {key: {} for key in points}, passed=passed)


POINTS = [(10e-12, 1e-15), (10e-12, 5e-15), (1e-9, 1e-15), (1e-9, 5e-15)]


@pytest.mark.parametrize("at", POINTS)
def test_half_step_rerun_finds_the_moved_point(at):
    case = HalfStepCase(BUF, [(BUF, grid_table(POINTS))], 0.0049, at)
    (check,) = case.run.half_step_check(case.tables)
    assert (check["slew"], check["load"]) == at
    assert check["worst_pct"] == pytest.approx(0.49, rel=1e-6, abs=0)
    assert check["points"] == 4


@pytest.mark.parametrize("larger, smaller", [(POINTS[1], POINTS[2]), (POINTS[2], POINTS[1])])
def test_half_step_rerun_keeps_the_larger_move_in_both_orders(larger, smaller):
    case = HalfStepCase(BUF, [(BUF, grid_table(POINTS))], None, None,
                        moves={larger: 0.0045, smaller: 0.003})
    (check,) = case.run.half_step_check(case.tables)
    assert (check["slew"], check["load"]) == larger
    assert check["worst_pct"] == pytest.approx(0.45, rel=1e-6, abs=0)


def test_half_step_rerun_just_past_its_limit_names_the_point():
    case = HalfStepCase(BUF, [(BUF, grid_table(POINTS))], 0.0051, (1e-9, 1e-15))
    with pytest.raises(SpiceError, match="slew 1000 ps, load 1 fF: half-step rerun moved "
                                         "delay_rise by 0.510%"):
        case.run.half_step_check(case.tables)


def test_half_step_rerun_passes_over_a_failed_table():
    case = HalfStepCase(BUF, [(BUF, grid_table(POINTS, passed=False))], 0.0051, (1e-9, 1e-15))
    assert case.run.half_step_check(case.tables) == []


def test_half_step_rerun_halves_the_step_that_ran():
    nominal = run.ladder(*run.rungs(40e-12))[0]
    case = HalfStepCase(BUF, [(BUF, grid_table([(10e-12, 1e-15)]))], 0.0, (0, 0),
                        stops=(nominal,))
    kept = case.run.settings[(BUF, (), 10e-12, 1e-15)]["step"]
    assert kept == pytest.approx(nominal / run.RUNG, rel=1e-12, abs=0)
    case.run.bench.calls.clear()
    case.run.half_step_check(case.tables)
    assert case.run.bench.calls[-1][1] == pytest.approx(kept / 2, rel=1e-12, abs=0)


def test_worst_case_counts_two_side_states_an_arc():
    mux = cells.cell("sky130_fd_sc_hd__mux2_1")
    base = run.BASE_POINTS ** 2 + (run.BASE_POINTS - 1) ** 2
    grown = run.BASE_POINTS ** 2 + mux.refinement_runs
    states = [len(arc.states) for arc in mux.arcs]
    assert states == [2, 2, 1, 1]
    assert run.worst_case_transients(mux) == sum(states) * (base + mux.refinement_runs
                                                            + 2 * grown)


def test_worst_case_of_three_state_arcs():
    ebufn = cells.cell("sky130_fd_sc_hd__ebufn_1")
    ceiling = ebufn.refinement_runs
    grown = run.BASE_POINTS ** 2 + ceiling
    data = run.BASE_POINTS ** 2 + (run.BASE_POINTS - 1) ** 2 + ceiling + 2 * grown
    enable = run.BASE_POINTS ** 2 + (run.BASE_POINTS - 1) ** 2 + ceiling + 2 * grown

    # a disable table has one load and at most 19 slews, and an energy run of its
    # own only at a slew that it inserted
    disable = 2 * run.BASE_POINTS - 1 + ceiling + run.BASE_POINTS + grid.MAX_INSERTIONS \
        + grid.MAX_INSERTIONS
    assert ceiling > grid.MAX_INSERTIONS
    assert run.worst_case_transients(ebufn) == data + enable + disable


# sampled waveforms: values between points and trapezoid integrals
TIMES = [0.0, 1.0, 3.0, 4.0]
VALUES = [2.0, 4.0, 0.0, -1.0]


@pytest.mark.parametrize("when, value", [(0.5, 3.0), (2.5, 1.0), (3.75, -0.75), (3.0, 0.0),
                                         (0.0, 2.0), (4.0, -1.0)])
def test_value_between_points_and_in_the_last_interval(when, value):
    assert bench.value_at(TIMES, VALUES, when) == pytest.approx(value, rel=1e-12, abs=1e-15)


@pytest.mark.parametrize("start, stop, charge", [
    (0.0, 4.0, 3.0 + 4.0 - 0.5),
    (0.5, 2.0, (3.0 + 4.0) / 2 * 0.5 + (4.0 + 2.0) / 2),
    (3.25, 4.0, (-0.25 - 1.0) / 2 * 0.75),
    (1.0, 3.0, 4.0),
    (1.2, 1.7, (3.6 + 2.6) / 2 * 0.5)])
def test_trapezoid_integral_off_and_on_the_points(start, stop, charge):
    assert bench.integral(TIMES, VALUES, start, stop) == pytest.approx(charge, rel=1e-12)


def test_integral_of_a_run_that_does_not_cover_the_window_is_refused():
    fake = object.__new__(bench.Bench)
    fake.session = type("Plot", (), {"vector": lambda self, name: {"time": TIMES,
                                                                   "i": VALUES}[name]})()
    assert fake.charge("i", 0.0, 4.0 * (1 + 1e-10), "here") == pytest.approx(6.5)
    for start, stop in ((-1.0, 2.0), (1.0, 4.1), (2.0, 2.0)):
        with pytest.raises(SpiceError, match="here: no charge of i"):
            fake.charge("i", start, stop, "here")


# supply charge from the bench's integrator
class Plot:
    """The vectors of one finished run, and ngspice's refusal of any other."""

    def __init__(self, vectors):
        self.vectors = vectors

    def vector(self, name):
        if name not in self.vectors:
            raise SpiceError(f"no vector '{name}'")
        return self.vectors[name]


def charged_bench(levels):
    fake = object.__new__(bench.Bench)
    fake.session = Plot({"time": TIMES, bench.CHARGE_NODE: levels})
    return fake


def test_supply_charge_is_the_integrator_s_fall():
    # the integrator falls by the delivered charge over its capacitance
    levels = [1.0, 1.0 - 2e-9, 1.0 - 6e-9, 1.0 - 7e-9]
    fake = charged_bench(levels)
    assert fake.supply_charge(0.0, 4.0, "here") == pytest.approx(7e-9 * bench.CHARGE_FARADS,
                                                                 rel=1e-6)
    assert fake.supply_charge(0.5, 2.0, "here") == pytest.approx(3e-9 * bench.CHARGE_FARADS,
                                                                 rel=1e-6)


@pytest.mark.parametrize("start, stop", [(0.0, 4.0 * (1 + 2e-9)), (-1e-9, 2.0), (2.0, 2.0)])
def test_supply_charge_of_a_window_past_the_run_is_refused(start, stop):
    fake = charged_bench([1.0, 0.9, 0.8, 0.7])
    assert fake.supply_charge(0.0, 4.0 * (1 + 1e-10), "here") == \
        pytest.approx(0.3 * bench.CHARGE_FARADS, rel=1e-9)
    with pytest.raises(SpiceError, match="here: no charge of vvpwr"):
        fake.supply_charge(start, stop, "here")


def test_supply_charge_without_its_integrator_fails():
    fake = object.__new__(bench.Bench)
    fake.session = Plot({"time": TIMES})
    with pytest.raises(SpiceError, match="no vector 'supply_charge'"):
        fake.supply_charge(0.0, 4.0, "here")


def test_supply_charge_of_a_garbled_run_fails():
    with pytest.raises(SpiceError, match="here: the supply charge has 3 points in a run of 4"):
        charged_bench([1.0, 0.9, 0.8]).supply_charge(0.0, 4.0, "here")
