"""The cost table by run kind and the budget of a corner in transients and time points"""
import json
import math
import os
import subprocess
import sys

import pytest

from otdrift import build, cli
from otdrift.characterise import cost
from otdrift.characterise.cost import KINDS, CostError, Ledger
from otdrift.characterise.run import CORNER_TRANSIENT_CEILING
from otdrift.spice import Circuit, Session, SpiceError

INVERTER = "sky130_fd_sc_hd__inv_1"
BUFFER = "sky130_fd_sc_hd__buf_1"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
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
        ledger.transient(AGED, 37, runs=3)
    row = ledger.table(AGED)["half-step reruns"]
    assert (row["transients"], row["time_points"]) == (5, 437)
    assert ledger.table(CORNER)["half-step reruns"]["transients"] == 0


@pytest.mark.parametrize("points, runs", [(-1, 1), (10.5, 1), ("many", 1), (None, 1),
                                          (True, 1), (10, 0.5), (10, -1)])
def test_garbled_counts_of_a_transient_are_refused(points, runs):
    ledger = Ledger([CORNER], clock=Clock())
    with ledger.kind(CORNER, "base grid"):
        with pytest.raises(CostError, match=f"a transient at {CORNER} counted"):
            ledger.transient(CORNER, points, runs)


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
                                    "nan", "fraction"])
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
    elif damage == "fraction":
        result["cost"]["base grid"]["time_points"] = 100.5
    else:
        result["cost"]["base grid"] = None
    with pytest.raises(CostError, match="a at tt_025C_1v80"):
        cost.corner_table([result])


# the budget of a corner, by count
def test_budget_at_its_limit_and_one_unit_past_it():
    budget = cost.CORNER_TIME_POINTS
    assert cost.budget_verdict(budget, budget) == "within"
    assert cost.budget_verdict(budget + 1, budget) == "over"
    assert cost.budget_verdict(0, budget) == "within"
    assert cost.budget_verdict(CORNER_TRANSIENT_CEILING + 1, CORNER_TRANSIENT_CEILING) == "over"


@pytest.mark.parametrize("count", [None, "600", -1, 600.0, math.nan, math.inf, True])
def test_budget_refuses_what_is_not_a_count(count):
    with pytest.raises(CostError, match="is not a whole count"):
        cost.budget_verdict(count, cost.CORNER_TIME_POINTS)
    with pytest.raises(CostError, match="is not a whole count"):
        cost.budget_verdict(10, count)


