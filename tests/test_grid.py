"""Grid and refinement tests"""
import math

import pytest

from otdrift.characterise import grid

SLEWS = [1.0, 2.0, 4.0, 8.0]
LOADS = [0.5, 1.5, 4.0]


def plane(x, y):
    return 3 + 2 * x + 5 * y + 7 * x * y


TABLE = [[plane(x, y) for y in LOADS] for x in SLEWS]


def lookup(x, y):
    return grid.bilinear(SLEWS, LOADS, TABLE, x, y)


# interpolation
def test_bilinear_on_grid_points():
    for x in SLEWS:
        for y in LOADS:
            assert lookup(x, y) == pytest.approx(plane(x, y), rel=1e-6, abs=0)


def test_bilinear_off_the_grid_in_both_axes():
    assert lookup(1.3, 0.9) == pytest.approx(plane(1.3, 0.9), rel=1e-6, abs=0)
    assert lookup(3.1, 2.2) == pytest.approx(plane(3.1, 2.2), rel=1e-6, abs=0)


def test_bilinear_in_the_last_interval():
    assert lookup(6.5, 3.3) == pytest.approx(plane(6.5, 3.3), rel=1e-6, abs=0)


def test_bilinear_extrapolates():
    assert lookup(10.0, 6.0) == pytest.approx(plane(10.0, 6.0), rel=1e-6, abs=0)
    assert lookup(0.5, 0.1) == pytest.approx(plane(0.5, 0.1), rel=1e-6, abs=0)


def test_linear():
    values = [2 * x + 1 for x in SLEWS]
    assert grid.linear(SLEWS, values, 3.0) == pytest.approx(7.0, rel=1e-6, abs=0)
    assert grid.linear(SLEWS, values, 8.0) == pytest.approx(17.0, rel=1e-6, abs=0)
    assert grid.linear(SLEWS, values, 10.0) == pytest.approx(21.0, rel=1e-6, abs=0)


def test_interval():
    assert grid.interval(SLEWS, 0.2) == 0
    assert grid.interval(SLEWS, 1.0) == 0
    assert grid.interval(SLEWS, 2.0) == 1
    assert grid.interval(SLEWS, 5.0) == 2
    assert grid.interval(SLEWS, 8.0) == 2
    assert grid.interval(SLEWS, 50.0) == 2


@pytest.mark.parametrize("axis", [[1.0, 3.0, 2.0], [1.0, 1.0, 2.0], [1.0]])
def test_axis_not_rising(axis):
    with pytest.raises(grid.GridError, match="not strictly rising"):
        grid.interval(axis, 1.5)


def test_ragged_table():
    ragged = [row[:] for row in TABLE]
    ragged[2] = ragged[2][:2]
    with pytest.raises(grid.GridError, match="4 by 3"):
        grid.bilinear(SLEWS, LOADS, ragged, 2.0, 1.0)
    with pytest.raises(grid.GridError):
        grid.bilinear(SLEWS, LOADS, TABLE[:3], 2.0, 1.0)


def test_nan_lookup():
    with pytest.raises(grid.GridError, match="NaN"):
        lookup(math.nan, 1.0)
    with pytest.raises(grid.GridError, match="NaN"):
        lookup(2.0, math.nan)
    with pytest.raises(grid.GridError, match="NaN"):
        grid.linear(SLEWS, SLEWS, math.nan)


def test_nan_in_axis():
    # comparisons with NaN are all false, so the rising check alone misses it
    with pytest.raises(grid.GridError):
        grid.interval([1.0, math.nan, 4.0], 2.0)


# geometric axis
def test_geometric():
    axis = grid.geometric(1.0, 64.0, 7)
    assert axis == pytest.approx([1, 2, 4, 8, 16, 32, 64], rel=1e-6, abs=0)
    assert axis[-1] == 64.0
    assert grid.geometric(10e-12, 1.5e-9, 7)[-1] == 1.5e-9


