"""Latch constraints and stored states against second methods"""
import os

import pytest

from benches import CORNER, in_worker, in_worker_with, near, open_run, report
from otdrift import cells, kit
from otdrift.characterise import latch
from otdrift.characterise.run import when_text
from otdrift.spice import Session

CELL = cells.cell("sky130_fd_sc_hd__dlxtp_1")
SLEW = 10e-12
# the first load index, at which the build searches every constraint
LOAD = 0.5e-15
SWEEP_STEPS = 16


def point(run, related):
    """Q's larger transition and delay at SLEW and LOAD of the arc from related."""
    arc = next(a for a in CELL.arcs if a.related == related)
    state = arc.states if arc.paired else arc.states[0]
    edges, _ = run.points.edge_pair(arc, state, SLEW, LOAD, run.leak_after(arc, state))
    return max(e.transition for e in edges), max(e.delay for e in edges)


def judge(kind, result, ample):
    stored, delay = result
    if kind == cells.HOLD:
        return stored
    return stored and delay is not None and delay <= (1 + latch.DELAY_SHARE) * ample


def sweep_case(workdir):
    """Each constraint by the build's search and by a linear sweep of the
    offset in half-resolution steps around the written value."""
    run = open_run(CELL, workdir)
    run.measure_leakage()
    found = {}
    for constraint, rising in zip(CELL.constraints, (True, True, True)):
        transition, delay = point(run, CELL.latch.enable if constraint.kind == cells.PULSE
                                  else CELL.latch.data)
        search = run.search(constraint, rising, SLEW, SLEW if constraint.kind != cells.PULSE
                            else latch.WRITE_SLEW, LOAD, transition, delay)
        value, resolution = search["value"], search["resolution"]
        offsets = [value + (k - SWEEP_STEPS) * resolution / 2 for k in range(2 * SWEEP_STEPS + 1)]
        outcomes = [judge(constraint.kind,
                          latch.trial(run.bench, constraint.kind, rising, SLEW,
                                      search["constrained_slew"], offset, LOAD, search["half"],
                                      search["step"], longest=search["step"]),
                          search["ample_delay"]) for offset in offsets]
        report(f"{constraint.kind} {'rising' if rising else 'falling'}: search "
               f"{value * 1e12:.3f} ps (resolution {resolution * 1e12:.3f} ps), sweep "
               + "".join("P" if passed else "f" for passed in outcomes))
        found[constraint.kind] = (value, resolution, offsets, outcomes)
    return found


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    return in_worker(sweep_case, tmp_path_factory.mktemp("latch_sweep"))


@pytest.mark.parametrize("kind", [cells.SETUP, cells.HOLD, cells.PULSE])
def test_sweep_finds_the_searched_boundary(sweeps, kind):
    value, resolution, offsets, outcomes = sweeps[kind]

    # one boundary: every offset fails below it and passes from it on
    first = outcomes.index(True)
    assert not any(outcomes[:first]) and all(outcomes[first:]), outcomes
    boundary = offsets[first]
    report(f"{kind}: sweep boundary {boundary * 1e12:.3f} ps, search {value * 1e12:.3f} ps")
    assert abs(boundary - value) <= resolution * (1 + 1e-9)


def metastable_case(workdir):
    """Setup of D rising at the smallest slews with and without the delay rule."""
    run = open_run(CELL, workdir)
    run.measure_leakage()
    transition, delay = point(run, CELL.latch.data)
    setup = CELL.constraints[0]
    judged = run.search(setup, True, SLEW, SLEW, LOAD, transition, delay)
    stored = run.search(setup, True, SLEW, SLEW, LOAD, transition, delay, judged=False)
    _, late = latch.trial(run.bench, setup.kind, True, SLEW, SLEW, stored["value"], LOAD,
                          stored["half"], stored["step"], longest=stored["step"])
    return judged, stored, late


