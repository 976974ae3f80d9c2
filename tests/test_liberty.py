"""Liberty writer tests"""
import itertools
import json
import math
import re

import pytest

from otdrift import cells, kit
from otdrift.characterise import grid, run
from otdrift.views import liberty

CORNER = kit.corner("tt_025C_1v80")
SLEWS = [10e-12, 100e-12]
LOADS = [1e-15, 4e-15, 16e-15]


def point(slew, load):
    delay = 12.5e-12 + 0.3 * slew + 2e3 * load
    return {"delay_rise": delay, "delay_fall": 0.9 * delay,
            "transition_rise": 2 * delay, "transition_fall": 1.5 * delay,
            "energy_rise": 3e-15, "energy_fall": 2e-15}


def result(name, passed=True, pin_capacitance=1.7e-15):
    cell = cells.cell(name)
    arcs = []
    for arc in cell.arcs:
        loads = [0.0] if arc.kind == cells.DISABLE else LOADS
        table = grid.Table(SLEWS, loads, {(s, l): point(s, l) for s in SLEWS for l in loads},
                           worst=0.4 if passed else 1.3, passed=passed, refinement_runs=17,
                           worst_at=(55e-12, 2.5e-15), worst_quantity="delay_rise",
                           worst_miss=-1.3e-12, worst_value=10e-12)
        record = run.arc_record(arc, table)
        if arc.three_state:
            record["three_state_energy"] = {"runs": len(table.points)}
        arcs.append(record)
    pins = {pin: {"rise_capacitance": pin_capacitance, "fall_capacitance": 1.6e-15,
                  "slew": SLEWS[0], "load": LOADS[1]} for pin in cell.inputs}
    leakage = [{"when": run.when_text(tuple(zip(cell.inputs, levels))), "value": (1 + k) * 1e-9}
               for k, levels in enumerate(itertools.product((0, 1), repeat=len(cell.inputs)))]
    constraints, pin_power = [], {}
    if cell.latch:
        constraints = latch_constraints(lambda kind, edge, row, column: 50e-12)
        pin_power = {pin: {"slews": SLEWS, "rise_power": [1e-15] * len(SLEWS),
                           "fall_power": [2e-15] * len(SLEWS)} for pin in cell.inputs}
    return {"cell": name, "corner": CORNER.name, "constraints": constraints,
            "pin_power": pin_power,
            "max_capacitance": {output: 150e-15 for output in cell.outputs},
            "pins": pins, "leakage": leakage, "arcs": arcs, "half_step": None,
            "outputs": {output: {"capacitance": 1.2e-15} for output in cell.three_state},
            "transients": 40, "refinement_runs": 17 * len(arcs),
            "refinement_budget_per_arc": 600, "seconds": 1.0}


# the constraint slews of the base grid, on which the catalogue's grids sit
POSITIONS = run.constraint_slews(grid.geometric(10e-12, 1500e-12, 7))


def latch_constraints(value):
    """Setup, hold and pulse-width records on the catalogue's grids, whose
    entries come from value(kind, edge, row, column), with the tables that
    the catalogue leaves out named and absent."""
    grids = cells.cell("sky130_fd_sc_hd__dlxtp_1").constraint_grids
    found = []
    for kind, constrained in ((cells.SETUP, "D"), (cells.HOLD, "D"), (cells.PULSE, "GATE")):
        record = {"kind": kind, "constrained": constrained, "related": "GATE", "left_out": {}}
        for edge in ("rise", "fall") if kind != cells.PULSE else ("rise",):
            grid = grids[(kind, edge)]
            related = [POSITIONS[k] for k in grid.related]
            if grid.left_out:
                record["left_out"][f"{edge}_constraint"] = grid.left_out
            elif kind == cells.PULSE:
                record[f"{edge}_constraint"] = {
                    "related_slews": related, "constrained_slews": None,
                    "values": [value(kind, edge, row, 0) for row in range(len(related))]}
            else:
                columns = [POSITIONS[k] for k in grid.constrained]
                record[f"{edge}_constraint"] = {
                    "related_slews": related, "constrained_slews": columns,
                    "values": [[value(kind, edge, row, column) for column in range(len(columns))]
                               for row in range(len(related))]}
        found.append(record)
    return found


def store(build, data):
    folder = build / CORNER.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{data['cell']}.json").write_text(json.dumps(data))


def store_others(build, *names):
    """Passing results of every catalogue cell but those named."""
    for name in cells.CATALOGUE:
        if name not in names:
            store(build, result(name))