@pytest.mark.parametrize("low, high, count", [(1.0, 2.0, 1), (0.0, 2.0, 3), (2.0, 1.0, 3)])
def test_geometric_refuses(low, high, count):
    with pytest.raises(grid.GridError):
        grid.geometric(low, high, count)


# miss ratio
def test_miss_ratio_around_the_percentage():
    assert grid.miss_ratio(102.4e-12, 100e-12) == pytest.approx(0.96, rel=1e-6, abs=0)
    assert grid.miss_ratio(102.6e-12, 100e-12) == pytest.approx(1.04, rel=1e-6, abs=0)
    assert grid.miss_ratio(97.6e-12, 100e-12) <= 1.0
    assert grid.miss_ratio(97.4e-12, 100e-12) > 1.0


def test_miss_ratio_around_the_floor():
    assert grid.miss_ratio(10.9e-12, 10e-12) == pytest.approx(0.9, rel=1e-6, abs=0)
    assert grid.miss_ratio(11.1e-12, 10e-12) == pytest.approx(1.1, rel=1e-6, abs=0)
    assert grid.miss_ratio(0.0, 0.95e-12) <= 1.0
    assert grid.miss_ratio(0.0, 1.05e-12) > 1.0


def test_miss_ratio_judges_against_the_simulated_value():
    assert grid.miss_ratio(102.55e-12, 100e-12) > 1.0
    assert grid.miss_ratio(100e-12, 102.55e-12) <= 1.0


def test_miss_ratio_refuses_non_finite():
    with pytest.raises(grid.GridError):
        grid.miss_ratio(math.inf, 1.0)
    with pytest.raises(grid.GridError):
        grid.miss_ratio(1.0, math.nan)


# refinement
BASE = 100e-12
REFINE_SLEWS = [10e-12, 20e-12, 40e-12]
REFINE_LOADS = [1e-15, 4e-15]


def timing(value):
    return {"delay_rise": value, "delay_fall": 1.2 * value,
            "transition_rise": 0.8 * value, "transition_fall": 0.6 * value}


def curve_for(miss):
    """Curvature c of BASE * (1 + c * u**2) whose centre at u = 2 misses by the
    given share of its value. The cell from u = 1 to 3 misses by c, the other
    cell by c / 4, so only one centre is near the limit."""
    return miss / (1 - 4 * miss)


def slew_curved(miss):
    c = curve_for(miss)
    return lambda slew, load: timing(BASE * (1 + c * ((slew - 10e-12) / 10e-12) ** 2))


def load_curved(miss):
    c = curve_for(miss)
    return lambda slew, load: timing(BASE * (1 + c * ((load - 1e-15) / 1e-15) ** 2))


def counted(simulate):
    calls = []

    def wrapper(slew, load):
        calls.append((slew, load))
        return simulate(slew, load)
    return wrapper, calls


def test_exact_table_needs_no_refinement():
    simulate, calls = counted(lambda s, l: timing(BASE + 2 * s + 5e3 * l + 5e13 * s * l))
    table = grid.Refiner(simulate, REFINE_SLEWS, REFINE_LOADS, budget=50).run()
    assert table.passed
    assert table.worst < 1e-6
    assert table.refinement_runs == 0
    assert table.insertions == {"slew": 0, "load": 0}
    assert table.slews == REFINE_SLEWS and table.loads == REFINE_LOADS
    assert len(calls) == 3 * 2 + 2 * 1


def test_centre_just_inside_passes():
    table = grid.Refiner(slew_curved(0.024), REFINE_SLEWS, REFINE_LOADS, budget=50).run()
    assert table.passed
    assert table.worst == pytest.approx(0.96, rel=1e-6, abs=0)
    assert table.insertions == {"slew": 0, "load": 0}
    assert table.refinement_runs == 0


