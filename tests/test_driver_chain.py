"""Each end of the range: buf_8 and ebufn_1 at their corners, inv_1's early output, buf_8's max_capacitance"""
import functools
import os
import string

import pytest

from benches import CASES, CORNER, in_worker, near, open_run, report
from otdrift import cells, kit
from otdrift.characterise.grid import Table, geometric
from otdrift.characterise.run import (BASE_POINTS, FIRST_LOAD, FIRST_SLEW, HALF_STEP_PCT, RUNG,
                                      STEP_BASE, edge_energies, edge_pair, first_rising,
                                      from_point, ladder, rungs, run_states, step_differences,
                                      step_rung)
from otdrift.spice import Session

BUF_8 = cells.cell("sky130_fd_sc_hd__buf_8")
INV_1 = cells.cell("sky130_fd_sc_hd__inv_1")
EBUFN_1 = cells.cell("sky130_fd_sc_hd__ebufn_1")
ARC = BUF_8.arcs[0]
EDGE_GAP = 40e-9
CHECK_STEP = 1e-12
# ngspice-45 stops at the falling edge of a 122.47 ps ramp with this half window
# and a 0.8 ps step, and at the end of a 1.5 ns ramp with any window
STOPPING_HALF = 9.05e-9
ENERGY_RELTOL = 3e-6


def one_point(slew, load):
    return Table([slew], [load], {(slew, load): {}})


# workers, each in a spawned process that holds one libngspice session
def range_ends(run, arc, max_capacitance):
    """Each end of the slew and load range: the kept run, a rerun at half its
    step and a rerun over twice its window, with the moves of each rerun."""
    slowest = run.header.max_transition
    smallest = FIRST_LOAD + run.bench.own_capacitance[arc.output]
    points = {"slowest into max_capacitance": (slowest, max_capacitance),
              "fastest into max_capacitance": (FIRST_SLEW, max_capacitance),
              "fastest into the smallest load": (FIRST_SLEW, smallest),
              "slowest into the smallest load": (slowest, smallest)}
    (state,) = run_states(arc)[:1]
    figures = {}
    for name, (slew, load) in points.items():
        run.simulate(arc, slew, load)
        settings = run.settings[(arc, state, slew, load)]
        point = run.windows[(arc, state, slew, load)]
        transition = min(point["transition_rise"], point["transition_fall"])
        called = ladder(*rungs(transition))
        short = edge_pair(run.bench, arc, state, slew, load, settings["half"] / 4,
                          settings["step"], run.leak_after(arc, state))
        kept = from_point(point, first_rising(arc))
        finer = edge_pair(run.bench, arc, state, slew, load, settings["half"],
                          settings["step"] / 2, run.leak_after(arc, state),
                          second_from_dc=settings["second_from_dc"])
        longer = edge_pair(run.bench, arc, state, slew, load, 2 * settings["half"],
                           settings["step"], run.leak_after(arc, state),
                           second_from_dc=settings["second_from_dc"])
        found = {}
        if name == "fastest into max_capacitance" and arc.kind == "combinational":
            # the step of the first rule, the faster of slew and transition over ten
            first_rule = STEP_BASE * RUNG ** step_rung(min(slew, transition) / 10)
            energies = [edge_energies(run.bench, arc, state, slew, load, settings["half"], step,
                                      run.leak_after(arc, state))
                        for step in (settings["step"], first_rule)]

            # an energy is the supply's charge less the load's, which the energy run
            # holds to its reltol of 3e-6, so it may also move by that share of C·V²
            floor = ENERGY_RELTOL * load * run.corner.vdd ** 2
            found["first_rule_energy_ratio"] = max(
                abs(energies[0][rising] - energies[1][rising])
                / max(0.01 * abs(energies[1][rising]), floor) for rising in (True, False))
            report(f"{run.cell.name}: {name}: energies {energies[0]} at the kept step, "
                   f"{energies[1]} at {first_rule * 1e12:.3g} ps")
        for rerun, edges in (("half_step", finer), ("double_window", longer)):
            moves = step_differences(kept, edges)
            worst = max(moves, key=lambda value: (moves[value], value))
            found[f"{rerun}_pct"], found[f"{rerun}_value"] = moves[worst], worst
        figures[name] = {"slew": slew, "load": load, "point": point, "settings": settings,
                         "called": {"step": called[0], "half": called[1]},
                         "quarter_window_settled": short is not None, **found}
        report(f"{run.cell.name}: {name}: delays {point['delay_rise'] * 1e12:.2f} and "
               f"{point['delay_fall'] * 1e12:.2f} ps, step {settings['step'] * 1e12:.3g} ps, "
               f"half window {settings['half'] * 1e9:.3g} ns, half-step move "
               f"{found['half_step_pct']:.3f}% ({found['half_step_value']}), double-window "
               f"move {found['double_window_pct']:.3f}% ({found['double_window_value']})")
    return figures