@pytest.fixture
def written(tmp_path):
    store(tmp_path, result("sky130_fd_sc_hd__inv_1"))
    store(tmp_path, result("sky130_fd_sc_hd__buf_1", passed=False))
    store_others(tmp_path, "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1")
    path, left_out = liberty.write_library(str(tmp_path), CORNER)
    with open(path) as handle:
        return handle.read(), dict(left_out)


def simple(text):
    return dict(re.findall(r"^  (\w+) : \"?([^\";]*)\"?;", text, re.M))


def test_library_name(written):
    text, _ = written
    assert "library (otdrift_fresh_tt_025C_1v80) {" in text


def test_header_taken_from_the_kit(written):
    text, _ = written
    header = kit.read_header(CORNER)
    attributes = simple(text)
    assert attributes["time_unit"] == "1ns"
    for name in liberty.THRESHOLDS:
        assert float(attributes[name]) == float(header.attributes[name])
    assert float(attributes["default_max_transition"]) == 1.5
    assert "capacitive_load_unit (1, pf);" in text


def test_driver_waveform_taken_from_the_kit(written):
    text, _ = written
    wave = kit.read_header(CORNER).driver_waveform
    body = re.search(r"normalized_driver_waveform \(\w+\) \{(.*?)\}", text, re.S).group(1)
    numbers = {key: [float(v) for v in re.findall(r"[-0-9.e]+", found)] for key, found in
               re.findall(r"(index_1|index_2|values) \((.*?)\);", body, re.S)}
    assert numbers["index_1"] == pytest.approx(wave["index_1"], rel=1e-6)
    assert numbers["index_2"] == pytest.approx(wave["index_2"], rel=1e-6)
    assert numbers["values"] == pytest.approx(sum(wave["values"], []), rel=1e-6)


def test_values_in_library_units(written):
    text, _ = written
    cell = text[text.index("cell (sky130_fd_sc_hd__inv_1)"):]

    # first entry of each table is the 10 ps, 1 fF point
    first = 12.5e-12 + 0.3 * 10e-12 + 2e3 * 1e-15
    cell_rise = re.search(r"cell_rise \(\w+\) \{.*?values \( \\\s*\"([^,\"]+)", cell, re.S)
    assert float(cell_rise.group(1)) == pytest.approx(first / 1e-9)
    assert "index_1 (\"0.01, 0.1\");" in cell
    assert "index_2 (\"0.001, 0.004, 0.016\");" in cell
    assert "\"0.003, 0.003, 0.003\"" in cell
    assert "capacitance : 0.0017;" in cell
    assert "max_capacitance : 0.15;" in cell
    assert "cell_leakage_power : 1.5;" in cell


def test_single_delay_entry(tmp_path):
    data = result("sky130_fd_sc_hd__inv_1")
    data["arcs"][0]["cell_rise"][0][0] = 12.5e-12
    store(tmp_path, data)
    store_others(tmp_path, "sky130_fd_sc_hd__inv_1")
    path, _ = liberty.write_library(str(tmp_path), CORNER)
    with open(path) as handle:
        assert re.search(r"cell_rise \(\w+\) \{.*?values \( \\\s*\"0\.0125,", handle.read(), re.S)


def test_failed_arc_is_left_out(written):
    text, left_out = written
    assert "cell (sky130_fd_sc_hd__buf_1)" not in text
    reason = left_out["sky130_fd_sc_hd__buf_1"]
    assert "A->X" in reason
    # a 1.3 ps miss on 10 ps is 13%, whatever the floor
    assert "-1.30 ps (13.0% of 10.00 ps)" in reason
    assert "delay_rise" in reason and "slew 55 ps" in reason
    assert "17 refinement runs" in reason


def test_only_a_measured_miss_leaves_a_cell_out(written):
    text, left_out = written
    assert list(left_out) == ["sky130_fd_sc_hd__buf_1"]
    assert "cell (sky130_fd_sc_hd__nand2_1)" in text
    assert "cell (sky130_fd_sc_hd__inv_1)" in text


def test_zero_pin_capacitance(tmp_path):
    store(tmp_path, result("sky130_fd_sc_hd__inv_1", pin_capacitance=0.0))
    store_others(tmp_path, "sky130_fd_sc_hd__inv_1")
    with pytest.raises(liberty.LibertyError, match="pin A has a capacitance of zero"):
        liberty.write_library(str(tmp_path), CORNER)


def test_non_finite_value_fails(tmp_path):
    data = result("sky130_fd_sc_hd__inv_1")
    data["arcs"][0]["cell_rise"][1][2] = float("nan")
    store_others(tmp_path)
    path, _ = liberty.write_library(str(tmp_path), CORNER)
    with open(path) as handle:
        before = handle.read()

    # a bad value leaves the last good library in place
    store(tmp_path, data)
    with pytest.raises(liberty.LibertyError, match="nan"):
        liberty.write_library(str(tmp_path), CORNER)
    with open(path) as handle:
        assert handle.read() == before


