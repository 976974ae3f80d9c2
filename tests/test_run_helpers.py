"""Characterisation helper tests"""
import pytest

from otdrift import cells
from otdrift.characterise import bench, grid, run
from otdrift.characterise.bench import EdgeResult
from otdrift.spice import SpiceError

INV, BUF = (cells.cell(f"sky130_fd_sc_hd__{name}_1").arcs[0] for name in ("inv", "buf"))


# slowest side state
def test_slowest_takes_each_quantity_on_its_own():
    first = {"delay_rise": 30e-12, "delay_fall": 20e-12, "transition_rise": 40e-12}
    second = {"delay_rise": 25e-12, "delay_fall": 22e-12, "transition_rise": 41e-12}
    expected = {"delay_rise": 30e-12, "delay_fall": 22e-12, "transition_rise": 41e-12}
    assert run.slowest([first, second]) == expected
    assert run.slowest([second, first]) == expected


# fastest grid point
def table(transitions, passed=True):
    points = {key: {"transition_rise": rise, "transition_fall": fall}
              for key, (rise, fall) in transitions.items()}
    slews = sorted({slew for slew, _ in points})
    loads = sorted({load for _, load in points})
    return grid.Table(slews, loads, points, passed=passed)


SLOW = table({(10e-12, 1e-15): (30e-12, 25e-12), (20e-12, 1e-15): (35e-12, 28e-12)})
FAST = table({(10e-12, 1e-15): (40e-12, 12e-12), (20e-12, 1e-15): (45e-12, 15e-12)})


def test_fastest_point_in_either_order():
    assert run.fastest_point([(INV, SLOW), (BUF, FAST)]) == (BUF, 10e-12, 1e-15)
    assert run.fastest_point([(BUF, FAST), (INV, SLOW)]) == (BUF, 10e-12, 1e-15)


def test_fastest_point_skips_a_failed_table():
    failed = table({(10e-12, 1e-15): (5e-12, 5e-12)}, passed=False)
    assert run.fastest_point([(INV, failed), (BUF, SLOW)]) == (BUF, 10e-12, 1e-15)
    assert run.fastest_point([(INV, failed)]) is None


def test_fastest_point_tie_goes_to_the_first_arc():
    assert run.fastest_point([(INV, SLOW), (BUF, SLOW)]) == (INV, 10e-12, 1e-15)


# half-step comparison
def edges(rise_delay, rise_transition=50e-12, fall_delay=40e-12, fall_transition=30e-12):
    return [EdgeResult(rise_delay, rise_transition, 1e-15, True),
            EdgeResult(fall_delay, fall_transition, 1e-15, False)]


def test_step_differences_around_half_a_percent():
    inside = run.step_differences(edges(100e-12), edges(100.49e-12))
    past = run.step_differences(edges(100e-12), edges(100.51e-12))
    assert inside["delay_rise"] == pytest.approx(0.49)
    assert inside["delay_rise"] <= run.HALF_STEP_PCT
    assert past["delay_rise"] > run.HALF_STEP_PCT
    assert past["delay_fall"] == 0.0


def test_step_differences_of_a_transition():
    moves = run.step_differences(edges(100e-12), edges(100e-12, fall_transition=30.18e-12))
    assert moves["transition_fall"] == pytest.approx(0.6)
    assert moves["transition_rise"] == 0.0


def test_step_differences_of_a_delay_near_zero():
    # 0.2 ps against a 50 ps transition, though it is twice the delay itself
    moves = run.step_differences(edges(0.1e-12), edges(0.3e-12))
    assert moves["delay_rise"] == pytest.approx(0.4)
    moves = run.step_differences(edges(-0.1e-12), edges(0.2e-12))
    assert moves["delay_rise"] == pytest.approx(0.6)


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
    points.transitions = {0.0: 5e-12, 2e-15: 20e-12}
    assert points.estimate(2e-15) == 20e-12
    assert points.estimate(0.0) == 5e-12
    assert points.estimate(8e-15) == pytest.approx(80e-12)

    # a zero load alone gives its transition unscaled
    points.transitions = {0.0: 5e-12}
    assert points.estimate(1e-15) == 5e-12
