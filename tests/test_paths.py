"""Timed paths of the macro"""
import json
import math
import os

import pytest

from otdrift import cells, kit, paths

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
CORNER = kit.corner("tt_025C_1v80")

# rc_chain values
RESISTANCE = 10e3
FAST_CAPACITANCE = 20e-15
SLOW_CAPACITANCE = 50e-15
CHAIN_LOAD = 10e-15
CHAIN_SLEW = 10e-12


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
    assert len(found) >= 3
    assert ("dout", "pad_dout") in found and ("oe_n", "pad_oe") in found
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
