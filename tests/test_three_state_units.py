"""Three-state and conditional cells without ngspice: arcs, the slew-only
refiner, side states and the Liberty that OpenSTA and Yosys read"""
import itertools
import json
import re
import shutil
import subprocess

import pytest

from otdrift import cells, kit
from otdrift.characterise import grid, run
from otdrift.characterise.cost import CornerCost, Ledger
from otdrift.views import liberty
from test_liberty import CORNER, result

EBUFN = "sky130_fd_sc_hd__ebufn_1"
MUX2 = "sky130_fd_sc_hd__mux2_1"


# ---------------------------------------------------------------- derive_arcs
def described(arcs):
    return [(a.related, a.output, a.sense, a.kind, a.states, a.when, a.name) for a in arcs]


def test_ebufn_arcs_exactly():
    cell = cells.cell(EBUFN)
    expected = [
        ("A", "Z", "positive_unate", cells.COMBINATIONAL, ((("TE_B", 0),),), "", "A->Z"),
        # rising state first, then falling: A high drives Z high once enabled
        ("TE_B", "Z", "negative_unate", cells.ENABLE, ((("A", 1),), (("A", 0),)), "",
         "TE_B->Z three_state_enable"),
        ("TE_B", "Z", "positive_unate", cells.DISABLE, ((("A", 1),), (("A", 0),)), "",
         "TE_B->Z three_state_disable"),
    ]
    assert described(cell.arcs) == expected
    assert described(cells.derive_arcs(cell)) == expected
    assert [a.three_state for a in cell.arcs] == [False, True, True]


def test_mux2_arcs_exactly():
    cell = cells.cell(MUX2)
    expected = [
        ("A0", "X", "positive_unate", cells.COMBINATIONAL,
         ((("A1", 0), ("S", 0)), (("A1", 1), ("S", 0))), "!S", "A0->X when !S"),
        ("A1", "X", "positive_unate", cells.COMBINATIONAL,
         ((("A0", 0), ("S", 1)), (("A0", 1), ("S", 1))), "S", "A1->X when S"),
        ("S", "X", "positive_unate", cells.COMBINATIONAL,
         ((("A0", 0), ("A1", 1)),), "!A0&A1", "S->X when !A0&A1"),
        ("S", "X", "negative_unate", cells.COMBINATIONAL,
         ((("A0", 1), ("A1", 0)),), "A0&!A1", "S->X when A0&!A1"),
    ]
    assert described(cell.arcs) == expected
    assert described(cells.derive_arcs(cell)) == expected


def test_mux2_without_conditions_is_non_unate():
    mux = cells.cell(MUX2)
    with pytest.raises(cells.CellError, match="S to X is non-unate"):
        cells.Cell("mux_test", mux.ports, mux.inputs, dict(mux.functions), 9)


def test_xor_without_conditions_is_non_unate():
    ports = ("A", "B") + cells.SUPPLIES + ("X",)
    with pytest.raises(cells.CellError, match="non-unate"):
        cells.Cell("xor_test", ports, ("A", "B"), {"X": "A ^ B"}, 3, conditional=False)


def three_state_cell(inputs, function, condition):
    ports = tuple(inputs) + cells.SUPPLIES + ("Z",)
    return cells.Cell("ts_test", ports, tuple(inputs), {"Z": function}, 3,
                      three_state={"Z": condition})


def test_enable_on_both_edges_raises():
    # E1 rising floats Z where E2 is low and drives it where E2 is high
    with pytest.raises(cells.CellError, match="E1 must enable Z by one edge"):
        three_state_cell(("A", "E1", "E2"), "(A)", "(E1^E2)")


def test_enable_to_one_level_only_raises():
    # wherever EN drives Z, Z is high
    with pytest.raises(cells.CellError, match="EN must enable Z by one edge and drive it to "
                                              "both levels"):
        three_state_cell(("A", "EN"), "(A|EN)", "(!EN)")


def test_active_high_enable_turns_the_senses_round():
    cell = three_state_cell(("A", "EN"), "(A)", "(!EN)")
    kinds = {a.kind: a for a in cell.arcs}
    assert kinds[cells.ENABLE].sense == "positive_unate"
    assert kinds[cells.DISABLE].sense == "negative_unate"
    assert kinds[cells.ENABLE].states == ((("A", 1),), (("A", 0),))


