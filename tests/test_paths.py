"""Timed paths of the macro"""
import json
import math
import os

import pytest

from otdrift import cells, kit, paths
from otdrift.views import liberty
from test_liberty import result

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
CORNER = kit.corner("tt_025C_1v80")

# rc_chain values
RESISTANCE = 10e3
FAST_CAPACITANCE = 20e-15
SLOW_CAPACITANCE = 50e-15
CHAIN_LOAD = 10e-15
CHAIN_SLEW = 10e-12

BUF = "sky130_fd_sc_hd__buf_1"
INV = "sky130_fd_sc_hd__inv_1"
EBUFN = "sky130_fd_sc_hd__ebufn_1"
MUX2 = "sky130_fd_sc_hd__mux2_1"


def report(text):
    print(text, flush=True)


# structural netlist
def test_instance_line_in_port_order():
    design = paths.read_verilog(paths.DESIGN)
    gate = next(i for i in design.instances if i.name == "u_dout_gate")
    line = paths.instance_line(gate, cells.cell("sky130_fd_sc_hd__nand2_1"))
    assert line == "xu_dout_gate n_dout_n vpwr 0 0 vpwr vpwr n_dout_g sky130_fd_sc_hd__nand2_1"


def test_instance_with_a_port_left_open():
    instance = paths.Instance("u_open", "sky130_fd_sc_hd__nand2_1", {"A": "a", "Y": "y"})
    with pytest.raises(paths.PathError, match="port B of sky130_fd_sc_hd__nand2_1"):
        paths.instance_line(instance, cells.cell("sky130_fd_sc_hd__nand2_1"))


def test_macro_paths_and_fanout():
    design = paths.read_verilog(paths.DESIGN)
    used = {name: cells.cell(name) for name in {i.cell for i in design.instances}}
    found = paths.pairs(design, used)
    assert len(found) >= 5
    assert ("dout", "pad_dout") in found and ("oe_n", "pad_oe") in found
    assert ("dout", "pad_shared") in found and ("test_mode", "pad_shared") in found
    assert ("oe_n", "pad_shared") not in found
    loads = {}
    for instance in design.instances:
        for pin in used[instance.cell].inputs:
            loads[instance.pins[pin]] = loads.get(instance.pins[pin], 0) + 1
    assert max(loads.values()) >= 2

    # every path switches its output with the others low
    for start, end in found:
        low = paths.levels(design, used, {p: 0 for p in design.inputs})
        high = paths.levels(design, used, {p: int(p == start) for p in design.inputs})
        assert low[end] != high[end]


@pytest.mark.parametrize("body, message", [
    ("assign y = a;", "can't read"),
    ("rc_fast u1 (.A(a), .Y(nowhere));", "undeclared net nowhere"),
    ("rc_fast u1 (a, y);", r"not \.PIN\(net\)"),
    ("rc_fast u1 (.A(a), .A(a), .Y(y));", "connects A twice"),
])
def test_garbled_netlists_fail(tmp_path, body, message):
    path = tmp_path / "bad.v"
    path.write_text(f"module bad (a, y);\n input a;\n output y;\n {body}\nendmodule\n")
    with pytest.raises(paths.PathError, match=message):
        paths.read_verilog(str(path))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(paths.PathError, match="No such file"):
        paths.read_verilog(str(tmp_path / "absent.v"))


# three-state outputs and held side inputs
def design_of(tmp_path, body, ports="a, b, y", inputs="a, b", outputs="y", wires=""):
    path = tmp_path / "side.v"
    path.write_text(f"module side ({ports});\n input {inputs};\n output {outputs};\n"
                    + (f" wire {wires};\n" if wires else "") + f" {body}\nendmodule\n")
    design = paths.read_verilog(str(path))
    return design, {name: cells.cell(name) for name in {i.cell for i in design.instances}}


def test_enable_pin_starts_no_path(tmp_path):
    design, used = design_of(tmp_path, f"{EBUFN} u1 (.A(a), .TE_B(b), .Z(y));")
    assert paths.pairs(design, used) == [("a", "y")]


