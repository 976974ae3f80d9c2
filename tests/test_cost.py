"""The cost table by run kind and the core-seconds budget of a corner"""
import math

import pytest

from otdrift import build, cli
from otdrift.characterise import cost
from otdrift.characterise.cost import KINDS, CostError, Ledger

INVERTER = "sky130_fd_sc_hd__inv_1"
CORNER = "tt_025C_1v80"
AGED = "aged10y_tt_025C_1v80"


def report(text):
    print(text, flush=True)


class Clock:
    """A CPU clock that moves only when told."""

    def __init__(self, start=0.0):
        self.now = start

    def __call__(self):
        return self.now


# charging time to kinds
def test_time_goes_to_the_innermost_open_kind():
    clock = Clock(2.0)
    ledger = Ledger([CORNER, AGED], clock=clock)
    clock.now += 1.0
    with ledger.kind(CORNER, "base grid"):
        clock.now += 3.0
        with ledger.kind(CORNER, "settle reruns"):
            clock.now += 5.0
        clock.now += 7.0
    with ledger.kind(AGED, "energy tails"):
        clock.now += 11.0
    fresh, aged = ledger.table(CORNER), ledger.table(AGED)
    assert fresh["base grid"]["core_seconds"] == 10.0
    assert fresh["settle reruns"]["core_seconds"] == 5.0
    assert aged["energy tails"]["core_seconds"] == 11.0
    assert ledger.outside == 3.0
    assert ledger.total() == clock.now == 29.0


def test_transients_and_time_points_go_to_the_open_kind():
    ledger = Ledger([CORNER, AGED], clock=Clock())
    with ledger.kind(AGED, "half-step reruns"):
        ledger.transient(AGED, 400)
        ledger.transient(AGED, 0)
    row = ledger.table(AGED)["half-step reruns"]
    assert (row["transients"], row["time_points"]) == (2, 400)
    assert ledger.table(CORNER)["half-step reruns"]["transients"] == 0


def test_transient_of_the_other_corner_is_refused():
    ledger = Ledger([CORNER, AGED], clock=Clock())
    with ledger.kind(CORNER, "refinement"):
        with pytest.raises(CostError, match=f"a transient at {AGED} ran while refinement"):
            ledger.transient(AGED, 10)


def test_transient_outside_every_kind():
    with pytest.raises(CostError, match="outside every run kind"):
        Ledger([CORNER], clock=Clock()).transient(CORNER, 10)
    loose = Ledger([CORNER], clock=Clock(), strict=False)
    loose.transient(CORNER, 10)
    assert loose.outside_transients == 1


def test_unknown_kind_or_corner_is_refused():
    ledger = Ledger([CORNER], clock=Clock())
    with pytest.raises(CostError, match="no run kind 'coffee'"):
        with ledger.kind(CORNER, "coffee"):
            pass
    with pytest.raises(CostError, match="no run kind 'base grid' at nokit"):
        with ledger.kind("nokit", "base grid"):
            pass


def test_time_is_charged_when_a_kind_ends_by_an_exception():
    clock = Clock()
    ledger = Ledger([CORNER], clock=clock)
    with pytest.raises(ZeroDivisionError):
        with ledger.kind(CORNER, "leakage"):
            clock.now += 4.0
            raise ZeroDivisionError
    assert ledger.table(CORNER)["leakage"]["core_seconds"] == 4.0
    assert ledger.open == []


# a corner's table from its cells' results
def cell_cost(seconds):
    return {kind: {"core_seconds": seconds, "transients": 2, "time_points": 100}
            for kind in KINDS}


def test_corner_table_sums_the_cells():
    table = cost.corner_table([{"cell": "a", "cost": cell_cost(1.5)},
                               {"cell": "b", "cost": cell_cost(2.0)}])
    assert table["refinement"] == {"core_seconds": 3.5, "transients": 4, "time_points": 200}
    assert cost.total(table) == pytest.approx(3.5 * len(KINDS))
    text = cost.table_text(table)
    for kind in KINDS:
        assert f"| {kind} | 3.5 |" in text
    assert f"| total | {3.5 * len(KINDS):,.1f} | 100.0% | {4 * len(KINDS):,} |" in text


@pytest.mark.parametrize("damage", ["no cost", "no kind", "negative", "text", "flag", "none",
                                    "nan"])
def test_missing_or_garbled_cost_is_refused(damage):
    result = {"cell": "a", "corner": CORNER, "cost": cell_cost(1.0)}
    if damage == "no cost":
        del result["cost"]
    elif damage == "no kind":
        del result["cost"]["energy tails"]
    elif damage == "negative":
        result["cost"]["base grid"]["core_seconds"] = -1.0
    elif damage == "text":
        result["cost"]["base grid"]["time_points"] = "many"
    elif damage == "nan":
        result["cost"]["refinement"]["core_seconds"] = math.nan
    elif damage == "flag":
        result["cost"]["base grid"]["transients"] = True
    else:
        result["cost"]["base grid"] = None
    with pytest.raises(CostError, match="a at tt_025C_1v80"):
        cost.corner_table([result])