# ---------------------------------------------------------------- SlewRefiner
BASE_SLEWS = [10e-12, 20e-12, 40e-12, 80e-12]


def stub(delay_rise, delay_fall=lambda s: 80e-12 + 0.5 * s):
    """A disable curve; every quantity a point carries, as the bench gives it."""
    calls = []

    def simulate(slew):
        calls.append(slew)
        rise, fall = delay_rise(slew), delay_fall(slew)
        return {"delay_rise": rise, "delay_fall": fall, "transition_rise": 0.5 * rise,
                "transition_fall": 0.5 * fall, "energy_rise": 0.0, "energy_fall": 0.0}
    return simulate, calls


def curved(slew):
    # 100 ps + k s^2 with k = 1e11 /s: a midpoint misses by k h^2 / 4 on an
    # interval of width h. Base intervals 10, 20 and 40 ps miss by 2.5, 10 and
    # 40 ps at 15, 30 and 60 ps, whose values are 122.5, 190 and 460 ps (limits
    # 3.06, 4.75 and 11.5 ps): 30 and 60 miss. Then 50 misses (10 ps against
    # 8.75), 25, 35 and 70 pass; then 45 and 55 pass.
    return 100e-12 + 1e11 * slew * slew


def jump(slew):
    return 100e-12 if slew < 33e-12 else 150e-12


def near_all(values, expected):
    return values == pytest.approx(expected, rel=1e-9, abs=0)


def test_linear_curve_needs_no_insertion():
    simulate, calls = stub(lambda s: 20e-12 + 0.7 * s)
    table = grid.SlewRefiner(simulate, BASE_SLEWS, budget=50).run()
    assert table.passed
    assert table.worst < 1e-6
    assert table.insertions == {"slew": 0, "load": 0}
    assert table.refinement_runs == 0
    assert table.slews == BASE_SLEWS and table.loads == [0.0]
    # the base slews and one midpoint an interval, each run once
    assert near_all(sorted(calls), [10e-12, 15e-12, 20e-12, 30e-12, 40e-12, 60e-12, 80e-12])


def test_curved_curve_gets_the_missed_midpoints():
    simulate, calls = stub(curved)
    table = grid.SlewRefiner(simulate, BASE_SLEWS, budget=100).run()
    print(f"slews {[round(s * 1e12, 3) for s in table.slews]} ps, "
          f"{table.refinement_runs} refinement runs, worst {table.worst:.3f}")
    assert table.passed
    assert near_all(table.slews, [10e-12, 20e-12, 30e-12, 40e-12, 50e-12, 60e-12, 80e-12])
    assert table.insertions == {"slew": 3, "load": 0}
    # 25, 35, 50 and 70 in the second round, 45 and 55 in the third
    assert table.refinement_runs == 6
    assert len(calls) == len(set(calls)) == 4 + 3 + 6
    # midpoints that passed were run but are not table points
    for passed in (15e-12, 25e-12, 35e-12, 45e-12, 55e-12, 70e-12):
        assert any(abs(c - passed) < 1e-18 for c in calls)
        assert all(abs(s - passed) > 1e-18 for s in table.slews)


def test_fall_curve_alone_inserts():
    simulate, _ = stub(lambda s: 20e-12 + 0.7 * s, delay_fall=curved)
    table = grid.SlewRefiner(simulate, BASE_SLEWS, budget=100).run()
    assert table.passed
    assert table.insertions["slew"] == 3
    assert table.worst_quantity == "delay_fall"


def test_jump_fails_at_the_insertion_ceiling():
    simulate, _ = stub(jump)
    table = grid.SlewRefiner(simulate, BASE_SLEWS, budget=1000).run()
    print(f"jump: {table.insertions}, {table.refinement_runs} runs, worst {table.worst:.3f} at "
          f"{table.worst_at[0] * 1e12:.5f} ps")
    assert not table.passed
    assert table.insertions == {"slew": grid.MAX_INSERTIONS, "load": 0}
    # each round leaves one interval across the jump, and runs two new midpoints
    assert table.refinement_runs == 2 * grid.MAX_INSERTIONS
    # 25 ps against 2.5% of 150 ps
    assert table.worst == pytest.approx(25 / 3.75, rel=1e-6, abs=0)
    low = max(s for s in table.slews if s < 33e-12)
    high = min(s for s in table.slews if s > 33e-12)
    assert table.worst_at[0] == pytest.approx(0.5 * (low + high), rel=1e-12, abs=0)