def test_disabled_output_floats(tmp_path):
    design, used = design_of(tmp_path, f"{EBUFN} u1 (.A(a), .TE_B(b), .Z(y));")
    assert paths.levels(design, used, {"a": 1, "b": 0})["y"] == 1
    assert paths.levels(design, used, {"a": 1, "b": 1})["y"] is None
    low, high = paths.toggled(design, used, "b")
    assert (low["y"], high["y"]) == (0, None)
    assert paths.switching(low, high) == ["b"]


def test_cell_reading_a_floating_net_fails(tmp_path):
    design, used = design_of(tmp_path, f"{EBUFN} u1 (.A(a), .TE_B(b), .Z(z));\n"
                             f" {INV} u2 (.A(z), .Y(y));", wires="z")
    assert paths.levels(design, used, {"a": 0, "b": 0})["y"] == 1
    with pytest.raises(paths.PathError, match="u2 reads z, which floats"):
        paths.levels(design, used, {"a": 0, "b": 1})


def test_switching_nets():
    low = {"1'b1": 1, "a": 0, "b": 1, "c": 0, "d": 0, "e": None}
    high = {"1'b1": 1, "a": 1, "b": 0, "c": 0, "d": None, "e": 1}
    assert paths.switching(low, high) == ["a", "b"]


def test_unconnected_input_fails(tmp_path):
    design, used = design_of(tmp_path, f"{MUX2} u1 (.A0(a), .A1(b), .X(y));")
    with pytest.raises(paths.PathError, match="u1: input S is not connected"):
        paths.pairs(design, used)


def test_plan_holds_every_still_arc():
    design = paths.read_verilog(os.path.join(CASES, "mux_side.v"))
    used = {name: cells.cell(name) for name in (BUF, MUX2, INV)}
    path_pairs = paths.pairs(design, used)
    assert path_pairs == [("a", "y"), ("s", "y")]
    plans = {plan["start"]: plan for plan in paths.start_plans(design, used, path_pairs)}
    assert plans["a"] == {"start": "a", "ends": ["y"], "holds": ["s"],
                          "held_arcs": [("u_mux", "A1", "X"), ("u_mux", "S", "X")]}
    assert plans["s"] == {"start": "s", "ends": ["y"], "holds": ["a"],
                          "held_arcs": [("u_late", "A", "X"), ("u_mux", "A0", "X"),
                                        ("u_mux", "A1", "X")]}


def test_path_that_stays_still_fails(tmp_path):
    # both data inputs low while a and s are low, so s never moves y
    design, used = design_of(tmp_path, f"{MUX2} u1 (.A0(a), .A1(1'b0), .S(s), .X(m));\n"
                             f" {INV} u2 (.A(m), .Y(y));", ports="a, s, y", inputs="a, s",
                             wires="m")
    path_pairs = paths.pairs(design, used)
    assert path_pairs == [("a", "y"), ("s", "y")]
    with pytest.raises(paths.PathError, match="s to y does not switch y"):
        paths.start_plans(design, used, path_pairs)


def test_pair_without_a_path_fails(tmp_path):
    design, used = design_of(tmp_path, f"{INV} u1 (.A(a), .Y(y));\n {BUF} u2 (.A(b), .X(n));",
                             wires="n")
    assert paths.start_plans(design, used, [("a", "y")])[0]["held_arcs"] == [("u2", "A", "X")]
    with pytest.raises(paths.PathError, match="b to y does not switch y"):
        paths.start_plans(design, used, [("a", "y"), ("b", "y")])


def test_sta_script_lists_each_start(tmp_path):
    design = paths.read_verilog(os.path.join(CASES, "mux_side.v"))
    used = {name: cells.cell(name) for name in (BUF, MUX2, INV)}
    plans = paths.start_plans(design, used, paths.pairs(design, used))
    script = paths.sta_script(str(tmp_path / "x.lib"), os.path.join(CASES, "mux_side.v"),
                              design, 30e-12, 20e-15, kit.read_header(CORNER), plans,
                              str(tmp_path / "run.tcl"))
    text = open(script).read()
    assert "    {a {y} {s} {{u_mux A1 X} {u_mux S X}}}\n" in text
    assert "    {s {y} {a} {{u_late A X} {u_mux A0 X} {u_mux A1 X}}}\n" in text
    assert text.rstrip().endswith(f"source {{{paths.STA_SCRIPT}}}")