def test_setup_keeps_d_to_q_within_a_tenth(tmp_path):
    judged, stored, late = in_worker(metastable_case, tmp_path)
    report(f"setup with the delay rule {judged['value'] * 1e12:.3f} ps, on the stored level "
           f"alone {stored['value'] * 1e12:.3f} ps, where D to Q takes {late * 1e12:.2f} ps "
           f"against {judged['ample_delay'] * 1e12:.2f} ps at an ample margin")
    assert judged["value"] > stored["value"] + judged["resolution"]
    assert late > (1 + latch.DELAY_SHARE) * judged["ample_delay"]


def stored_case(workdir):
    """Each stored level's leakage by its transient, with the transient's last
    node levels."""
    run = open_run(CELL, workdir)
    run.measure_leakage()
    return [(levels, stored, run.leakage[latch.stored_key(CELL.latch, levels, stored)],
             run.bench.dc_levels[latch.stored_key(CELL.latch, levels, stored)])
            for levels, stored in CELL.stored_states()]


def nodeset_case(workdir, states):
    """The same states by one operating point of a deck that holds an
    instance for each, whose nodesets are the transient's last levels."""
    lines = [f"* {CELL.name} at each stored level", f'.lib "{kit.model_path()}" '
             f"{CORNER.process}", f".temp {CORNER.temp:g}",
             f'.include "{os.path.abspath(CELL.netlist)}"', ".options gmin=1e-15"]
    for k, (levels, stored, _, nodes) in enumerate(states):
        lines += [f"vvpwr{k} vpwr{k} 0 {CORNER.vdd}"]
        lines += [f"v{k}_{pin.lower()} {pin.lower()}{k} 0 {levels[pin] * CORNER.vdd}"
                  for pin in CELL.inputs]
        lines += [f"x{k} d{k} gate{k} 0 0 vpwr{k} vpwr{k} q{k} {CELL.name}"]
        nodesets = " ".join(f"v(x{k}.{name.split('.', 1)[1]})={value:.6g}"
                            for name, value in nodes.items())
        lines += [f".nodeset {nodesets} v(q{k})={stored * CORNER.vdd}"]
    lines.append(".end")
    session = Session(workdir, label="nodeset")
    session.load("\n".join(lines) + "\n")
    session.op("nodeset")
    return [(-session.vector(f"vvpwr{k}#branch")[0] * CORNER.vdd, session.vector(f"q{k}")[0])
            for k in range(len(states))]


def test_stored_leakage_against_a_nodeset(tmp_path):
    states = in_worker(stored_case, tmp_path / "transient")
    found = in_worker_with(nodeset_case, str(tmp_path), states)
    for (levels, stored, transient, _), (operating, q) in zip(states, found):
        when = when_text(latch.stored_key(CELL.latch, levels, stored))
        report(f"{when}: {transient * 1e12:.4f} pW by the transient, {operating * 1e12:.4f} pW "
               f"at the operating point, Q {q:.4f} V")
        assert abs(q - stored * CORNER.vdd) < 0.01 * CORNER.vdd
        assert transient == near(operating, 0.001)


def guess_case(workdir):
    """Hold of D rising at 10 ps slews searched with no guess, and from
    guesses 20 ps below and above the boundary."""
    run = open_run(CELL, workdir)
    run.measure_leakage()
    transition, delay = point(run, CELL.latch.data)
    hold = CELL.constraints[1]
    found = [run.search(hold, True, SLEW, SLEW, LOAD, transition, delay)]
    for shift in (-20e-12, 20e-12):
        found.append(run.search(hold, True, SLEW, SLEW, LOAD, transition, delay,
                                guess=found[0]["value"] + shift, spread=latch.RESOLUTION))
    return found


def test_a_search_finds_the_same_value_from_any_guess(tmp_path):
    found = in_worker(guess_case, tmp_path)
    for search in found:
        start = "no guess" if search["guess"] is None else \
            f"a guess of {search['guess'] * 1e12:.2f} ps"
        report(f"hold of D rising from {start}: {search['value'] * 1e12:.2f} ps in "
               f"{search['trials']} trials")
    assert found[1]["value"] == found[0]["value"] == found[2]["value"]
    assert found[1]["failing"] == found[0]["failing"] == found[2]["failing"]