def test_centre_just_past_gets_one_insertion():
    table = grid.Refiner(slew_curved(0.026), REFINE_SLEWS, REFINE_LOADS, budget=50).run()
    assert table.passed
    assert table.worst < 1.0
    assert table.insertions == {"slew": 1, "load": 0}
    assert table.slews == pytest.approx([10e-12, 20e-12, 30e-12, 40e-12], rel=1e-6, abs=0)
    assert 0 < table.refinement_runs <= 50


def test_insertion_ceiling():
    table = grid.Refiner(slew_curved(0.2), REFINE_SLEWS, REFINE_LOADS, budget=200,
                         max_insertions=1).run()
    assert not table.passed
    assert table.worst > 1.0
    assert table.insertions["slew"] == 1
    assert table.refinement_runs <= 200


def test_ceiling_leaves_a_flat_axis_alone():
    # load interpolation is exact here, so a load column can't cure any miss
    table = grid.Refiner(slew_curved(0.2), REFINE_SLEWS, REFINE_LOADS, budget=200,
                         max_insertions=1).run()
    assert table.insertions["load"] == 0
    assert table.loads == REFINE_LOADS


@pytest.mark.parametrize("budget", [0, 1, 2, 5])
def test_run_budget(budget):
    table = grid.Refiner(slew_curved(0.2), REFINE_SLEWS, REFINE_LOADS, budget=budget).run()
    assert not table.passed
    assert table.worst > 1.0
    assert table.refinement_runs <= budget
    assert set(table.points) == {(s, l) for s in table.slews for l in table.loads}


def test_refinement_at_its_ceiling():
    # the runs that a table needs with room to spare are its exact ceiling
    needed = grid.Refiner(slew_curved(0.2), REFINE_SLEWS, REFINE_LOADS, budget=1000).run()
    assert needed.passed and needed.refinement_runs > 1
    at = grid.Refiner(slew_curved(0.2), REFINE_SLEWS, REFINE_LOADS,
                      budget=needed.refinement_runs).run()
    assert at.passed
    assert at.refinement_runs == needed.refinement_runs
    assert at.slews == needed.slews and at.loads == needed.loads
    short = grid.Refiner(slew_curved(0.2), REFINE_SLEWS, REFINE_LOADS,
                         budget=needed.refinement_runs - 1).run()
    assert not short.passed
    assert short.refinement_runs == needed.refinement_runs - 1


def test_slew_curvature_inserts_slews_only():
    table = grid.Refiner(slew_curved(0.05), REFINE_SLEWS, REFINE_LOADS, budget=100).run()
    assert table.passed
    assert table.insertions["slew"] > 0
    assert table.insertions["load"] == 0
    assert table.loads == REFINE_LOADS


def test_load_curvature_inserts_loads_only():
    loads = [1e-15, 2e-15, 4e-15]
    table = grid.Refiner(load_curved(0.05), REFINE_SLEWS, loads, budget=100).run()
    assert table.passed
    assert table.insertions["load"] > 0
    assert table.insertions["slew"] == 0
    assert table.slews == REFINE_SLEWS


def bumps(first, second):
    """A flat table with a bump of the given size at each of two centres."""
    centres = {(15e-12, 2.5e-15): first, (30e-12, 2.5e-15): second}

    def simulate(slew, load):
        bump = sum(size for (s, l), size in centres.items()
                   if math.isclose(s, slew, rel_tol=1e-9) and math.isclose(l, load, rel_tol=1e-9))
        return timing(BASE * (1 + bump))
    return simulate


def test_worst_centre_in_both_orders():
    for first, second, where in ((0.05, 0.08, (30e-12, 2.5e-15)),
                                 (0.08, 0.05, (15e-12, 2.5e-15))):
        table = grid.Refiner(bumps(first, second), REFINE_SLEWS, REFINE_LOADS, budget=0,
                             max_insertions=0).run()
        assert not table.passed
        assert table.worst_at == pytest.approx(where, rel=1e-6, abs=0)
        assert table.worst == pytest.approx(0.08 / 1.08 / 0.025, rel=1e-6, abs=0)