# STA report
def sta_point(instance, pin, net, arrival):
    return {"instance": instance, "cell": "c", "pin": pin, "net": net, "arrival": arrival,
            "slew": 1e-11}


def sta_block(start, end, edge, arrivals):
    points = [sta_point("", start, start, 0.0), sta_point("u1", "u1/A", start, 0.0),
              sta_point("u1", "u1/Y", "mid", arrivals[0]),
              sta_point("u2", "u2/A", "mid", arrivals[0]),
              sta_point("u2", "u2/Y", end, arrivals[1]), sta_point("", end, end, arrivals[1])]
    check = {"type": "unconstrained", "startpoint": start, "endpoint": end,
             "source_path": points}
    return f"otdrift-path {start} {end} {edge}\n" + json.dumps({"checks": [check]}, indent=1)


EXPECTED = [("a", "y", "rise"), ("a", "y", "fall")]


def good_report():
    return "\n".join([sta_block("a", "y", "rise", (20e-12, 50e-12)),
                      sta_block("a", "y", "fall", (25e-12, 60e-12)), "otdrift-end"])


def test_sta_report_is_read():
    found = paths.parse_sta(good_report(), EXPECTED)
    assert found[("a", "y", "fall")]["delay"] == pytest.approx(60e-12, rel=1e-6, abs=0)
    stages = found[("a", "y", "fall")]["stages"]
    assert [(s["instance"], s["from"], s["to"]) for s in stages] == [("u1", "a", "mid"),
                                                                     ("u2", "mid", "y")]
    assert stages[1]["delay"] == pytest.approx(35e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("otdrift-end", ""), "ends before otdrift-end"),
    (lambda text: text.replace('"arrival": 6e-11', '"arrival": "late"'), "lacks a field"),
    (lambda text: text.replace("otdrift-path a y fall", "otdrift-path a y rise"), "twice"),
    (lambda text: text.split("otdrift-path a y fall")[0] + "otdrift-end", "no path a y fall"),
    (lambda text: "Warning: io_macro.v line 3, module rc not found.\n" + text, "Warning"),
    (lambda text: "stray text\n" + text, "outside any path"),
    (lambda text: text.replace('"checks": [', '"checks": [[', 1), "not its JSON"),
    (lambda text: text.replace('"endpoint": "y"', '"endpoint": "z"', 1), "times a to z"),
])
def test_damaged_sta_report_fails(damage, message):
    with pytest.raises(paths.PathError, match=message):
        paths.parse_sta(damage(good_report()), EXPECTED)


def test_empty_path_report_fails():
    text = "otdrift-path a y rise\n{\"checks\": [\n]\n}\notdrift-end\n"
    with pytest.raises(paths.PathError, match="holds 0 paths"):
        paths.parse_sta(text, EXPECTED[:1])


# OpenSTA with the held levels and arcs of each start
@pytest.fixture(scope="module")
def side_library(tmp_path_factory):
    """buf_1, inv_1 and mux2_1 through the writer, every arc with the same
    tables, whose delay and transition grow with the input slew."""
    header = kit.read_header(CORNER)
    writer = liberty.Writer(header, "paths_test", CORNER)
    body = []
    for name in (BUF, INV, MUX2):
        body += writer.cell(cells.cell(name), result(name))
    path = tmp_path_factory.mktemp("side_library") / "side.lib"
    path.write_text(writer.text(body, "paths test library"))
    return str(path), header


def sta_delays(library, script, netlist, transition, change=None):
    """Path delays from OpenSTA through designs/io_macro.tcl; change may edit
    each plan first."""
    path, header = library
    design = paths.read_verilog(netlist)
    used = {name: cells.cell(name) for name in {i.cell for i in design.instances}}
    plans = paths.start_plans(design, used, paths.pairs(design, used))
    if change:
        for plan in plans:
            change(plan)
    script = paths.sta_script(path, netlist, design, transition, 5e-15, header, plans,
                              str(script))
    expected = [(plan["start"], end, edge) for plan in plans for end in plan["ends"]
                for edge in ("rise", "fall")]
    found = paths.parse_sta(paths.run_sta(script), expected)
    return {key: value["delay"] for key, value in found.items()}


