"""Measurements against hand calculations"""
import math

import pytest

from benches import CORNER, case_cell, in_worker, open_run, report
from otdrift.characterise import bench as bench_module
from otdrift.characterise.bench import START, net
from otdrift.characterise.grid import geometric
from otdrift.characterise import run as run_module
from otdrift.characterise.run import BASE_POINTS, FIRST_SLEW, WINDOW_TRIES, Points
from otdrift.spice import SpiceError

VDD = CORNER.vdd
FAST_SLEW = 10e-12
STEP = 1e-12

# rc_pair values
RC_RESISTANCE = 10e3
RC_CAPACITANCE = 100e-15
RC = RC_RESISTANCE * RC_CAPACITANCE
WINDOW_LOAD = 1e-15
CHECK_RAMP = 10e-12

# switched_pair values
SWITCHED = {
    "Y": {"up": 20e3, "down": 5e3, "capacitance": 50e-15},
    "Z": {"up": 10e3, "down": 25e3, "capacitance": 30e-15},
}
SWITCHED_LEAK = 2e6
SWITCHED_LOAD = 10e-15
SWITCHED_HALF = 12e-9

# slow_node values
SLOW_NODE = {"Y": 20e-15, "slow": 10e-15}
SLOW_LOAD = 5e-15
SLOW_SLEW = 100e-12

# pin_probe values
PROBE_CAPACITANCE = 5e-15
PROBE_LEAK = 1e9
PROBE_LOAD = 5e-15


def arc_to(cell, output):
    return next(arc for arc in cell.arcs if arc.output == output)


# workers, each run in a spawned process that holds one libngspice session
def measure_rc(workdir):
    cell = case_cell("rc_pair", {"Y": "(A)", "Z": "(A)"})
    run = open_run(cell, workdir)
    bench = run.bench
    session = bench.session
    figures = {}

    # one Points for both, so that a zero load sits among the later loads
    points = Points(bench)
    arc = arc_to(cell, "Y")
    figures["edges"], figures["settings"] = points.edge_pair(
        arc, arc.states[0], FAST_SLEW, 0.0)
    report(f"{cell.name}: {arc.name} settled with a {figures['settings']['half'] * 1e9:.3g} ns "
           "half window")

    # search max_capacitance on Y, then again with too few tries
    run.measure_leakage()
    arc = arc_to(cell, "Y")
    target = run.header.max_transition
    figures["max_capacitance"] = run._search_load(arc, arc.states[0], FAST_SLEW, target)
    report(f"{cell.name}: max_capacitance of Y {figures['max_capacitance'] * 1e15:.3f} fF")
    tries = run_module.MAXCAP_TRIES
    run_module.MAXCAP_TRIES = 0
    try:
        run._search_load(arc, arc.states[0], FAST_SLEW, target)
    except SpiceError as error:
        figures["max_capacitance_error"] = str(error)
    finally:
        run_module.MAXCAP_TRIES = tries

    # run one point after that history and from none; its settings follow from the point
    arc = arc_to(cell, "Y")
    misled = Points(bench)
    misled.transitions = {(300e-12, 2e-15): 2e-12}
    figures["with_history"] = misled.edge_pair(arc, arc.states[0], 300e-12, 2e-15)
    figures["without_history"] = Points(bench).edge_pair(arc, arc.states[0], 300e-12, 2e-15)

    # run the slow output through every window
    arc = arc_to(cell, "Z")
    runs = bench.runs
    try:
        # a fresh Points starts from its smallest window, not from Y's heavy loads
        figures["unsettled"] = Points(bench).edge_pair(arc, arc.states[0], FAST_SLEW,
                                                       WINDOW_LOAD)
    except SpiceError as error:
        figures["window_error"] = str(error)
    figures["window_runs"] = bench.runs - runs
    report(f"{cell.name}: {arc.name} gave up after {figures['window_runs']} transients")

    # measure one crossing and one level above the rail
    where = bench.where(arc_to(cell, "Y").name, "threshold check")
    bench.set_pwl("A", [(0.0, 0.0), (START, 0.0), (START + CHECK_RAMP, VDD)])
    session.tran(STEP, START + 10 * RC, where)
    figures["crossing"] = session.measure(
        "half_swing", f"when v({net('Y')})={VDD / 2:g} rise=1", where)
    try:
        figures["over_rail"] = session.measure(
            "over_rail", f"when v({net('Y')})={2 * VDD:g} rise=1", where)
    except SpiceError as error:
        figures["measure_error"] = str(error)
    figures["where"] = where
    report(f"{cell.name}: threshold checks done")
    return figures