# tables whose every entry differs, coded as group, row and column
DISTINCT_SLEWS = [15e-12, 60e-12, 240e-12]
DISTINCT_LOADS = [1e-15, 3e-15, 9e-15, 27e-15]
DISTINCT_GROUPS = {
    "cell_rise": ("delay_rise", 1e-12, 1),
    "cell_fall": ("delay_fall", 1e-12, 2),
    "rise_transition": ("transition_rise", 1e-12, 3),
    "fall_transition": ("transition_fall", 1e-12, 4),
    "rise_power": ("energy_rise", 1e-17, 5),
    "fall_power": ("energy_fall", -1e-17, 6),
}

# row 2, column 3 of each table, in ns and pJ
OFF_DIAGONAL = {
    "cell_rise": 0.123, "cell_fall": 0.223, "rise_transition": 0.323,
    "fall_transition": 0.423, "rise_power": 0.00523, "fall_power": -0.00623,
}


def distinct_code(group, row, column):
    return 100 * DISTINCT_GROUPS[group][2] + 10 * (row + 1) + column + 1


def distinct_result(name):
    data = result(name)
    points = {}
    for row, slew in enumerate(DISTINCT_SLEWS):
        for column, load in enumerate(DISTINCT_LOADS):
            points[(slew, load)] = {quantity: distinct_code(group, row, column) * scale
                                    for group, (quantity, scale, _) in DISTINCT_GROUPS.items()}
    table = grid.Table(DISTINCT_SLEWS, DISTINCT_LOADS, points, worst=0.4, passed=True,
                       refinement_runs=17)
    data["arcs"] = [run.arc_record(arc, table) for arc in cells.cell(name).arcs]
    return data


def write_one(build, data):
    for name in cells.CATALOGUE:
        store(build, data if name == data["cell"] else result(name))
    path, _ = liberty.write_library(str(build), CORNER)
    with open(path) as handle:
        text = handle.read()
    start = text.index(f"cell ({data['cell']})")
    end = text.find("\n  cell (", start + 1)
    return text[start:] if end < 0 else text[start:end]


def read_table(text, group):
    found = re.findall(rf"\b{group} \(\w+\) \{{(.*?)\}}", text, re.S)
    assert len(found) == 1, f"expected one {group} table, found {len(found)}"
    body = found[0]
    index = {key: [float(v) for v in re.search(rf"{key} \(\"([^\"]*)\"\);", body).group(1)
                   .split(",")] for key in ("index_1", "index_2")}
    values = body.split("values", 1)[1]
    rows = [[float(v) for v in row.split(",")] for row in re.findall(r"\"([^\"]*)\"", values)]
    return index["index_1"], index["index_2"], rows


def attributes(body):
    return dict(re.findall(r"^\s*(\w+) : \"?([^\";]*)\"?;", body, re.M))


@pytest.fixture
def distinct(tmp_path):
    return write_one(tmp_path, distinct_result("sky130_fd_sc_hd__inv_1"))


@pytest.mark.parametrize("group", list(DISTINCT_GROUPS))
def test_every_entry_read_back_by_group(distinct, group):
    index_1, index_2, rows = read_table(distinct, group)
    print(f"{group}: index_1 {index_1}, index_2 {index_2}, {len(rows)} rows")

    # slews down the rows in ns, loads across the columns in pF
    assert index_1 == pytest.approx([0.015, 0.06, 0.24])
    assert index_2 == pytest.approx([0.001, 0.003, 0.009, 0.027])
    assert [len(row) for row in rows] == [4, 4, 4]

    print(f"{group}: row 2, column 3 reads {rows[1][2]}")
    assert rows[1][2] == pytest.approx(OFF_DIAGONAL[group], rel=1e-6)

    # check the rest against the code that each entry carries
    _, scale, _ = DISTINCT_GROUPS[group]
    unit = 1e-12 if "power" in group else 1e-9
    for row in range(3):
        for column in range(4):
            assert rows[row][column] == pytest.approx(
                distinct_code(group, row, column) * scale / unit, rel=1e-6), (row, column)


