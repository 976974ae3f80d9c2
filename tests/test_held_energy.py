"""Held energy runs: window ends, and the hold's length"""
import pytest

from benches import in_worker, open_run, report
from otdrift import cells
from otdrift.characterise import bench as bench_module
from otdrift.characterise import latch
from otdrift.characterise.run import ladder, rungs, run_states

INV_1 = cells.cell("sky130_fd_sc_hd__inv_1")
DLXTP_1 = cells.cell("sky130_fd_sc_hd__dlxtp_1")
SLOW = 1.5e-9
LOAD = 142.4e-15
HOLD_SHARE = 0.01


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


def latch_holds(workdir):
    run = open_run(DLXTP_1, workdir)
    run.measure_leakage()
    step, _ = ladder(*rungs(10e-12))
    found = {}
    for hold in (1e-3, 2e-3):
        bench_module.TAIL_HOLD = hold
        energies = latch.quiet_energies(run.bench, DLXTP_1.latch.data, 10e-12, 1,
                                        run.leakage, step)
        report(f"dlxtp_1 D at 10 ps holding Q=1, hold {hold * 1e3:g} ms: "
               + ", ".join(f"{'rise' if key else 'fall'} {value * 1e15:.4f} fJ"
                           for key, value in energies.items()))
        found[hold] = energies
    return found


def test_window_ends_lie_just_before_a_time_point(tmp_path):
    """Under trapezoidal integration a point's current alternates about its
    step's mean after a long step, so a window may end inside a step only
    where the next point follows within the window's lead."""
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


@pytest.mark.xfail(strict=True, reason="review:held-energy-hold: the latch's quiet energies "
                   "grow with the hold, under gear and trapezoidal integration alike")
def test_latch_quiet_energy_does_not_move_with_the_hold(tmp_path):
    found = in_worker(latch_holds, tmp_path)
    for rising in (True, False):
        short, longer = found[1e-3][rising], found[2e-3][rising]
        assert longer == pytest.approx(short, rel=HOLD_SHARE, abs=0)