def tied(tmp_path, case, old, new):
    """A copy of a case with one connection tied."""
    text = open(os.path.join(CASES, case)).read()
    assert old in text
    path = tmp_path / f"tied_{case}"
    path.write_text(text.replace(old, new))
    return str(path)


def test_held_select_sets_no_slew(side_library, tmp_path):
    # at 250 ps the select is slower than A0, which u_late sharpens
    netlist = os.path.join(CASES, "mux_side.v")
    held = sta_delays(side_library, tmp_path / "held.tcl", netlist, 250e-12)
    loose = sta_delays(side_library, tmp_path / "loose.tcl", netlist, 250e-12,
                       lambda plan: plan.update(held_arcs=[]))
    alone = sta_delays(side_library, tmp_path / "alone.tcl",
                       tied(tmp_path, "mux_side.v", ".S(s)", ".S(1'b0)"), 250e-12)
    for edge in ("rise", "fall"):
        key = ("a", "y", edge)
        report(f"mux_side a to y, {edge}: held {held[key] * 1e12:.2f} ps, loose "
               f"{loose[key] * 1e12:.2f} ps, select tied {alone[key] * 1e12:.2f} ps")
        assert held[key] == pytest.approx(alone[key], rel=0, abs=0.05e-12)
        assert loose[key] > held[key] + 1e-12


def test_mux_when_follows_held_levels(side_library, tmp_path):
    # with a low, A0 is low and A1 high, so S to X is the positive_unate arc
    netlist = os.path.join(CASES, "mux_when.v")
    connection = ".A0(a_late), .A1(a_flip)"
    held = sta_delays(side_library, tmp_path / "held.tcl", netlist, 30e-12)
    loose = sta_delays(side_library, tmp_path / "loose.tcl", netlist, 30e-12,
                       lambda plan: plan.update(holds=[]))
    positive = sta_delays(side_library, tmp_path / "positive.tcl",
                          tied(tmp_path, "mux_when.v", connection, ".A0(1'b0), .A1(1'b1)"),
                          30e-12)
    negative = sta_delays(side_library, tmp_path / "negative.tcl",
                          tied(tmp_path, "mux_when.v", connection, ".A0(1'b1), .A1(1'b0)"),
                          30e-12)
    for edge in ("rise", "fall"):
        key = ("s", "y", edge)
        report(f"mux_when s to y, {edge}: held {held[key] * 1e12:.2f} ps, loose "
               f"{loose[key] * 1e12:.2f} ps, positive arc {positive[key] * 1e12:.2f} ps, "
               f"negative arc {negative[key] * 1e12:.2f} ps")
        assert held[key] == pytest.approx(positive[key], rel=0, abs=0.05e-12)
        assert abs(negative[key] - held[key]) > 1e-12
    # without the holds, OpenSTA takes the later arc, which is the negative one for one edge
    assert any(abs(loose[key] - held[key]) > 1e-12 for key in held)


# comparison
def sides(errors):
    """STA and ngspice paths with the given percent errors, one each."""
    sta, spice = {}, {}
    for number, error in enumerate(errors):
        key = ("a", f"y{number}", "rise", 30e-12)
        simulated = 100e-12 + number * 1e-12
        edges = {"a": {"input": 0.0, "output": 0.0}, "mid": {"input": 40e-12, "output": 40e-12},
                 key[1]: {"input": simulated, "output": simulated}}
        spice[key] = {"delay": simulated, "edges": edges}
        sta[key] = {"delay": simulated * (1 + error / 100),
                    "stages": [{"instance": "u1", "from": "a", "to": "mid", "delay": 44e-12},
                               {"instance": "u2", "from": "mid", "to": key[1],
                                "delay": simulated * (1 + error / 100) - 44e-12}]}
    return sta, spice


@pytest.mark.parametrize("error, passed", [(9.99, True), (10.01, False), (-9.99, True),
                                           (-10.01, False)])
def test_path_limit(error, passed):
    rows, worst = paths.compare(*sides([1.0, error]))
    assert worst["error_pct"] == pytest.approx(error, rel=1e-6, abs=0)
    _, verdict = paths.table(rows, worst)
    assert verdict is passed