# the budget of a corner
def test_budget_at_its_limit_and_just_past_it():
    assert cost.budget_verdict(cost.CORNER_BUDGET, cost.CORNER_BUDGET) == "within"
    assert cost.budget_verdict(cost.CORNER_BUDGET + 0.1, cost.CORNER_BUDGET) == "over"
    assert cost.budget_verdict(0.0, cost.CORNER_BUDGET) == "within"


@pytest.mark.parametrize("seconds", [None, "600", -1.0, math.nan, math.inf, True])
def test_budget_refuses_what_is_not_seconds(seconds):
    with pytest.raises(CostError, match="is not a count of seconds"):
        cost.budget_verdict(seconds, cost.CORNER_BUDGET)


def staged_outcome(cell, fresh, aged, measured=None):
    states = [{"corner": CORNER, "cost": cell_cost(fresh / len(KINDS))},
              {"corner": AGED, "cost": cell_cost(aged / len(KINDS))}]
    return {"label": f"{cell} at {CORNER}", "cell": cell, "ok": True, "seconds": 10.0,
            "states": states, "job_cost": {"outside": 1.0, "core_seconds": fresh + aged + 1.0},
            "measured_core_seconds": measured or fresh + aged + 1.0}


@pytest.mark.parametrize("over", [CORNER, AGED])
def test_build_fails_a_corner_just_past_its_budget(over, monkeypatch, capsys):
    limit = 1000
    monkeypatch.setattr(cost, "CORNER_BUDGET", limit)
    seconds = {CORNER: limit / 2, AGED: limit / 2}
    seconds[over] += 0.5
    results = [staged_outcome("a", limit / 2, limit / 2), staged_outcome("b", *seconds.values())]
    assert cli.print_costs(results, 1.0) == 1
    out, err = capsys.readouterr()
    assert f"{over}: 1,000 core-seconds against the budget of 1,000 a corner: over" in out
    assert f"{over} went over the budget" in err
    seconds[over] -= 0.5
    results[1] = staged_outcome("b", *seconds.values())
    assert cli.print_costs(results, 1.0) == 0


def test_ageing_analysis_counts_to_the_aged_corner(monkeypatch, capsys):
    monkeypatch.setattr(cost, "CORNER_BUDGET", 100)
    results = [staged_outcome("a", 50.0, 95.0),
               {"label": "ageing", "ok": True, "seconds": 1.0, "analysis_of": AGED,
                "measured_core_seconds": 5.5}]
    assert cli.print_costs(results, 1.0) == 1
    assert f"{AGED}: 100 core-seconds against the budget of 100 a corner: over" in \
        capsys.readouterr().out


def outside(outcome):
    return outcome["job_cost"]["outside"]


def test_readme_states_the_budget():
    import os

    readme = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                          "README.md")
    with open(readme) as handle:
        assert f"budget of {cost.CORNER_BUDGET:,} a corner" in handle.read()


# one cell job, whose table must sum to the CPU time that the leader measured
def test_table_of_a_job_sums_to_its_measured_time(tmp_path):
    (analysis,) = build.run_jobs([((INVERTER,), CORNER, str(tmp_path))], 1, build.analyse)
    assert analysis["ok"], analysis.get("error")
    (outcome,) = build.run_jobs([(INVERTER, CORNER, str(tmp_path))], 1)
    assert outcome["ok"], outcome.get("error")
    measured, tabled = outcome["measured_core_seconds"], outcome["job_cost"]["core_seconds"]
    report(f"inv_1 job: {tabled:.2f} core-seconds in its table, {measured:.2f} measured "
           "by the leader")
    assert tabled == pytest.approx(measured, rel=0.05)
    kinds = sum(cost.total(state["cost"]) for state in outcome["states"])
    assert kinds + outside(outcome) == pytest.approx(tabled, rel=1e-9)

    # the run kinds alone, without the job's own time, must hold the measured time
    assert kinds >= 0.95 * measured
    for state in outcome["states"]:
        report(f"{state['corner']}\n{cost.table_text(state['cost'])}")
        assert list(state["cost"]) == list(KINDS)
        for kind, row in state["cost"].items():
            # inv_1 is no latch, so it has no constraint runs
            if kind == "constraints":
                assert row == {"core_seconds": 0, "transients": 0, "time_points": 0}
                continue
            if kind != "model load":
                assert row["core_seconds"] > 0, kind
            if kind not in ("model load", "leakage"):
                assert row["transients"] > 0 and row["time_points"] > row["transients"], kind

    # one load of the aged netlist serves both states, and the fresh state makes it;
    # without the kit's legacy models the load takes about 0.1 s
    fresh, aged = (state["cost"]["model load"]["core_seconds"] for state in outcome["states"])
    report(f"model load: {fresh:.3f} core-seconds fresh, {aged:.3f} aged")
    assert fresh > 0.02 and aged == 0.0