# input pin capacitance
@pytest.mark.parametrize("rise, fall", [(2.3e-15, 1.6e-15), (1.6e-15, 2.3e-15)])
def test_capacitance_is_the_larger_edge(tmp_path, rise, fall):
    data = result("sky130_fd_sc_hd__inv_1")
    data["pins"]["A"].update(rise_capacitance=rise, fall_capacitance=fall)
    cell = write_one(tmp_path, data)
    pin = attributes(re.search(r"pin \(A\) \{(.*?)\}", cell, re.S).group(1))
    print(f"pin A: capacitance {pin['capacitance']}, rise {pin['rise_capacitance']}, "
          f"fall {pin['fall_capacitance']}")
    assert float(pin["rise_capacitance"]) == pytest.approx(rise / 1e-12)
    assert float(pin["fall_capacitance"]) == pytest.approx(fall / 1e-12)
    assert float(pin["capacitance"]) == pytest.approx(0.0023)


# leakage of every input state
def test_leakage_states_and_mean(tmp_path):
    states = {"!A&!B": 0.5e-9, "!A&B": 1.5e-9, "A&!B": 2.0e-9, "A&B": 8.0e-9}
    data = result("sky130_fd_sc_hd__nand2_1")
    data["leakage"] = [{"when": when, "value": value} for when, value in states.items()]
    cell = write_one(tmp_path, data)

    written = {}
    for body in re.findall(r"leakage_power \(\) \{(.*?)\}", cell, re.S):
        found = attributes(body)
        written[found["when"]] = float(found["value"])
    print(f"leakage in nW: {written}")
    assert written == pytest.approx({"!A&!B": 0.5, "!A&B": 1.5, "A&!B": 2.0, "A&B": 8.0})

    # the mean, not the middle of the range or the median
    assert float(attributes(cell)["cell_leakage_power"]) == pytest.approx(3.0)


# a latch's constraints, by pin and table
LATCH = "sky130_fd_sc_hd__dlxtp_1"
KIND_CODES = {cells.SETUP: 1, cells.HOLD: 2, cells.PULSE: 3}


def constraint_code(kind, edge, row, column):
    return (100 * KIND_CODES[kind] + 10 * (row + 1) + column + 1) * (1 if edge == "rise" else -1)


def timing_groups(body):
    return re.findall(r"timing \(\) \{(.*?\n {6}\})", body, re.S)


def pin_body(cell, pin):
    start = cell.index(f"pin ({pin}) {{")
    end = cell.find("\n    pin (", start + 1)
    return cell[start:] if end < 0 else cell[start:end]


@pytest.fixture
def latch_cell(tmp_path):
    data = result(LATCH)
    data["constraints"] = latch_constraints(lambda *key: constraint_code(*key) * 1e-12)
    return write_one(tmp_path, data)


def test_latch_group_and_clock(latch_cell):
    print(latch_cell[:400])
    assert re.search(r'latch \(IQ, IQ_N\) \{\s*enable : "GATE";\s*data_in : "D";\s*\}',
                     latch_cell)
    assert "clock : true;" in pin_body(latch_cell, "GATE")
    assert "clock" not in pin_body(latch_cell, "D")
    q = attributes(pin_body(latch_cell, "Q"))
    assert q["function"] == "IQ"


@pytest.mark.parametrize("kind", [cells.SETUP, cells.HOLD])
def test_setup_and_hold_read_back_by_slew(latch_cell, kind):
    (group,) = [g for g in timing_groups(pin_body(latch_cell, "D"))
                if f"timing_type : {kind};" in g]
    assert 'related_pin : "GATE";' in group
    grids = cells.cell(LATCH).constraint_grids
    for edge in ("rise", "fall"):
        index_1, index_2, rows = read_table(group, f"{edge}_constraint")
        print(f"{kind} {edge}: {rows}")

        # GATE's slew down the rows, D's across the columns, in ns
        grid = grids[(kind, edge)]
        assert index_1 == pytest.approx([POSITIONS[k] * 1e9 for k in grid.related])
        assert index_2 == pytest.approx([POSITIONS[k] * 1e9 for k in grid.constrained])
        for row in range(len(grid.related)):
            for column in range(len(grid.constrained)):
                assert rows[row][column] == pytest.approx(
                    constraint_code(kind, edge, row, column) * 1e-3), (row, column)


@pytest.mark.parametrize("change, words", [
    ("add", "does not hold the fall_constraint"), ("drop", "does not hold the rise_constraint"),
    ("drop fall", "does not hold the fall_constraint"), ("short row", "does not fill"),
    ("lost row", "does not fill"), ("lost index", "does not fill"), ("list", "does not fill"),
    ("nan", "does not fill")])