def counted(seconds, transients, points):
    """A cost table whose rows sum to these figures, the remainders in the base grid."""
    table = {kind: {"core_seconds": seconds / len(KINDS), "transients": transients // len(KINDS),
                    "time_points": points // len(KINDS)} for kind in KINDS}
    table["base grid"]["transients"] += transients % len(KINDS)
    table["base grid"]["time_points"] += points % len(KINDS)
    return table


def staged_outcome(cell, fresh, aged, measured=None):
    """A passed job of both states; fresh and aged are (core-seconds,
    transients, time points)."""
    states = [{"corner": CORNER, "cost": counted(*fresh)},
              {"corner": AGED, "cost": counted(*aged)}]
    return {"label": f"{cell} at {CORNER}", "cell": cell, "ok": True, "seconds": 10.0,
            "states": states,
            "job_cost": {"outside": 1.0, "core_seconds": fresh[0] + aged[0] + 1.0},
            "measured_core_seconds": measured or fresh[0] + aged[0] + 1.0}


@pytest.mark.parametrize("over", [CORNER, AGED])
def test_build_fails_a_corner_one_time_point_past_its_budget(over, monkeypatch, capsys):
    limit = 1000
    monkeypatch.setattr(cost, "CORNER_TIME_POINTS", limit)
    points = {CORNER: limit // 2, AGED: limit // 2}
    points[over] += 1
    results = [staged_outcome("a", (1.0, 10, limit // 2), (1.0, 10, limit // 2)),
               staged_outcome("b", (1.0, 10, points[CORNER]), (1.0, 10, points[AGED]))]
    assert cli.print_costs(results, 1.0) == 1
    out, err = capsys.readouterr()
    assert f"{over}: 20 transients against the ceiling of {CORNER_TRANSIENT_CEILING:,} a " \
        f"corner: within; 1,001 time points against the budget of 1,000 a corner: over" in out
    assert f"{over} went over the ceiling" in err
    points[over] -= 1
    results[1] = staged_outcome("b", (1.0, 10, points[CORNER]), (1.0, 10, points[AGED]))
    assert cli.print_costs(results, 1.0) == 0
    assert "1,000 time points against the budget of 1,000 a corner: within" in \
        capsys.readouterr().out


@pytest.mark.parametrize("over", [CORNER, AGED])
def test_build_fails_a_corner_one_transient_past_its_ceiling(over, capsys):
    half = CORNER_TRANSIENT_CEILING // 2
    transients = {CORNER: half, AGED: half}
    transients[over] += 1
    results = [staged_outcome("a", (1.0, half, 100), (1.0, half, 100)),
               staged_outcome("b", (1.0, transients[CORNER], 100),
                              (1.0, transients[AGED], 100))]
    assert cli.print_costs(results, 1.0) == 1
    out = capsys.readouterr().out
    assert f"{over}: {CORNER_TRANSIENT_CEILING + 1:,} transients against the ceiling of " \
        f"{CORNER_TRANSIENT_CEILING:,} a corner: over" in out
    transients[over] -= 1
    results[1] = staged_outcome("b", (1.0, transients[CORNER], 100),
                                (1.0, transients[AGED], 100))
    assert cli.print_costs(results, 1.0) == 0


def test_core_seconds_never_fail_a_build(capsys):
    results = [staged_outcome("a", (1e9, 10, 100), (1e9, 10, 100), measured=5e9)]
    assert cli.print_costs(results, 1e9) == 0
    assert "1,000,000,000 core-seconds, a figure that no budget judges" in capsys.readouterr().out


def test_ageing_analysis_counts_its_seconds_to_the_aged_corner(capsys):
    results = [staged_outcome("a", (50.0, 10, 100), (95.0, 10, 100)),
               {"label": "ageing", "ok": True, "seconds": 1.0, "analysis_of": AGED,
                "measured_core_seconds": 6.0}]
    assert cli.print_costs(results, 1.0) == 0
    out = capsys.readouterr().out
    assert f"{AGED}: 10 transients" in out and "a corner: within; 101 core-seconds" in out
    assert "ageing analysis: 6.0 core-seconds" in out


# ngspice's counter of accepted time points
WHERE = "sky130_fd_sc_hd__inv_1 at tt_025C_1v80, A->Y, slew 10 ps, load 1 fF"


class CountingSession(Session):
    """A session without libngspice, whose counter answers with the given
    lines, one reply a call."""

    def __init__(self, replies):
        self.label = "stand-in"
        self.transients = 0
        self.finer_runs = []
        self.replies = iter(replies)

    def select(self, title):
        pass

    def command_quiet(self, text):
        assert text == "rusage accept"
        return next(self.replies)

    def tran(self, step, stop, where, longest=None):
        self.transients += 1
        return step


def counted_circuit(replies):
    ledger = Ledger([CORNER], clock=Clock())
    circuit = object.__new__(Circuit)
    circuit.session, circuit.title, circuit.label = CountingSession(replies), "stand-in", "x"
    circuit.transients, circuit.finer_runs, circuit.setting = 0, [], None
    circuit.cost = cost.CornerCost(ledger, CORNER)
    return circuit, ledger


def test_transient_takes_its_time_points_from_the_counter():
    circuit, ledger = counted_circuit([["Accepted timepoints = 1200"],
                                       ["  Accepted timepoints = 1537  "]])
    with ledger.kind(CORNER, "base grid"):
        assert circuit.tran(1e-12, 1e-9, WHERE) == 1e-12
    row = ledger.table(CORNER)["base grid"]
    assert (row["transients"], row["time_points"]) == (1, 337)


@pytest.mark.parametrize("reply", [[], ["Transient timepoints = 1537"],
                                   ["Accepted timepoints = many"],
                                   ["Accepted timepoints = 1.5e3"],
                                   ["Accepted timepoints ="]])
@pytest.mark.parametrize("when", ["before", "after"])
def test_missing_or_garbled_counter_stops_the_job(reply, when):
    good = ["Accepted timepoints = 1200"]
    circuit, ledger = counted_circuit([reply, good] if when == "before" else [good, reply])
    with ledger.kind(CORNER, "base grid"):
        with pytest.raises(SpiceError, match=f"^{WHERE}: ngspice gave no count of accepted"):
            circuit.tran(1e-12, 1e-9, WHERE)


def outside(outcome):
    return outcome["job_cost"]["outside"]


def test_readme_states_the_budget():
    with open(os.path.join(ROOT, "README.md")) as handle:
        text = handle.read()
    assert f"budget of {cost.CORNER_TIME_POINTS:,} accepted time points a corner" in text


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


# the same work whatever the number of workers
def test_count_of_two_small_cells_is_the_same_on_one_and_two_workers(tmp_path):
    found = {}
    for jobs in (1, 2):
        folder = tmp_path / f"jobs{jobs}"
        report(f"building {INVERTER} and {BUFFER} on {jobs} worker(s) into {folder}")
        done = subprocess.run([sys.executable, "-m", "otdrift", "build", "--cell", INVERTER,
                               "--cell", BUFFER, "--jobs", str(jobs), "--build", str(folder)],
                              cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
        found[jobs] = {}
        for cell in (INVERTER, BUFFER):
            for corner in (CORNER, AGED):
                with open(build.result_path(str(folder), corner, cell)) as handle:
                    table = json.load(handle)["cost"]
                found[jobs][(cell, corner)] = {kind: (row["transients"], row["time_points"])
                                               for kind, row in table.items()}
                points = sum(points for _, points in found[jobs][(cell, corner)].values())
                report(f"{jobs} worker(s): {cell} at {corner}, {points:,} time points")
                assert points > 0
    assert found[1] == found[2]
