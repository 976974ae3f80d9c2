"""Fresh and aged tables on one grid"""
import math
import time

import pytest

from otdrift import cells, kit
from otdrift.ageing.model import AgeingError
from otdrift.characterise import grid, run
from otdrift.characterise.cost import CornerCost, Ledger
from otdrift.spice import SpiceError

from benches import in_worker, report

SLEWS = [10e-12, 40e-12, 160e-12]
DRIVEN = {("A", "Y"), ("B", "Y")}
LOADS = [1e-15, 4e-15, 16e-15]


# the aged cell is not faster on edges that the pFETs drive
def arc(kind="combinational", rise=100e-12, transition=50e-12):
    loads = [0.0] if kind == cells.DISABLE else LOADS[:1]
    return {"related": "A", "output": "Y", "when": "", "kind": kind, "slews": SLEWS[:1],
            "loads": loads, "cell_rise": [[rise]], "cell_fall": [[80e-12]],
            "rise_transition": [[transition]], "fall_transition": [[40e-12]]}


def results(fresh_arcs, aged_arcs):
    return ({"cell": "case", "arcs": fresh_arcs}, {"cell": "case", "arcs": aged_arcs})


@pytest.mark.parametrize("aged_rise, flagged", [
    (99.51e-12, False),     # 0.49% faster, within the half-step limit of the 100 ps delay
    (99.49e-12, True),      # 0.51% faster
    (130e-12, False),
])
def test_rise_delay_just_past_the_limit(aged_rise, flagged):
    found = run.rising_moves(*results([arc()], [arc(rise=aged_rise)]), DRIVEN)
    report(f"aged cell_rise {aged_rise * 1e12:.2f} ps: {found}")
    assert bool(found) == flagged
    if flagged:
        assert found[0][:2] == ("A->Y", "cell_rise")


def test_small_delay_is_judged_against_its_transition():
    # 2 ps of a 10 ps delay is 20%, but 0.4% of the 500 ps transition
    assert run.rising_moves(*results([arc(rise=10e-12, transition=500e-12)],
                                     [arc(rise=8e-12, transition=500e-12)]), DRIVEN) == []
    assert run.rising_moves(*results([arc(rise=10e-12, transition=500e-12)],
                                     [arc(rise=7.4e-12, transition=500e-12)]), DRIVEN)


def test_rise_transition_is_not_judged():
    # inv_1's aged rise_transition at 53.1 ps and 0.5 fF is 3% faster, while its delay is slower
    assert run.rising_moves(*results([arc()], [arc(rise=108e-12, transition=48.5e-12)]),
                            DRIVEN) == []


def test_faster_fall_and_disable_are_allowed():
    faster_fall = arc()
    faster_fall["cell_fall"] = [[60e-12]]
    faster_fall["fall_transition"] = [[20e-12]]
    assert run.rising_moves(*results([arc()], [faster_fall]), DRIVEN) == []
    assert run.rising_moves(*results([arc(cells.DISABLE)],
                                     [arc(cells.DISABLE, rise=50e-12)]), DRIVEN) == []


def test_worst_of_two_arcs_in_both_orders():
    slow, fast = arc(), dict(arc(), related="B")
    aged_fast = dict(arc(rise=90e-12), related="B")
    for fresh_arcs, aged_arcs in (([slow, fast], [arc(), aged_fast]),
                                  ([fast, slow], [aged_fast, arc()])):
        found = run.rising_moves(*results(fresh_arcs, aged_arcs), DRIVEN)
        assert [entry[0] for entry in found] == ["B->Y"]


def test_other_grid_or_arc_is_refused():
    other = arc()
    other["loads"] = [2e-15]
    with pytest.raises(SpiceError, match="another grid when aged"):
        run.rising_moves(*results([arc()], [other]), DRIVEN)
    with pytest.raises(SpiceError, match="no aged twin"):
        run.rising_moves(*results([arc()], [dict(arc(), related="B")]), DRIVEN)
    with pytest.raises(SpiceError, match="different arcs"):
        run.rising_moves(*results([arc()], []), DRIVEN)


