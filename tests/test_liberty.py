"""Liberty writer tests"""
import json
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
        table = grid.Table(SLEWS, LOADS, {(s, l): point(s, l) for s in SLEWS for l in LOADS},
                           worst=0.4 if passed else 1.3, passed=passed, refinement_runs=17,
                           worst_at=(55e-12, 2.5e-15), worst_quantity="delay_rise",
                           worst_miss=-1.3e-12, worst_value=10e-12)
        arcs.append(run.arc_record(arc, table))
    pins = {pin: {"rise_capacitance": pin_capacitance, "fall_capacitance": 1.6e-15,
                  "slew": SLEWS[0], "load": LOADS[1]} for pin in cell.inputs}
    leakage = [{"when": "!A", "value": 1.0e-9}, {"when": "A", "value": 2.0e-9}]
    return {"cell": name, "corner": CORNER.name,
            "max_capacitance": {output: 150e-15 for output in cell.outputs},
            "pins": pins, "leakage": leakage, "arcs": arcs, "half_step": None,
            "transients": 40, "refinement_runs": 17 * len(arcs),
            "refinement_budget_per_arc": 600, "seconds": 1.0}


def store(build, data):
    folder = build / CORNER.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{data['cell']}.json").write_text(json.dumps(data))


@pytest.fixture
def written(tmp_path):
    store(tmp_path, result("sky130_fd_sc_hd__inv_1"))
    store(tmp_path, result("sky130_fd_sc_hd__buf_1", passed=False))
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


def test_cell_without_results_is_left_out(written):
    text, left_out = written
    assert "cell (sky130_fd_sc_hd__nand2_1)" not in text
    assert left_out["sky130_fd_sc_hd__nand2_1"] == "not characterised in this build"
    assert "sky130_fd_sc_hd__inv_1" not in left_out


def test_zero_pin_capacitance(tmp_path):
    store(tmp_path, result("sky130_fd_sc_hd__inv_1", pin_capacitance=0.0))
    with pytest.raises(liberty.LibertyError, match="pin A has a capacitance of zero"):
        liberty.write_library(str(tmp_path), CORNER)


def test_non_finite_value_fails(tmp_path):
    data = result("sky130_fd_sc_hd__inv_1")
    data["arcs"][0]["cell_rise"][1][2] = float("nan")
    store(tmp_path, result("sky130_fd_sc_hd__buf_1"))
    path, _ = liberty.write_library(str(tmp_path), CORNER)
    with open(path) as handle:
        before = handle.read()

    # a bad value leaves the last good library in place
    store(tmp_path, data)
    with pytest.raises(liberty.LibertyError, match="nan"):
        liberty.write_library(str(tmp_path), CORNER)
    with open(path) as handle:
        assert handle.read() == before