def test_jump_fails_at_the_run_ceiling():
    simulate, _ = stub(jump)
    table = grid.SlewRefiner(simulate, BASE_SLEWS, budget=7).run()
    assert not table.passed
    assert table.worst > 1.0
    assert table.refinement_runs == 7
    assert table.insertions["slew"] < grid.MAX_INSERTIONS
    assert set(table.points) == {(s, 0.0) for s in table.slews}


def test_budget_just_at_and_one_short():
    needed = grid.SlewRefiner(stub(curved)[0], BASE_SLEWS, budget=1000).run()
    assert needed.passed and needed.refinement_runs == 6
    at = grid.SlewRefiner(stub(curved)[0], BASE_SLEWS, budget=6).run()
    assert at.passed
    assert at.refinement_runs == 6
    assert at.slews == needed.slews
    short = grid.SlewRefiner(stub(curved)[0], BASE_SLEWS, budget=5).run()
    assert not short.passed
    assert short.refinement_runs == 5
    assert short.worst > 1.0
    assert set(short.points) == {(s, 0.0) for s in short.slews}


def test_insertions_just_at_and_one_short():
    at = grid.SlewRefiner(stub(curved)[0], BASE_SLEWS, budget=1000, max_insertions=3).run()
    assert at.passed and at.insertions["slew"] == 3
    short = grid.SlewRefiner(stub(curved)[0], BASE_SLEWS, budget=1000, max_insertions=2).run()
    assert not short.passed
    assert short.insertions["slew"] == 2
    assert short.worst > 1.0


def test_table_holds_exactly_the_simulated_points():
    simulate, calls = stub(curved)
    values = {}

    def recorded(slew):
        values[slew] = simulate(slew)
        return values[slew]
    table = grid.SlewRefiner(recorded, BASE_SLEWS, budget=100).run()
    assert set(table.points) == {(s, 0.0) for s in table.slews}
    for slew in table.slews:
        assert table.points[(slew, 0.0)] is values[slew]
    record = run.arc_record(cells.cell(EBUFN).arcs[2], table)
    assert record["slews"] == table.slews and record["loads"] == [0.0]
    assert record["cell_rise"] == [[values[s]["delay_rise"]] for s in table.slews]
    assert record["cell_fall"] == [[values[s]["delay_fall"]] for s in table.slews]


# one-dimensional interpolation, on a table whose values all differ
AXIS = [10.0, 20.0, 40.0, 80.0]
VALUES = [7.0, 11.0, 19.0, 43.0]


@pytest.mark.parametrize("x, expected", [
    (15.0, 9.0),            # first interval
    (30.0, 15.0),           # middle interval
    (60.0, 31.0),           # last interval
    (100.0, 55.0),          # beyond the last slew, on the last interval's slope
    (5.0, 5.0),             # below the first slew, on the first interval's slope
])
def test_linear_off_the_grid(x, expected):
    assert grid.linear(AXIS, VALUES, x) == pytest.approx(expected, rel=1e-12, abs=0)


def test_midpoint_estimate_is_linear():
    # the SlewRefiner judges a midpoint against the mean of its two ends
    refiner = grid.SlewRefiner(lambda s: None, AXIS, budget=0, quantities=("delay_rise",))
    for k in range(len(AXIS) - 1):
        middle = 0.5 * (AXIS[k] + AXIS[k + 1])
        estimate = grid.linear(AXIS, VALUES, middle)
        ends = [{"delay_rise": VALUES[k]}, {"delay_rise": VALUES[k + 1]}]
        ratio, _, miss, _ = refiner.miss(ends, {"delay_rise": estimate + 1.0})
        assert miss == pytest.approx(-1.0, rel=1e-12, abs=1e-12)
        assert ratio == pytest.approx(1.0 / max(0.025 * (estimate + 1.0), 1e-12), rel=1e-9)


# ---------------------------------------------------------------- side states
FIRST = {"delay_rise": 30e-12, "delay_fall": 20e-12, "transition_rise": 40e-12,
         "transition_fall": 31e-12, "energy_rise": 3e-15, "energy_fall": -1e-15}