# one grid for both states
def surface(slew, load, bend):
    return 1e-12 * (10 + 200 * slew / 160e-12 + 5 * load / 1e-15
                    + bend * (slew / 160e-12) ** 2 * 40)


def joint(bend_fresh, bend_aged, budget=100):
    def simulate(slew, load):
        point = {}
        for name, bend in (("fresh", bend_fresh), ("aged", bend_aged)):
            value = surface(slew, load, bend)
            point.update({f"{name}/{q}": value for q in grid.TIMING})
        return point

    quantities = tuple(f"{name}/{q}" for name in ("fresh", "aged") for q in grid.TIMING)
    refiner = grid.Refiner(simulate, SLEWS, LOADS, budget, quantities=quantities)
    table = refiner.run()
    return refiner, table


@pytest.mark.parametrize("bends", [(0.0, 1.0), (1.0, 0.0)])
def test_rows_that_one_state_needs_go_into_both(bends):
    refiner, table = joint(*bends)
    fresh = grid.state_table(refiner, table, "fresh/")
    aged = grid.state_table(refiner, table, "aged/")
    report(f"bends {bends}: slews {len(fresh.slews)}, loads {len(fresh.loads)}")
    assert table.insertions["slew"] > 0
    assert (fresh.slews, fresh.loads) == (aged.slews, aged.loads) == (table.slews, table.loads)
    assert fresh.passed and aged.passed
    assert set(fresh.points[(SLEWS[0], LOADS[0])]) == set(grid.TIMING)
    straight = fresh if bends[0] == 0.0 else aged
    assert straight.worst == pytest.approx(0.0, abs=1e-9)


def test_a_spent_ceiling_fails_every_state():
    refiner, table = joint(0.0, 3.0, budget=1)
    assert refiner.stopped
    for prefix in ("fresh/", "aged/"):
        assert not grid.state_table(refiner, table, prefix).passed


def test_unknown_state_is_refused():
    refiner, table = joint(0.0, 0.0)
    with pytest.raises(grid.GridError, match="no quantity"):
        grid.state_table(refiner, table, "old/")


# both states on one circuit
def pair_point(workdir):
    """The same point of inv_1 in the fresh and the aged state of one loaded
    aged netlist, run in turn as the build runs them."""
    import os

    from otdrift.ageing.netlist import aged_text, source_values
    from otdrift.spice import Session

    cell = cells.cell("sky130_fd_sc_hd__inv_1")
    fresh, aged = kit.pair(kit.corner("tt_025C_1v80"))
    text = aged_text(cell, {"XMP": 0.05})
    aged_netlist = os.path.join(workdir, "aged.sp")
    with open(aged_netlist, "w") as handle:
        handle.write(text)
    shifts = source_values(text)
    arc = cell.arcs[0]
    point = (122.47e-12, 10e-15)

    def rise(case):
        edges, _ = case.points.edge_pair(arc, arc.states[0], *point)
        return next(edge.delay for edge in edges if edge.rising)

    started = time.time()
    session = Session(os.path.join(workdir, "pair"), label="pair")
    first = run.CellRun(cell, fresh, kit.read_header(fresh), aged_netlist, kit.model_path(),
                        workdir, report, session=session,
                        gate_sources=dict.fromkeys(shifts, 0.0))
    second = run.CellRun(cell, aged, kit.read_header(aged), aged_netlist, kit.model_path(),
                         workdir, report, gate_sources=shifts, share=first)
    values = [rise(first), rise(second), rise(first)]
    transients = [case.bench.session.transients for case in (first, second)]
    report(f"one circuit, both states: {values}, transients {transients}, "
           f"{time.time() - started:.0f} s, sources {shifts}")
    return values, transients, shifts