@pytest.mark.parametrize("errors", [[3.0, -7.5, 5.0], [-7.5, 5.0, 3.0]])
def test_worst_path_in_either_order(errors):
    _, worst = paths.compare(*sides(errors))
    assert worst["error_pct"] == pytest.approx(-7.5, rel=1e-6, abs=0)


def test_stage_errors():
    rows, _ = paths.compare(*sides([2.0]))
    first = rows[0]["stages"][0]
    assert first["error_pct"] == pytest.approx(10.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("side", ["sta", "spice"])
def test_path_on_one_side_fails(side):
    sta, spice = sides([1.0, 2.0])
    del (sta if side == "sta" else spice)[("a", "y1", "rise", 30e-12)]
    where = "STA" if side == "sta" else "ngspice"
    with pytest.raises(paths.PathError, match=f"a y1 rise at 30 ps from {where}"):
        paths.compare(sta, spice)


# transistor-level deck against a hand calculation
def chain_cells():
    result = {}
    for name in ("rc_fast", "rc_slow"):
        result[name] = cells.Cell(name, ("A",) + cells.SUPPLIES + ("Y",), ("A",), {"Y": "(A)"},
                                  1, netlist=os.path.join(CASES, "rc_stages.sp"))
    return result


def cascade_crossing(first, second, share=0.5):
    """Time at which two buffered RC stages cross a share of the swing after a step."""
    def level(t):
        return 1 - (first * math.exp(-t / first) - second * math.exp(-t / second)) / \
            (first - second)
    low, high = 0.0, 20 * (first + second)
    for _ in range(200):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if level(middle) < share else (low, middle)
    return 0.5 * (low + high)


@pytest.fixture(scope="module")
def chain_runs(tmp_path_factory):
    design = paths.read_verilog(os.path.join(CASES, "rc_chain.v"))
    used = chain_cells()
    netlists = {name: cell.netlist for name, cell in used.items()}
    header = kit.read_header(CORNER)
    report("rc_chain: simulating both edges")
    runs = paths.simulate_in_worker((design, used, netlists, CORNER.name, header.source,
                                     CHAIN_LOAD, [CHAIN_SLEW],
                                     str(tmp_path_factory.mktemp("rc_chain"))))
    return design, runs


def test_chain_delay_against_hand(chain_runs):
    design, runs = chain_runs
    fast = RESISTANCE * FAST_CAPACITANCE
    slow = RESISTANCE * (SLOW_CAPACITANCE + CHAIN_LOAD)
    found = paths.spice_paths(design, runs)
    for edge in ("rise", "fall"):
        record = found[("a", "y", edge, CHAIN_SLEW)]
        assert record["delay"] == pytest.approx(cascade_crossing(fast, slow), rel=0.01, abs=0)
        assert paths.spice_stage(record["edges"], "a", "middle") == pytest.approx(
            fast * math.log(2), rel=0.01, abs=0)
        assert paths.spice_stage(record["edges"], "middle", "y") == pytest.approx(
            cascade_crossing(fast, slow) - fast * math.log(2), rel=0.01, abs=0)


def test_chain_half_step_rerun(chain_runs):
    _, runs = chain_runs
    run = runs[("a", CHAIN_SLEW)]
    assert 0 <= run["half_step_pct"] <= paths.HALF_STEP_PCT
    # a tenth of the 10 ps input edge, on the step ladder
    assert run["step"] <= CHAIN_SLEW / 10


def test_step_move_past_its_limit():
    full = {"rise": {"a": {"input": 0.0, "output": 0.0},
                     "y": {"input": 100e-12, "output": 100e-12, "transition": 50e-12}}}
    half = {"rise": {"a": {"input": 0.0, "output": 0.0},
                     "y": {"input": 100.6e-12, "output": 100.6e-12, "transition": 50e-12}}}
    assert paths.step_moves(full, half, "a")[("rise", "y")] == pytest.approx(0.6, rel=1e-6, abs=0)
    del half["rise"]["y"]
    with pytest.raises(paths.SpiceError, match="lost the rise edge of y"):
        paths.step_moves(full, half, "a")