SECOND = {"delay_rise": 25e-12, "delay_fall": 22e-12, "transition_rise": 41e-12,
          "transition_fall": 30e-12, "energy_rise": 2e-15, "energy_fall": -0.5e-15}
LARGEST = {"delay_rise": 30e-12, "delay_fall": 22e-12, "transition_rise": 41e-12,
           "transition_fall": 31e-12, "energy_rise": 3e-15, "energy_fall": -0.5e-15}


@pytest.mark.parametrize("order", [(FIRST, SECOND), (SECOND, FIRST)])
def test_slowest_in_both_orders(order):
    assert run.slowest(list(order)) == LARGEST


class SidePoints:
    """Stands in for Points: each side state gives its own edges."""

    def __init__(self, values):
        self.values = values
        self.calls = []

    def edge_pair(self, arc, state, slew, load, leak_after=None):
        self.calls.append((state, slew, load, leak_after))
        return run.from_point(self.values[state], run.first_rising(arc)), \
            {"half": 1e-9, "step": 1e-12}


def side_run(values):
    cell = cells.cell(MUX2)
    cell_run = object.__new__(run.CellRun)
    cell_run.cost = CornerCost(Ledger(["fake"]), "fake")
    cell_run.cell = cell
    cell_run.points = SidePoints(values)
    cell_run.settings, cell_run.windows = {}, {}
    cell_run.leakage = {tuple(sorted(zip(cell.inputs, levels))): 1e-9
                        for levels in itertools.product((0, 1), repeat=3)}
    return cell_run


@pytest.mark.parametrize("reverse", [False, True])
def test_simulate_keeps_the_slowest_state_in_both_orders(reverse):
    arc = cells.cell(MUX2).arcs[0]
    states = arc.states[::-1] if reverse else arc.states
    arc = cells.Arc(arc.related, arc.output, arc.sense, states, arc.when)
    low, high = cells.cell(MUX2).arcs[0].states
    cell_run = side_run({low: FIRST, high: SECOND})
    assert cell_run.simulate(arc, 50e-12, 2e-15) == LARGEST
    assert [call[0] for call in cell_run.points.calls] == list(states)
    assert cell_run.windows[(arc, low, 50e-12, 2e-15)] == FIRST
    assert cell_run.windows[(arc, high, 50e-12, 2e-15)] == SECOND


def test_simulate_runs_a_three_state_arc_once_for_both_states():
    arc = cells.cell(EBUFN).arcs[1]
    cell_run = side_run({arc.states: FIRST})
    cell_run.cell = cells.cell(EBUFN)
    assert cell_run.simulate(arc, 50e-12, 2e-15) == FIRST
    assert cell_run.points.calls == [(arc.states, 50e-12, 2e-15, None)]


# ---------------------------------------------------------------- Liberty
class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attrs, self.complex, self.groups = {}, {}, []

    def find(self, kind, args=None):
        return [g for g in self.groups if g.kind == kind and (args is None or g.args == args)]

    def one(self, kind, args=None):
        found = self.find(kind, args)
        assert len(found) == 1, f"{self.kind} ({self.args}): {len(found)} {kind} ({args})"
        return found[0]


_ITEM = re.compile(r"\s*(?:(?P<end>\})|(?P<name>\w+)\s*(?::\s*(?P<value>\"[^\"]*\"|[^;]*?)\s*;"
                   r"|\((?P<args>[^)]*)\)\s*(?P<open>\{|;)))", re.S)


def parse_liberty(text):
    """Groups, simple and complex attributes of a Liberty text."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    root = Group("root", "")
    stack, position = [root], 0
    while text[position:].strip():
        match = _ITEM.match(text, position)
        assert match, f"unparsed Liberty at: {text[position:position + 80]!r}"
        position = match.end()
        if match["end"]:
            stack.pop()
        elif match["value"] is not None:
            stack[-1].attrs[match["name"]] = match["value"].strip('"')
        elif match["open"] == "{":
            group = Group(match["name"], match["args"].strip().strip('"'))
            stack[-1].groups.append(group)
            stack.append(group)
        else:
            stack[-1].complex[match["name"]] = match["args"]
    assert stack == [root], "unclosed Liberty group"
    return root


def floats_of(args):
    return [float(v) for v in re.findall(r"[-+0-9.eE]+", args)]


def leakage_of(cell):
    """Leakage of the cell's own input states, so that every when names its pins."""
    states = itertools.product((0, 1), repeat=len(cell.inputs))
    return [{"when": run.when_text(tuple(sorted(zip(cell.inputs, levels)))),
             "value": 1e-9 + k * 1e-10} for k, levels in enumerate(states)]