def single_point(workdir, aged=False):
    """The point from a session that loads one netlist alone: the fresh
    subcircuit, or the aged one with its shifts as written."""
    import os

    from otdrift.ageing.netlist import aged_text

    cell = cells.cell("sky130_fd_sc_hd__inv_1")
    corner = kit.corner("tt_025C_1v80")
    netlist = os.path.join(workdir, "cell.sp")
    if aged:
        with open(netlist, "w") as handle:
            handle.write(aged_text(cell, {"XMP": 0.05}))
    else:
        cell.write_netlist(netlist, corner.name)
    case = run.CellRun(cell, corner, kit.read_header(corner), netlist, kit.model_path(),
                       os.path.join(workdir, "single"), report)
    arc = cell.arcs[0]
    edges, _ = case.points.edge_pair(arc, arc.states[0], 122.47e-12, 10e-15)
    return next(edge.delay for edge in edges if edge.rising)


def aged_point(workdir):
    return single_point(workdir, aged=True)


def test_both_states_of_one_circuit_do_not_touch(tmp_path):
    for name in "abc":
        (tmp_path / name).mkdir()
    (fresh, aged, again), transients, shifts = in_worker(pair_point, tmp_path / "a")
    alone = in_worker(single_point, tmp_path / "b")
    aged_alone = in_worker(aged_point, tmp_path / "c")
    report(f"fresh alone {alone * 1e12:.4f} ps, on the aged circuit {fresh * 1e12:.4f} and "
           f"{again * 1e12:.4f} ps; aged {aged * 1e12:.4f} ps, alone {aged_alone * 1e12:.4f} ps")
    assert shifts == {"v.xdut.vbti_xmp": 0.05}
    assert fresh == pytest.approx(alone, rel=1e-5, abs=0)
    assert again == fresh
    assert aged == pytest.approx(aged_alone, rel=1e-9, abs=0)
    assert aged > fresh * 1.02
    assert transients[0] >= 2 and transients[1] >= 1


def test_sources_of_an_aged_netlist_by_their_bench_names():
    from otdrift.ageing.netlist import source_values

    text = ("* aged\n.subckt c A Y VPWR\nXMP Y A_bti_xmp VPWR VPWR pfet w=1\n"
            "VBTI_XMP A_bti_xmp A 0.0583\nvbti_xmq b_bti_xmq B\n+ 0.061\n.ends\n")
    assert source_values(text) == {"v.xdut.vbti_xmp": 0.0583, "v.xdut.vbti_xmq": 0.061}
    with pytest.raises(AgeingError, match="gate source VBTI_XMP has no value in volts"):
        source_values(text.replace("0.0583", "0.0583V"))


def test_rise_of_a_two_stage_arc_is_not_judged():
    assert run.rising_moves(*results([arc()], [arc(rise=50e-12)]), {("B", "Y")}) == []


def test_pull_up_gates_of_the_catalogue():
    from otdrift.ageing.stress import pull_up_gates

    expected = {"inv_1": {"A"}, "nand2_1": {"A", "B"}, "buf_1": set(), "buf_8": set(),
                "mux2_1": set(), "ebufn_1": {"TE_B"}}
    for name, pins in expected.items():
        cell = cells.cell(f"sky130_fd_sc_hd__{name}")
        (output,) = cell.outputs
        assert pull_up_gates(cell, output) & set(cell.inputs) == pins, name


def test_pull_up_gates_of_a_series_stack():
    from otdrift.ageing.stress import pull_up_gates

    from benches import case_cell
    cell = case_cell("nor2_case", {"Y": "!(A|B)"}, inputs=("A", "B"))
    assert pull_up_gates(cell, "Y") == {"A", "B"}


def test_disable_runs_take_a_twentieth_of_the_step():
    cell = cells.cell("sky130_fd_sc_hd__ebufn_1")
    kinds = {a.kind: run.step_share(a) for a in cell.arcs}
    assert kinds == {"combinational": 1 / 10, "three_state_enable": 1 / 10,
                     "three_state_disable": 1 / 20}
    # 35.56 ps is the 0 to Z transition of the aged disable at 202.4 ps
    step, _ = run.ladder(*run.rungs(35.56e-12, 1 / 20))
    assert step <= 35.56e-12 / 20 < step * math.sqrt(2)