def measure_switched(workdir):
    cell = case_cell("switched_pair", {"Y": "(A)", "Z": "(!A)"})
    run = open_run(cell, workdir)
    figures = {"leakage": run.measure_leakage(), "senses": {}}

    # time both arcs at a window far longer than any time constant
    for output in ("Y", "Z"):
        arc = arc_to(cell, output)
        state = arc.states[0]
        figures["senses"][output] = arc.sense
        figures[output] = run.bench.edge_pair(arc, state, FAST_SLEW, SWITCHED_LOAD,
                                              SWITCHED_HALF, STEP, run.leak_after(arc, state))
        report(f"{cell.name}: {arc.name} measured")
    return figures


def measure_slow(workdir):
    cell = case_cell("slow_node", {"Y": "(A)"})
    run = open_run(cell, workdir)
    run.measure_leakage()
    arc = arc_to(cell, "Y")
    state = arc.states[0]
    edges, settings = run.points.edge_pair(arc, state, SLOW_SLEW, SLOW_LOAD,
                                           run.leak_after(arc, state))
    report(f"{cell.name}: edges measured with a {settings['half'] * 1e9:.3g} ns half window")

    # ngspice shows the settings of the last analysis, so compare after a rerun
    before = run.bench.session.command("option")
    whole = run.bench.edge_energies(arc, state, SLOW_SLEW, SLOW_LOAD, settings["half"],
                                    settings["step"], run.leak_after(arc, state))
    report(f"{cell.name}: edge energies measured")
    again, _ = run.points.edge_pair(arc, state, SLOW_SLEW, SLOW_LOAD,
                                    run.leak_after(arc, state), fixed=settings)
    figures = {"windows": {edge.rising: edge.energy for edge in edges}, "whole": whole,
               "options": (before, run.bench.session.command("option")),
               "rerun": (edges, again)}

    # a hold far shorter than the 10 ns node, with one doubling, must give up
    hold, tries = bench_module.TAIL_HOLD, bench_module.TAIL_TRIES
    bench_module.TAIL_HOLD, bench_module.TAIL_TRIES = 1e-9, 1
    try:
        run.bench.edge_energies(arc, state, SLOW_SLEW, SLOW_LOAD, settings["half"],
                                settings["step"], run.leak_after(arc, state))
    except SpiceError as error:
        figures["tail_error"] = str(error)
    finally:
        bench_module.TAIL_HOLD, bench_module.TAIL_TRIES = hold, tries
    report(f"{cell.name}: short holds tried")
    return figures


