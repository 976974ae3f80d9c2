"""Held energy runs: window ends, and the hold's length"""
import pytest

from benches import (CORNER, agree_over_holds, case_cell, in_worker, in_worker_with, open_run,
                     report)
from otdrift import cells
from otdrift.characterise import bench as bench_module
from otdrift.characterise import latch
from otdrift.characterise.run import ladder, rungs, run_states

INV_1 = cells.cell("sky130_fd_sc_hd__inv_1")
DLXTP_1 = cells.cell("sky130_fd_sc_hd__dlxtp_1")
SLOW = 1.5e-9
LOAD = 142.4e-15
HOLD_SHARE = 0.01
# GATE's energies at the longer holds, where its stack node is still drifting
GATE_HOLDS = (2e-3, 4e-3)
HOLDS = (1e-3, 2e-3)

# supply_coupled values
COUPLING = 5e-15
COUPLED_SLEW = 10e-12
COUPLED_HALF = 200e-12
COUPLED_STEP = 1e-12


def recorded(bench):
    """held_energies with each run's windows and time points kept."""
    runs = []
    held = bench.held_energies

    def keep(where, run):
        def recording(hold):
            windows = run(hold)
            runs.append((hold, windows, list(bench.session.vector("time"))))
            return windows
        return held(where, recording)

    bench.held_energies = keep
    return runs


# workers, each in a spawned process that holds one libngspice session
def inv_windows(workdir):
    run = open_run(INV_1, workdir)
    run.measure_leakage()
    arc = INV_1.arcs[0]
    (state,) = run_states(arc)
    run.simulate(arc, SLOW, LOAD)
    settings = run.settings[(arc, state, SLOW, LOAD)]
    runs = recorded(run.bench)
    energies = run.bench.edge_energies(arc, state, SLOW, LOAD, settings["half"],
                                       settings["step"], run.leak_after(arc, state))
    report(f"inv_1 at 1.5 ns and 142.4 fF: energies {energies}")
    return runs


def quiet_holds(workdir, pin, levels, holds):
    """dlxtp_1's input energies of pin at 10 ps for each held level of Q and
    each first hold, keyed by (level, hold)."""
    run = open_run(DLXTP_1, workdir)
    run.measure_leakage()
    step, _ = ladder(*rungs(10e-12))
    found = {}
    for stored in levels:
        for hold in holds:
            bench_module.TAIL_HOLD = hold
            found[(stored, hold)] = latch.quiet_energies(run.bench, pin, 10e-12, stored,
                                                         run.leakage, step)
            report(f"dlxtp_1 {pin} at 10 ps holding Q={stored}, hold {hold * 1e3:g} ms: "
                   + ", ".join(f"{'rise' if key else 'fall'} {value * 1e15:.4f} fJ"
                               for key, value in found[(stored, hold)].items()))
    return found


def coupled_energies(workdir):
    cell = case_cell("supply_coupled", {"Y": "(A)"})
    run = open_run(cell, workdir)
    run.measure_leakage()
    arc = cell.arcs[0]
    state = arc.states[0]
    energies = run.bench.edge_energies(arc, state, COUPLED_SLEW, 0.0, COUPLED_HALF,
                                       COUPLED_STEP, run.leak_after(arc, state))
    report(f"supply_coupled at 10 ps after a hold of {bench_module.TAIL_HOLD * 1e3:g} ms: "
           + ", ".join(f"{'rise' if key else 'fall'} {value * 1e15:.4f} fJ"
                       for key, value in energies.items()))
    return energies


@pytest.fixture(scope="module")
def latch_energies(tmp_path_factory):
    return in_worker_with(quiet_holds, str(tmp_path_factory.mktemp("latch_holds")),
                          DLXTP_1.latch.data, (1, 0), HOLDS)


def test_window_ends_lie_just_before_a_time_point(tmp_path):
    """Every window ends within its lead before a time point, where ngspice
    cut its step at the next input edge or ended the run, so the step mean
    that judges the current at its end is that of its own last step."""
    runs = in_worker(inv_windows, tmp_path)
    assert runs
    lead = bench_module.START / 4
    for hold, windows, times in runs:
        for key, start, stop, _, _ in windows:
            for end in (start, min(stop, times[-1])):
                following = min(t for t in times if t >= end)
                report(f"hold {hold:g} s, window {key}: end {end:.6e} s, next point "
                       f"{following - end:.3e} s later")
                assert following - end <= lead * (1 + 1e-9)


@pytest.mark.parametrize("stored", [1, 0])
def test_latch_quiet_energy_does_not_move_with_the_hold(latch_energies, stored):
    agree_over_holds({hold: latch_energies[(stored, hold)] for hold in HOLDS}, HOLDS,
                     HOLD_SHARE)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="review:held-energy-hold: GATE's fall leaves a stack node "
                   "of the closed latch floating, and it drifts for more than 4 ms")
def test_latch_gate_energy_does_not_move_with_the_hold(tmp_path):
    found = in_worker_with(quiet_holds, str(tmp_path), DLXTP_1.latch.enable, (0,), GATE_HOLDS)
    agree_over_holds({hold: found[(0, hold)] for hold in GATE_HOLDS}, GATE_HOLDS, HOLD_SHARE)


def test_supply_charge_of_the_edge_after_a_hold(tmp_path):
    """5 fF from A to VPWR moves C·V² through the supply on each edge. The
    falling edge follows a hold of 1 ms, after which ngspice's first step past
    the input corner, taken by backward Euler, is long enough that the
    trapezoid rule over the supply current read 2.5% low."""
    energies = in_worker(coupled_energies, tmp_path)
    hand = COUPLING * CORNER.vdd ** 2
    assert energies[True] == pytest.approx(-hand, rel=1e-3, abs=0)
    assert energies[False] == pytest.approx(hand, rel=1e-3, abs=0)