# the shared index of a fresh and an aged state, with stand-in runs
class StandInRun:
    """Answers like a CellRun of one state, from a plane in slew and load."""

    def __init__(self, name, max_capacitance, own, scale):
        from types import SimpleNamespace

        self.cell = cells.cell("sky130_fd_sc_hd__ebufn_1")
        self.corner = SimpleNamespace(name=name)
        self.header = SimpleNamespace(max_transition=1.5e-9)
        self.budget = 100
        self.searched, self.own, self.scale = max_capacitance, own, scale
        session = SimpleNamespace(transients=0, finer_runs=[], version=lambda: "ngspice-test")
        self.bench = SimpleNamespace(where=lambda *_: name, session=session,
                                     own_capacitance={"Z": 0.0})
        self.cost = CornerCost(Ledger([name]), name)
        self.points = SimpleNamespace(first=None)

    def measure_leakage(self):
        return []

    def output_capacitance(self, output, slew):
        return {"capacitance": self.own}

    def max_capacitance(self, output, slew):
        return self.searched

    def simulate(self, arc, slew, load, kind="base grid"):
        value = self.scale * (20e-12 + 0.5 * slew + 3e3 * load)
        return {name: value for name in grid.TIMING + ("energy_rise", "energy_fall")}

    def add_tails(self, arc, table):
        return {"energy": 0.0, "share_pct": 0.0, "edge": "rise", "slew": 0.0, "load": 0.0}

    def three_state_record(self, arc, table, load):
        return run.arc_record(arc, table)

    def pin_capacitance(self, pin, slew, loads):
        return {}

    def half_step_check(self, tables):
        return []


@pytest.mark.parametrize("fresh_first", [True, False])
def test_shared_index_takes_the_least_max_capacitance_and_largest_own(fresh_first):
    fresh = StandInRun("fresh", 72e-15, 1.52e-15, 1.0)
    aged = StandInRun("aged", 66e-15, 1.47e-15, 1.08)
    if not fresh_first:
        fresh = StandInRun("fresh", 66e-15, 1.47e-15, 1.0)
        aged = StandInRun("aged", 72e-15, 1.52e-15, 1.08)
    results = run.characterise([fresh, aged], log=lambda _: None)
    for result in results:
        assert result["max_capacitance"] == {"Z": 66e-15}
        for record in result["arcs"]:
            if record["kind"] != cells.DISABLE:
                assert record["loads"][0] == pytest.approx(0.5e-15 + 1.52e-15, rel=1e-12)
                assert record["loads"][-1] == pytest.approx(66e-15, rel=1e-12)
    assert results[0]["max_capacitance_searched"]["Z"] != \
        results[1]["max_capacitance_searched"]["Z"]
    for before, after in zip(*(result["arcs"] for result in results)):
        assert (before["slews"], before["loads"]) == (after["slews"], after["loads"])
        assert after["cell_rise"][0][0] == pytest.approx(1.08 * before["cell_rise"][0][0],
                                                          rel=1e-9)


# the circuit lookup, on a session whose ngspice answers are given
class ListingSession:
    def __init__(self, titles, listing):
        from otdrift.spice import Session

        self.session = object.__new__(Session)
        self.session.label = "listing"
        self.session.titles = list(titles)
        self.session.current = titles[-1]
        self.sent = []
        self.session.command_quiet = lambda text: listing
        self.session.command = lambda text: self.sent.append(text)


def test_circuit_is_found_by_title_in_any_case():
    case = ListingSession(["* bench at A", "* bench at B"],
                          ["List of circuits loaded:", "Current\t1\t* bench at b",
                           "2\t* bench at a"])
    case.session.select("* bench at A")
    assert case.sent == ["setcirc 2"]
    assert case.session.current == "* bench at A"
    case.session.select("* bench at A")
    assert case.sent == ["setcirc 2"]


def test_unknown_or_doubled_title_is_refused():
    listing = ["List of circuits loaded:", "Current\t1\t* bench at b"]
    with pytest.raises(SpiceError, match="does not list the circuit"):
        ListingSession(["* bench at A", "* bench at B"], listing).session.select("* bench at A")
    with pytest.raises(SpiceError, match="no single loaded circuit"):
        ListingSession(["* bench at A", "* bench at a", "* x"], listing).session.select(
            "* bench at A")
