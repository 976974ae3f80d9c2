"""Cells with unequal edges"""
import math

import pytest

from benches import CORNER, case_cell, in_worker, near, open_run, report
from otdrift.characterise.grid import geometric
from otdrift.characterise.run import BASE_POINTS, FIRST_SLEW, Points

VDD = CORNER.vdd
MAX_TRANSITION = 1.5e-9

# slower edges of switched_pair, Y rising and Z falling
SLOW_EDGE = {
    "Y": {"resistance": 20e3, "capacitance": 50e-15},
    "Z": {"resistance": 25e3, "capacitance": 30e-15},
}
ORDERS = (("Y", "Z"), ("Z", "Y"))

# skewed_input values
PIN_OWN = 5e-15
COUPLING = 10e-15
MILLER_NODE = 90e-15
MILLER_UP = 25e3
SKEWED_LOAD = 10e-15
LEAK_FIXED = 2e6
LEAK_A = 1e6
LEAK_B = 500e3


# workers, each run in a spawned process that holds one libngspice session
def search_switched(workdir):
    cell = case_cell("switched_pair", {"Y": "(A)", "Z": "(!A)"})
    run = open_run(cell, workdir)
    run.measure_leakage()

    # Start each order from an empty history, so that the second output of an
    # order searches among the points of the first.
    found = {}
    for order in ORDERS:
        run.points = Points(run.bench)
        for output in order:
            runs = run.bench.runs
            found[(order, output)] = run.max_capacitance(output, FIRST_SLEW)
            report(f"{cell.name}: order {'-'.join(order)}, max_capacitance of {output} "
                   f"{found[(order, output)] * 1e15:.4f} fF in {run.bench.runs - runs} runs")
    return found


def measure_skewed(workdir):
    cell = case_cell("skewed_input", {"Y": "!(A & B)"}, inputs=("A", "B"))
    run = open_run(cell, workdir)
    figures = {"leakage": run.measure_leakage()}
    report(f"{cell.name}: leakage of {len(figures['leakage'])} states measured")

    # Take pin A through CellRun.pin_capacitance at the middle slew of the base
    # grid. The table point runs first, as in CellRun.run, so that the pin charge
    # uses the half window that Y's own edges call for.
    slews = geometric(FIRST_SLEW, run.header.max_transition, BASE_POINTS)
    middle = slews[BASE_POINTS // 2]
    arc = next(a for a in cell.arcs if a.related == "A")
    run.simulate(arc, middle, SKEWED_LOAD)
    figures["half"] = run.settings[(arc, arc.states[0], middle, SKEWED_LOAD)]["half"]
    figures["pin"] = run.pin_capacitance("A", middle, {"Y": [SKEWED_LOAD]})
    report(f"{cell.name}: pin A measured at slew {middle * 1e12:.4g} ps with a "
           f"{figures['half'] * 1e9:.3g} ns half window")
    return figures


@pytest.fixture(scope="module")
def switched_searches(tmp_path_factory):
    return in_worker(search_switched, tmp_path_factory.mktemp("switched_pair"))


@pytest.fixture(scope="module")
def skewed_figures(tmp_path_factory):
    return in_worker(measure_skewed, tmp_path_factory.mktemp("skewed_input"))


# max_capacitance on the slower edge
@pytest.mark.parametrize("order", ORDERS, ids=[f"{order[0]}_first" for order in ORDERS])
@pytest.mark.parametrize("output", ["Y", "Z"])
def test_max_capacitance_takes_slower_edge(switched_searches, order, output):
    # The slow edge of R(C + load) reaches 1.5 ns from 20% to 80% at this load. The
    # faster edge would allow 166 fF on Y and 78 fF on Z.
    edge = SLOW_EDGE[output]
    hand = MAX_TRANSITION / (edge["resistance"] * math.log(4)) - edge["capacitance"]
    found = switched_searches[(order, output)]
    report(f"{output} after order {'-'.join(order)}: {found * 1e15:.4f} fF, "
           f"hand {hand * 1e15:.4f} fF")
    assert found == near(hand, 0.01)


@pytest.mark.parametrize("output", ["Y", "Z"])
def test_max_capacitance_does_not_depend_on_order(switched_searches, output):
    assert switched_searches[(ORDERS[0], output)] == switched_searches[(ORDERS[1], output)]


# pin capacitance with a Miller node
def test_pin_capacitance_while_moving(skewed_figures):
    # n_miller falls with a 10 ps time constant once A passes 0.1 V, so it swings
    # fully against a rising A and the coupling counts twice. It rises with a 2.5 ns
    # time constant once A is below 0.05 V, so a falling A sees the coupling once.
    # Where n_miller stands when each ramp ends takes both values up to 0.15 fF low.
    pin = skewed_figures["pin"]
    rise = PIN_OWN + 2 * COUPLING
    fall = PIN_OWN + COUPLING
    report(f"rise_capacitance {pin['rise_capacitance'] * 1e15:.4f} fF, hand {rise * 1e15:g} fF")
    report(f"fall_capacitance {pin['fall_capacitance'] * 1e15:.4f} fF, hand {fall * 1e15:g} fF")
    assert pin["rise_capacitance"] == near(rise, 0.02)
    assert pin["fall_capacitance"] == near(fall, 0.02)


def test_pin_capacitance_whole_edge(skewed_figures):
    # Check that n_miller settles within the half window, so that both edges end
    # with the full swing across the coupling.
    slow = MILLER_UP * (MILLER_NODE + COUPLING)
    assert skewed_figures["half"] >= 9 * slow, \
        f"half window {skewed_figures['half'] * 1e9:.3g} ns does not settle n_miller"

    pin = skewed_figures["pin"]
    whole = PIN_OWN + 2 * COUPLING
    report(f"whole edge rise {pin['rise_whole_edge'] * 1e15:.4f} fF, fall "
           f"{pin['fall_whole_edge'] * 1e15:.4f} fF, hand {whole * 1e15:g} fF")
    assert pin["rise_whole_edge"] == near(pin["fall_whole_edge"], 0.005)
    assert pin["rise_whole_edge"] == near(whole, 0.01)
    assert pin["fall_whole_edge"] == near(whole, 0.01)


# leakage in every state
def test_leakage_of_every_state(skewed_figures):
    conductance = {"!A&!B": 1 / LEAK_FIXED, "A&!B": 1 / LEAK_FIXED + 1 / LEAK_A,
                   "!A&B": 1 / LEAK_FIXED + 1 / LEAK_B,
                   "A&B": 1 / LEAK_FIXED + 1 / LEAK_A + 1 / LEAK_B}
    measured = {state["when"]: state["value"] for state in skewed_figures["leakage"]}
    assert sorted(measured) == sorted(conductance)
    for when, value in sorted(measured.items()):
        hand = VDD ** 2 * conductance[when]
        report(f"leakage {when}: {value * 1e6:.4f} uW, hand {hand * 1e6:.4f} uW")
        assert value == near(hand, 0.01)