def clean(name):
    data = result(name)
    data["leakage"] = leakage_of(cells.cell(name))
    return data


Z_CAPACITANCE = 2.345e-15
DISABLE_SLEWS = [20e-12, 80e-12, 320e-12]
DISABLE_RISE = [30e-12, 45e-12, 95e-12]
DISABLE_FALL = [25e-12, 52e-12, 61e-12]


def disable_table(slews=DISABLE_SLEWS, rise=DISABLE_RISE, fall=DISABLE_FALL):
    points = {(s, 0.0): {"delay_rise": r, "delay_fall": f, "transition_rise": 2 * r,
                         "transition_fall": 2 * f, "energy_rise": 0.0, "energy_fall": 0.0}
              for s, r, f in zip(slews, rise, fall)}
    return grid.Table(list(slews), [0.0], points, passed=True)


def ebufn_result():
    data = clean(EBUFN)
    data["outputs"] = {"Z": {"capacitance": Z_CAPACITANCE}}
    arc = cells.cell(EBUFN).arcs[2]
    data["arcs"][2] = dict(run.arc_record(arc, disable_table()),
                           three_state_energy={"runs": 0, "load": 1e-15})
    return data


def store(build, data):
    folder = build / CORNER.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{data['cell']}.json").write_text(json.dumps(data))


def write_all(build, **replaced):
    for name in cells.CATALOGUE:
        store(build, replaced.get(name) or clean(name))
    path, left_out = liberty.write_library(str(build), CORNER)
    assert left_out == []
    with open(path) as handle:
        return path, handle.read()


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    build = tmp_path_factory.mktemp("three_state_lib")
    path, text = write_all(build, **{EBUFN: ebufn_result()})
    return path, parse_liberty(text).one("library")


def timings(pin, related, kind):
    return [t for t in pin.find("timing")
            if t.attrs["related_pin"] == related and t.attrs["timing_type"] == kind]


def test_three_state_pin(library):
    _, lib = library
    header = kit.read_header(CORNER)
    pin = lib.one("cell", EBUFN).one("pin", "Z")
    print(f"pin Z: {pin.attrs}")
    assert pin.attrs["direction"] == "output"
    assert pin.attrs["three_state"] == "(TE_B)"
    assert float(pin.attrs["capacitance"]) == pytest.approx(Z_CAPACITANCE / header.cap_scale,
                                                            rel=1e-6, abs=0)
    assert lib.complex["capacitive_load_unit"].replace(" ", "") == "1,pf"


def test_disable_timing(library):
    _, lib = library
    pin = lib.one("cell", EBUFN).one("pin", "Z")
    (timing,) = timings(pin, "TE_B", "three_state_disable")
    assert timing.attrs["timing_sense"] == "positive_unate"
    assert sorted(g.kind for g in timing.groups) == ["cell_fall", "cell_rise", "fall_transition",
                                                     "rise_transition"]
    assert "when" not in timing.attrs

    # the floating output's transitions are scalar zeros
    for group in [g for g in timing.groups if g.kind.endswith("_transition")]:
        assert group.args == "scalar"
        assert floats_of(group.complex["values"]) == [0.0]
    names = {g.args for g in timing.groups if g.kind.startswith("cell_")}
    assert len(names) == 1
    template = lib.one("lu_table_template", names.pop())
    assert template.attrs["variable_1"] == "input_net_transition"
    assert "variable_2" not in template.attrs and "index_2" not in template.complex
    assert len(floats_of(template.complex["index_1"])) == len(DISABLE_SLEWS)
    for group, expected in (("cell_rise", DISABLE_RISE), ("cell_fall", DISABLE_FALL)):
        table = timing.one(group)
        print(f"disable {group}: index_1 {table.complex['index_1']}, "
              f"values {table.complex['values']}")
        assert "index_2" not in table.complex
        assert floats_of(table.complex["index_1"]) == pytest.approx(
            [s / 1e-9 for s in DISABLE_SLEWS], rel=1e-6, abs=0)
        assert floats_of(table.complex["values"]) == pytest.approx(
            [v / 1e-9 for v in expected], rel=1e-6, abs=0)