def extreme_points(workdir):
    run = open_run(BUF_8, workdir)
    run.measure_leakage()
    figures = {"max_capacitance": run.max_capacitance("X", FIRST_SLEW)}
    report(f"buf_8: max_capacitance {figures['max_capacitance'] * 1e15:.2f} fF")
    figures.update(range_ends(run, ARC, figures["max_capacitance"]))
    (state,) = ARC.states
    slowest = run.header.max_transition

    # points at which ngspice-45 stops with a 0.8 ps step
    step = STEP_BASE * RUNG ** 8
    figures["finer"] = {}
    for slew in (slowest, geometric(FIRST_SLEW, slowest, BASE_POINTS)[3]):
        before = len(run.bench.session.finer_runs)
        edges = run.bench.edge_pair(ARC, state, slew, FIRST_LOAD, STOPPING_HALF, step,
                                    run.leak_after(ARC, state))
        figures["finer"][slew] = {"settled": edges is not None,
                                  "finer_runs": run.bench.session.finer_runs[before:]}
        report(f"buf_8: slew {slew * 1e12:.4g} ps at a {step * 1e12:.2g} ps step: "
               f"{len(run.bench.session.finer_runs) - before} finer run")
    return figures


def early_output(workdir):
    """inv_1 with the slowest input into the smallest load, whose output falls
    before the input reaches its midpoint."""
    run = open_run(INV_1, workdir)
    run.measure_leakage()
    arc = INV_1.arcs[0]
    (state,) = arc.states
    slew, load = run.header.max_transition, FIRST_LOAD
    run.simulate(arc, slew, load)
    settings = run.settings[(arc, state, slew, load)]
    point = run.windows[(arc, state, slew, load)]
    called = ladder(*rungs(min(point["transition_rise"], point["transition_fall"])))
    checked = run._half_step(arc, one_point(slew, load))
    report(f"inv_1: delays {point['delay_rise'] * 1e12:.2f} and "
           f"{point['delay_fall'] * 1e12:.2f} ps, half-step move {checked['worst_pct']:.3f}%")
    return {"point": point, "settings": settings,
            "called": {"step": called[0], "half": called[1]},
            "half_step_pct": checked["worst_pct"], "values_pct": checked["values_pct"]}


def three_state_ends(workdir):
    """ebufn_1's A to Z, whose inner node an moves faster than a heavily loaded
    Z, and its enable, whose runs keep the default charge tolerance, at each end
    of their range."""
    run = open_run(EBUFN_1, workdir)
    run.measure_leakage()
    output = run.output_capacitance("Z", FIRST_SLEW)
    run.bench.own_capacitance["Z"] = output["capacitance"]
    max_capacitance = run.max_capacitance("Z", FIRST_SLEW)
    report(f"ebufn_1: max_capacitance {max_capacitance * 1e15:.2f} fF")
    data, enable = (arc for arc in EBUFN_1.arcs if arc.kind != "three_state_disable")
    return {"ebufn_1": range_ends(run, data, max_capacitance),
            "ebufn_1 enable": range_ends(run, enable, max_capacitance)}


def second_simulation(workdir, load):
    """Both output edges of buf_8 into the load, from a deck of its own with a
    fixed step, long flat windows and its own measurements."""
    header = kit.read_header(CORNER)
    vdd = CORNER.vdd
    ramp = header.ramp(FIRST_SLEW)
    wave = [(0.0, 0.0)] + [(1e-9 + t, vdd * share) for t, share in ramp] + \
        [(1e-9 + EDGE_GAP + t, vdd * (1 - share)) for t, share in ramp]
    with open(os.path.join(CASES, "max_transition.sp")) as handle:
        deck = string.Template(handle.read()).substitute(
            cell=BUF_8.name, load=f"{load:.6e}", models=kit.model_path(),
            process=CORNER.process, temp=f"{CORNER.temp:g}",
            netlist=BUF_8.netlist, vdd=f"{vdd:g}",
            wave=" ".join(f"{t:.6e} {v:.6g}" for t, v in wave),
            ports="a 0 0 vpwr vpwr x")
    session = Session(workdir, label="max_transition")
    session.load(deck)
    where = f"buf_8 second simulation at {load * 1e15:.2f} fF"
    session.tran(CHECK_STEP, 2 * EDGE_GAP, where)
    found = {}
    for edge, start in (("rise", 1e-9), ("fall", 1e-9 + EDGE_GAP)):
        low = header.pct(f"slew_lower_threshold_pct_{edge}") * vdd
        high = header.pct(f"slew_upper_threshold_pct_{edge}") * vdd
        first, second = (low, high) if edge == "rise" else (high, low)
        found[edge] = session.measure(
            f"t_{edge}", f"trig v(x) val={first:.6g} {edge}=1 td={start:.6e} "
            f"targ v(x) val={second:.6g} {edge}=1 td={start:.6e}", where) / header.derate
        report(f"{where}: {edge} transition {found[edge] * 1e12:.1f} ps")
    return found


