"""A point's kept run against the first guess of its transition"""
import pytest

from benches import in_worker, open_run, report
from otdrift import cells

INV_1 = cells.cell("sky130_fd_sc_hd__inv_1")
POINT = (10e-12, 7.0033e-15)
GUESSES = (30.4e-12, 33.6e-12)


def kept_runs(workdir):
    run = open_run(INV_1, workdir)
    run.measure_leakage()
    arc = INV_1.arcs[0]
    (state,) = arc.states
    found = []
    for guess in GUESSES:
        run.points.transitions = {POINT: guess}
        run.points.rows = {}
        edges, settings = run.points.edge_pair(arc, state, *POINT, run.leak_after(arc, state))
        found.append((settings["step"], [(edge.delay, edge.transition) for edge in edges]))
        report(f"inv_1 at 10 ps and 7.0033 fF, first guess {guess * 1e12:.1f} ps: kept step "
               f"{settings['step'] * 1e12:.4g} ps, transitions "
               f"{[round(edge.transition * 1e12, 3) for edge in edges]} ps")
    return found


@pytest.mark.xfail(strict=True, reason="signoff/pending review:first-guess-rung: a transition "
                   "near a step-rung boundary keeps the rung that the first guess lands on, "
                   "because each of the two rungs calls for itself")
def test_first_guess_does_not_move_the_kept_run(tmp_path):
    first, second = in_worker(kept_runs, tmp_path)
    assert first == second