def test_constraint_tables_other_than_the_catalogue_asks_are_refused(tmp_path, change, words):
    data = result(LATCH)
    setup = next(c for c in data["constraints"] if c["kind"] == cells.SETUP)
    pulse = next(c for c in data["constraints"] if c["kind"] == cells.PULSE)
    if change == "add":
        pulse["fall_constraint"] = pulse["rise_constraint"]
    elif change == "drop":
        del setup["rise_constraint"]
    elif change == "drop fall":
        del setup["fall_constraint"]
    elif change == "short row":
        setup["rise_constraint"]["values"][1] = setup["rise_constraint"]["values"][1][:-1]
    elif change == "lost row":
        setup["rise_constraint"]["values"].pop()
    elif change == "lost index":
        del setup["rise_constraint"]["related_slews"]
    elif change == "list":
        setup["rise_constraint"] = setup["rise_constraint"]["values"]
    else:
        setup["rise_constraint"]["values"][0][0] = math.nan
    with pytest.raises(liberty.LibertyError, match=words):
        write_one(tmp_path, data)


@pytest.fixture
def fall_left_out(monkeypatch):
    """The catalogue with setup and hold of D falling left out, as for a
    table whose model misses."""
    grids = cells.cell(LATCH).constraint_grids
    for kind in (cells.SETUP, cells.HOLD):
        monkeypatch.setitem(grids, (kind, "fall"), cells.ConstraintGrid(left_out="misses"))


def test_a_left_out_table_is_not_written(tmp_path, fall_left_out):
    data = result(LATCH)
    setup = next(c for c in data["constraints"] if c["kind"] == cells.SETUP)
    assert setup["left_out"] == {"fall_constraint": "misses"}
    text = write_one(tmp_path, data)
    assert "fall_constraint" not in pin_body(text, "D")
    assert "rise_constraint" in pin_body(text, "D")


@pytest.mark.parametrize("change", ["written", "unnamed"])
def test_a_left_out_table_written_or_not_named_is_refused(tmp_path, fall_left_out, change):
    data = result(LATCH)
    setup = next(c for c in data["constraints"] if c["kind"] == cells.SETUP)
    if change == "written":
        setup["fall_constraint"] = setup["rise_constraint"]
    else:
        setup["left_out"] = {}
    with pytest.raises(liberty.LibertyError, match="does not hold the fall_constraint"):
        write_one(tmp_path, data)


def test_pulse_width_on_the_enable(latch_cell):
    (group,) = timing_groups(pin_body(latch_cell, "GATE"))
    assert "timing_type : min_pulse_width;" in group
    found = re.search(r"rise_constraint \((\w+)\) \{(.*?)\}", group, re.S)
    values = re.search(r'values \( \\\s*"([^"]*)"', found.group(2)).group(1)
    print(f"min_pulse_width: {values}")
    rows = len(cells.cell(LATCH).constraint_grids[(cells.PULSE, "rise")].related)
    assert [float(v) for v in values.split(",")] == pytest.approx(
        [0.311 + 0.01 * row for row in range(rows)])
    assert "fall_constraint" not in group


def test_opening_edge_arc(latch_cell):
    groups = timing_groups(pin_body(latch_cell, "Q"))
    kinds = {attributes(g)["related_pin"]: (attributes(g)["timing_type"],
                                            attributes(g)["timing_sense"]) for g in groups}
    print(kinds)
    assert kinds == {"D": ("combinational", "positive_unate"),
                     "GATE": ("rising_edge", "non_unate")}
    assert len(re.findall(r"internal_power \(\)", pin_body(latch_cell, "Q"))) == 2


@pytest.mark.parametrize("pin", ["D", "GATE"])
def test_input_energy_of_the_latch(latch_cell, pin):
    body = pin_body(latch_cell, pin)
    power = re.search(r"internal_power \(\) \{(.*?\n {6}\})", body, re.S).group(1)
    rise = re.search(r'rise_power \(\w+\) \{.*?values \( \\\s*"([^"]*)"', power, re.S)
    fall = re.search(r'fall_power \(\w+\) \{.*?values \( \\\s*"([^"]*)"', power, re.S)
    assert [float(v) for v in rise.group(1).split(",")] == pytest.approx([0.001, 0.001])
    assert [float(v) for v in fall.group(1).split(",")] == pytest.approx([0.002, 0.002])


def test_a_latch_without_its_constraints_is_refused(tmp_path):
    data = result(LATCH)
    data["constraints"] = [c for c in data["constraints"] if c["kind"] != cells.HOLD]
    with pytest.raises(liberty.LibertyError, match="no hold_falling of pin D"):
        write_one(tmp_path, data)


def test_a_latch_without_its_input_energy_is_refused(tmp_path):
    data = result(LATCH)
    del data["pin_power"]["GATE"]
    with pytest.raises(liberty.LibertyError, match="no internal energy of pin GATE"):
        write_one(tmp_path, data)