@pytest.fixture(scope="module")
def extremes(tmp_path_factory):
    return in_worker(extreme_points, tmp_path_factory.mktemp("buf_8"))


@pytest.fixture(scope="module")
def three_state(tmp_path_factory):
    return in_worker(three_state_ends, tmp_path_factory.mktemp("ebufn_1"))


@pytest.fixture(scope="module")
def early(tmp_path_factory):
    return in_worker(early_output, tmp_path_factory.mktemp("inv_1"))


@pytest.fixture(scope="module")
def second(tmp_path_factory, extremes):
    folder = tmp_path_factory.mktemp("max_transition")
    return in_worker(functools.partial(second_simulation, load=extremes["max_capacitance"]),
                     folder)


# max_capacitance against a second simulation
def test_slower_edge_reaches_max_transition(second):
    target = kit.read_header(CORNER).max_transition
    assert max(second.values()) == near(target, 0.005)


def test_faster_edge_stays_below(second):
    target = kit.read_header(CORNER).max_transition
    assert min(second.values()) < target


# window and step at each end of the slew and load range
POINTS = ("slowest into max_capacitance", "fastest into max_capacitance",
          "fastest into the smallest load", "slowest into the smallest load")


@pytest.mark.parametrize("name", POINTS)
def test_point_runs_with_the_rungs_it_calls_for(extremes, name):
    figures = extremes[name]
    assert figures["settings"]["step"] == near(figures["called"]["step"], 1e-9)
    assert figures["settings"]["half"] >= figures["called"]["half"] * (1 - 1e-9)


def ends(extremes, three_state, cell):
    return extremes if cell == "buf_8" else three_state[cell]


@pytest.mark.parametrize("rerun", ["half_step", "double_window"])
@pytest.mark.parametrize("cell", ["buf_8", "ebufn_1", "ebufn_1 enable"])
@pytest.mark.parametrize("name", POINTS)
def test_rerun_holds(extremes, three_state, cell, name, rerun):
    figures = ends(extremes, three_state, cell)[name]
    assert figures[f"{rerun}_pct"] <= HALF_STEP_PCT, \
        f"{cell}, {name}: {rerun.replace('_', '-')} rerun moved {figures[f'{rerun}_value']} " \
        f"by {figures[f'{rerun}_pct']:.3f}%"


@pytest.mark.parametrize("cell", ["buf_8", "ebufn_1"])
def test_energy_at_a_fast_input_into_max_capacitance(extremes, three_state, cell):
    # the kept step is over forty times the first rule's here
    figures = ends(extremes, three_state, cell)["fastest into max_capacitance"]
    assert figures["first_rule_energy_ratio"] <= 1.0


def test_quarter_window_does_not_settle_at_max_capacitance(extremes):
    assert not extremes["slowest into max_capacitance"]["quarter_window_settled"]


@pytest.mark.parametrize("slew", [1.5e-9, 122.47e-12])
def test_point_where_ngspice_stopped_settles(extremes, slew):
    # ngspice-45 stops both runs; another build may not, so a finer run is only named
    (found,) = [v for k, v in extremes["finer"].items() if k == near(slew, 1e-4)]
    assert found["settled"]
    for text in found["finer_runs"]:
        assert f"slew {slew * 1e12:.4g} ps, load 0.5 fF: 8e-13 s" in text
    report(f"buf_8 at {slew * 1e12:.4g} ps: {len(found['finer_runs'])} finer run")


# a delay below zero
def test_early_output_has_a_negative_delay(early):
    assert early["point"]["delay_fall"] < 0 < early["point"]["delay_rise"]


def test_early_output_runs_with_the_rungs_it_calls_for(early):
    assert early["settings"]["step"] == near(early["called"]["step"], 1e-9)
    assert early["settings"]["half"] >= early["called"]["half"] * (1 - 1e-9)


def test_early_output_half_step_rerun_holds(early):
    assert early["half_step_pct"] <= HALF_STEP_PCT
    assert "delay_fall" in early["values_pct"]