def test_enable_timing(library):
    _, lib = library
    pin = lib.one("cell", EBUFN).one("pin", "Z")
    (timing,) = timings(pin, "TE_B", "three_state_enable")
    assert timing.attrs["timing_sense"] == "negative_unate"
    assert sorted(g.kind for g in timing.groups) == sorted(
        ["cell_rise", "rise_transition", "cell_fall", "fall_transition"])
    for table in timing.groups:
        assert "index_2" in table.complex
        template = lib.one("lu_table_template", table.args)
        assert template.attrs["variable_2"] == "total_output_net_capacitance"


def test_internal_power_of_a_and_of_te_b_in_each_state_of_a(library):
    _, lib = library
    pin = lib.one("cell", EBUFN).one("pin", "Z")
    assert [(p.attrs["related_pin"], p.attrs.get("when"))
            for p in pin.find("internal_power")] == [("A", None), ("TE_B", "A"), ("TE_B", "!A")]
    assert [t.attrs["timing_type"] for t in pin.find("timing")] == [
        "combinational", "three_state_enable", "three_state_disable"]


def test_mux2_timings_carry_when_and_sdf_cond(library):
    _, lib = library
    pin = lib.one("cell", MUX2).one("pin", "X")
    found = [(t.attrs["related_pin"], t.attrs["timing_sense"], t.attrs.get("when"),
              t.attrs.get("sdf_cond")) for t in pin.find("timing")]
    assert found == [("A0", "positive_unate", "!S", "!S"), ("A1", "positive_unate", "S", "S"),
                     ("S", "positive_unate", "!A0&A1", "!A0&A1"),
                     ("S", "negative_unate", "A0&!A1", "A0&!A1")]
    powers = [(p.attrs["related_pin"], p.attrs.get("when")) for p in pin.find("internal_power")]
    assert powers == [("A0", "!S"), ("A1", "S"), ("S", "!A0&A1"), ("S", "A0&!A1")]
    assert "three_state" not in pin.attrs and "capacitance" not in pin.attrs


# TE_B energies: every entry coded by its arc, group and place, in fJ
ENABLE_SLEWS = [10e-12, 100e-12]
ENABLE_LOADS = [2e-15, 8e-15, 30e-15]
CODES = {("enable", "rise_power"): 100, ("enable", "fall_power"): 200,
         ("disable", "rise_power"): -300, ("disable", "fall_power"): -400}


def energy_code(kind, group, row, column=0, flipped=False):
    """An energy that differs for every entry; flipped exchanges rise and fall."""
    if flipped:
        group = "fall_power" if group == "rise_power" else "rise_power"
    base = CODES[(kind, group)]
    return (base + (1 if base > 0 else -1) * (10 * (row + 1) + column + 1)) * 1e-18


def energy_result(flipped):
    data = ebufn_result()
    enable_arc, disable_arc = cells.cell(EBUFN).arcs[1:]
    points = {}
    for row, slew in enumerate(ENABLE_SLEWS):
        for column, load in enumerate(ENABLE_LOADS):
            point = {"delay_rise": 50e-12, "delay_fall": 40e-12, "transition_rise": 60e-12,
                     "transition_fall": 30e-12}
            for edge in ("rise", "fall"):
                point[f"energy_{edge}"] = energy_code("enable", f"{edge}_power", row, column,
                                                      flipped)
            points[(slew, load)] = point
    data["arcs"][1] = dict(run.arc_record(enable_arc, grid.Table(ENABLE_SLEWS, ENABLE_LOADS,
                                                                 points)),
                           three_state_energy={"runs": len(points)})
    table = disable_table()
    for row, slew in enumerate(DISABLE_SLEWS):
        for edge in ("rise", "fall"):
            table.points[(slew, 0.0)][f"energy_{edge}"] = energy_code(
                "disable", f"{edge}_power", row, flipped=flipped)
    data["arcs"][2] = dict(run.arc_record(disable_arc, table),
                           three_state_energy={"runs": 0, "load": ENABLE_LOADS[0]})
    return data