def measure_probe(workdir):
    cell = case_cell("pin_probe", {"Y": "(A)"})
    run = open_run(cell, workdir)
    figures = {"leakage": run.measure_leakage()}
    report(f"{cell.name}: leakage measured")

    # take the pin at the middle slew, as the full run does
    slews = geometric(FIRST_SLEW, run.header.max_transition, BASE_POINTS)
    figures["pin"] = run.pin_capacitance("A", slews[len(slews) // 2], {"Y": [PROBE_LOAD]})
    report(f"{cell.name}: pin capacitance measured")
    return figures


@pytest.fixture(scope="module")
def rc_figures(tmp_path_factory):
    return in_worker(measure_rc, tmp_path_factory.mktemp("rc_pair"))


@pytest.fixture(scope="module")
def switched_figures(tmp_path_factory):
    return in_worker(measure_switched, tmp_path_factory.mktemp("switched_pair"))


@pytest.fixture(scope="module")
def slow_figures(tmp_path_factory):
    return in_worker(measure_slow, tmp_path_factory.mktemp("slow_node"))


@pytest.fixture(scope="module")
def probe_figures(tmp_path_factory):
    return in_worker(measure_probe, tmp_path_factory.mktemp("pin_probe"))


# hand values
def switched_hand(output, rising):
    """Delay, transition and energy of one output edge of switched_pair.

    The load sits on the measured output only. A falling output edge draws its
    supply energy for the other output, which rises unloaded at the same time."""
    other = "Z" if output == "Y" else "Y"
    node = SWITCHED[output]
    tau = node["up" if rising else "down"] * (node["capacitance"] + SWITCHED_LOAD)
    charged = output if rising else other
    return {"delay": tau * math.log(2), "transition": tau * math.log(4),
            "energy": SWITCHED[charged]["capacitance"] * VDD ** 2}


# delay and transition
def test_rc_delay_and_transition(rc_figures):
    edges = rc_figures["edges"]
    assert [edge.rising for edge in edges] == [True, False]
    for edge in edges:
        assert edge.delay == pytest.approx(RC * math.log(2), rel=0.01, abs=0)
        assert edge.transition == pytest.approx(RC * math.log(4), rel=0.01, abs=0)


@pytest.mark.parametrize("output, sense, order", [
    ("Y", "positive_unate", [True, False]),
    ("Z", "negative_unate", [False, True]),
])
def test_switched_edges_keep_their_sense(switched_figures, output, sense, order):
    assert switched_figures["senses"][output] == sense
    edges = switched_figures[output]
    assert edges is not None, f"A->{output} did not settle in {SWITCHED_HALF * 1e9:g} ns"
    assert [edge.rising for edge in edges] == order

    # The switches close about 1 ps after the input crosses 50%, which is inside the tolerance.
    for edge in edges:
        hand = switched_hand(output, edge.rising)
        assert edge.delay == pytest.approx(hand["delay"], rel=0.01, abs=0)
        assert edge.transition == pytest.approx(hand["transition"], rel=0.01, abs=0)


# internal energy
@pytest.mark.parametrize("output", ["Y", "Z"])
def test_switched_energy(switched_figures, output):
    edges = switched_figures[output]
    assert edges is not None
    for edge in edges:
        assert edge.energy == pytest.approx(switched_hand(output, edge.rising)["energy"],
                                            rel=0.02, abs=0)
    total = (SWITCHED["Y"]["capacitance"] + SWITCHED["Z"]["capacitance"]) * VDD ** 2
    assert sum(edge.energy for edge in edges) == pytest.approx(total, rel=0.02, abs=0)


def test_switched_leakage(switched_figures):
    for state in switched_figures["leakage"]:
        assert state["value"] == pytest.approx(VDD ** 2 / SWITCHED_LEAK, rel=0.01, abs=0)


@pytest.mark.parametrize("rising, charged", [(True, "Y"), (False, "slow")])
def test_energy_with_its_tail(slow_figures, rising, charged):
    # a rising output charges Y, and a falling one the slow node, whose 10 ns
    # time constant leaves most of its charge after the window closes
    hand = SLOW_NODE[charged] * VDD ** 2
    whole = slow_figures["whole"][rising]
    tail = whole - slow_figures["windows"][rising]
    assert whole == pytest.approx(hand, rel=0.01, abs=0)
    if charged == "slow":
        assert tail > 0.5 * hand
    else:
        assert abs(tail) < 0.01 * hand


def test_tail_run_gives_up_with_the_point_named(slow_figures):
    message = slow_figures.get("tail_error", "")
    for part in ("slow_node", "A->Y", "energy, slew 100 ps", "load 5 fF",
                 "did not come back to the leakage after 1 doublings", "the last 2 ns"):
        assert part in message


def test_tail_run_restores_the_options(slow_figures):
    before, after = slow_figures["options"]
    assert any("TRAPEZOIDAL" in line for line in before)
    assert before == after
    first, again = slow_figures["rerun"]
    assert first == again


# pin capacitance and leakage
def test_pin_capacitance(probe_figures):
    pin = probe_figures["pin"]
    assert pin["rise_capacitance"] == pytest.approx(PROBE_CAPACITANCE, rel=0.01, abs=0)
    assert pin["fall_capacitance"] == pytest.approx(PROBE_CAPACITANCE, rel=0.01, abs=0)


def test_leakage(probe_figures):
    leakage = probe_figures["leakage"]
    assert [state["when"] for state in leakage] == ["!A", "A"]
    for state in leakage:
        assert state["value"] == pytest.approx(VDD ** 2 / PROBE_LEAK, rel=0.01, abs=0)


# failures
def test_window_rule_names_the_point(rc_figures):
    assert "unsettled" not in rc_figures, "a point that never settled returned values"
    message = rc_figures.get("window_error", "")
    for part in ("rc_pair", CORNER.name, "A->Z", f"slew {FAST_SLEW * 1e12:g} ps",
                 f"load {WINDOW_LOAD * 1e15:g} fF", "did not settle"):
        assert part in message
    # the first window and each of its doublings
    assert rc_figures["window_runs"] == WINDOW_TRIES + 1


def test_failed_measurement_raises(rc_figures):
    assert rc_figures["crossing"] == pytest.approx(
        START + CHECK_RAMP / 2 + RC * math.log(2), rel=0.01, abs=0)
    assert "over_rail" not in rc_figures, "a level above the rail gave a crossing time"
    message = rc_figures.get("measure_error", "")
    assert rc_figures["where"] in message
    assert "over_rail" in message


# max_capacitance
def test_max_capacitance_against_hand(rc_figures):
    # a fast input into R(C + load) reaches the 20% to 80% time R(C + load) ln 4
    hand = 1.5e-9 / (RC_RESISTANCE * math.log(4)) - RC_CAPACITANCE
    assert rc_figures["max_capacitance"] == pytest.approx(hand, rel=0.01, abs=0)


def test_max_capacitance_search_gives_up(rc_figures):
    message = rc_figures["max_capacitance_error"]
    assert "rc_pair at tt_025C_1v80" in message and "A->Y" in message
    assert "after 0 tries" in message


def test_point_does_not_depend_on_history(rc_figures):
    assert rc_figures["with_history"] == rc_figures["without_history"]