def written_te_b_power(data):
    header = kit.read_header(CORNER)
    writer = liberty.Writer(header, "te_b_power", CORNER)
    body = writer.cell(cells.cell(EBUFN), data)
    lib = parse_liberty(writer.text(body, "TE_B power test")).one("library")
    pin = lib.one("cell", EBUFN).one("pin", "Z")
    return lib, {power.attrs.get("when"): power for power in pin.find("internal_power")
                 if power.attrs["related_pin"] == "TE_B"}


@pytest.mark.parametrize("flipped", [False, True], ids=["rise_larger", "fall_larger"])
def test_te_b_power_groups_by_state_of_a(flipped):
    lib, groups = written_te_b_power(energy_result(flipped))
    header = kit.read_header(CORNER)
    assert sorted(groups) == ["!A", "A"]

    # where A is high Z rises when enabled and falls (1 to Z) when disabled
    expected = {"A": {"rise_power": "enable", "fall_power": "disable"},
                "!A": {"rise_power": "disable", "fall_power": "enable"}}
    for when, tables in expected.items():
        for group, kind in tables.items():
            table = groups[when].one(group)
            template = lib.one("power_lut_template", table.args)
            values = [v * header.energy_scale for v in floats_of(table.complex["values"])]
            if kind == "enable":
                assert floats_of(table.complex["index_1"]) == pytest.approx(
                    [s / header.time_scale for s in ENABLE_SLEWS], rel=1e-6, abs=0)
                assert floats_of(table.complex["index_2"]) == pytest.approx(
                    [c / header.cap_scale for c in ENABLE_LOADS], rel=1e-6, abs=0)
                assert template.attrs["variable_2"] == "total_output_net_capacitance"
                wanted = [energy_code(kind, group, row, column, flipped)
                          for row in range(len(ENABLE_SLEWS))
                          for column in range(len(ENABLE_LOADS))]
            else:
                assert "index_2" not in table.complex and "variable_2" not in template.attrs
                assert floats_of(table.complex["index_1"]) == pytest.approx(
                    [s / header.time_scale for s in DISABLE_SLEWS], rel=1e-6, abs=0)
                wanted = [energy_code(kind, group, row, flipped=flipped)
                          for row in range(len(DISABLE_SLEWS))]
            print(f"when {when} {group} ({kind}): {[f'{v * 1e15:.3f}' for v in values]} fJ")
            assert template.attrs["variable_1"] == "input_transition_time"
            assert values == pytest.approx(wanted, rel=1e-6, abs=0)


def damaged(change):
    data = energy_result(False)
    enable, disable = data["arcs"][1], data["arcs"][2]
    change(enable, disable)
    return data


DAMAGE = {
    "enable_unmeasured": (lambda enable, disable: enable.pop("three_state_energy"),
                          "no energies"),
    "disable_unmeasured": (lambda enable, disable: disable.pop("three_state_energy"),
                           "no energies"),
    "disable_slew_missing": (lambda enable, disable: disable["rise_power"].pop(),
                             "rise_power does not fill"),
    "enable_row_short": (lambda enable, disable: enable["fall_power"][1].pop(),
                         "fall_power does not fill"),
    "disable_two_columns": (lambda enable, disable: disable["fall_power"][0].append(1e-15),
                            "fall_power does not fill"),
    "enable_not_finite": (lambda enable, disable: enable["rise_power"][0].__setitem__(
        1, float("nan")), "can't be written"),
    "disable_garbled": (lambda enable, disable: disable.__setitem__("fall_power", "garbled"),
                        "fall_power does not fill"),
}


@pytest.mark.parametrize("damage", list(DAMAGE))
def test_te_b_power_refuses_missing_or_garbled_values(damage):
    change, message = DAMAGE[damage]
    with pytest.raises(liberty.LibertyError, match=message) as caught:
        written_te_b_power(damaged(change))
    print(caught.value)


@pytest.mark.parametrize("damage", ["no outputs entry", "no Z in outputs"])
def test_missing_output_capacitance_is_a_liberty_error(tmp_path, damage):
    data = ebufn_result()
    if damage == "no outputs entry":
        del data["outputs"]
    else:
        data["outputs"] = {}
    for name in cells.CATALOGUE:
        store(tmp_path, data if name == EBUFN else clean(name))
    with pytest.raises(liberty.LibertyError):
        liberty.write_library(str(tmp_path), CORNER)


@pytest.mark.parametrize("capacitance", [0.0, -1e-16])
def test_zero_output_capacitance_is_a_liberty_error(tmp_path, capacitance):
    data = ebufn_result()
    data["outputs"]["Z"]["capacitance"] = capacitance
    for name in cells.CATALOGUE:
        store(tmp_path, data if name == EBUFN else clean(name))
    with pytest.raises(liberty.LibertyError, match="pin Z has a capacitance of zero"):
        liberty.write_library(str(tmp_path), CORNER)


def run_sta(workdir, lines):
    """OpenSTA on a script; any Tcl error fails, and the script must reach its end."""
    tool = shutil.which("sta")
    assert tool, "OpenSTA (sta) is not on PATH"
    script = workdir / "check.tcl"
    script.write_text("\n".join(lines + ["puts otdrift-done"]) + "\n")
    done = subprocess.run([tool, "-no_init", "-no_splash", "-exit", str(script)], cwd=workdir,
                          capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    print(output)
    assert done.returncode == 0, output[-800:]
    assert "otdrift-done" in output.splitlines(), output[-800:]
    assert not re.search(r"^\s*Error", output, re.M | re.I), output[-800:]
    return output


def test_opensta_reads_the_library_without_warnings(library, tmp_path):
    path, _ = library
    output = run_sta(tmp_path, [f"read_liberty {{{path}}}"])
    warnings = [line for line in output.splitlines() if re.match(r"\s*warning", line, re.I)]
    assert warnings == []


def test_yosys_reads_the_library(library):
    path, _ = library
    tool = shutil.which("yosys")
    assert tool, "yosys is not on PATH"
    done = subprocess.run([tool, "-p", f"read_liberty -lib {path}"], capture_output=True,
                          text=True, timeout=120)
    output = done.stdout + done.stderr
    problems = [line for line in output.splitlines() if re.search(r"warning|error", line, re.I)]
    print("\n".join(problems) or "yosys: no warning or error")
    assert done.returncode == 0, output[-800:]
    assert problems == []


EBUFN_TOP = """module ebufn_top (a, te_b, z);
  input a;
  input te_b;
  output z;
  sky130_fd_sc_hd__ebufn_1 u_drv (.A(a), .TE_B(te_b), .Z(z));
endmodule
"""


@pytest.mark.parametrize("slew, interval", [(50e-12, 0), (200e-12, 1), (500e-12, 1)])
def test_opensta_interpolates_the_disable_table(tmp_path, slew, interval):
    """OpenSTA's lookup of the written one-dimensional table: linear in the
    slew, and beyond the last slew on the last interval."""
    header = kit.read_header(CORNER)
    writer = liberty.Writer(header, "disable_lookup", CORNER)
    body = writer.cell(cells.cell(EBUFN), ebufn_result())
    (tmp_path / "small.lib").write_text(writer.text(body, "disable lookup test"))
    (tmp_path / "top.v").write_text(EBUFN_TOP)
    output = run_sta(tmp_path, [
        "read_liberty small.lib", "read_verilog top.v", "link_design ebufn_top",
        f"set_input_transition {slew / 1e-9:.6g} [get_ports te_b]",
        "report_dcalc -from u_drv/TE_B -to u_drv/Z -digits 6"])
    for transition, values in (("0Z", DISABLE_RISE), ("1Z", DISABLE_FALL)):
        block = re.search(rf"TE_B \^ -> Z {transition}\n(.*?)\n\.\.\.", output, re.S)
        assert block, f"no {transition} block in the report"
        index = float(re.search(r"input_net_transition = ([-0-9.e]+)", block.group(1)).group(1))
        value = float(re.search(r"Table value = ([-0-9.e]+)", block.group(1)).group(1))
        expected = grid.linear(DISABLE_SLEWS, values, slew)
        k = interval
        share = (slew - DISABLE_SLEWS[k]) / (DISABLE_SLEWS[k + 1] - DISABLE_SLEWS[k])
        by_hand = values[k] + share * (values[k + 1] - values[k])
        print(f"{transition} at {slew * 1e12:g} ps: OpenSTA {value} ns, linear "
              f"{expected * 1e9:.6f} ns")
        assert index == pytest.approx(slew / 1e-9, rel=1e-6, abs=0)
        assert expected == pytest.approx(by_hand, rel=1e-12, abs=0)
        assert value == pytest.approx(expected / 1e-9, rel=1e-5, abs=1e-6)
