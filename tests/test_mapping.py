"""Mapping check tests"""
import dataclasses
import json
import pathlib
import re

import pytest

from otdrift import cells, kit, mapping
from otdrift.characterise import grid, run
from otdrift.views import liberty

CORNER = kit.corner("tt_025C_1v80")
INV, BUF, NAND = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1",
                  "sky130_fd_sc_hd__nand2_1")
SLEWS = [10e-12, 100e-12]
LOADS = [1e-15, 8e-15]


def synthetic(name):
    cell = cells.cell(name)
    points = {(s, l): {"delay_rise": 20e-12 + 0.2 * s + 2e3 * l, "delay_fall": 18e-12 + 2e3 * l,
                       "transition_rise": 30e-12 + 4e3 * l, "transition_fall": 25e-12 + 3e3 * l,
                       "energy_rise": 3e-15, "energy_fall": 2e-15}
              for s in SLEWS for l in LOADS}
    arcs = []
    for arc in cell.arcs:
        loads = [0.0] if arc.kind == cells.DISABLE else LOADS
        table = grid.Table(SLEWS, loads, {(s, l): points[(s, LOADS[0])] if l == 0.0
                                          else points[(s, l)] for s in SLEWS for l in loads})
        arcs.append(dict(run.arc_record(arc, table),
                         **({"three_state_energy": {"runs": 0}} if arc.three_state else {})))
    return {"cell": name, "corner": CORNER.name, "arcs": arcs,
            "max_capacitance": {output: 150e-15 for output in cell.outputs},
            "pins": {pin: {"rise_capacitance": 1.7e-15, "fall_capacitance": 1.6e-15}
                     for pin in cell.inputs},
            "leakage": [{"when": "!A", "value": 1e-9}, {"when": "A", "value": 2e-9}]}


def write(folder, names):
    """A Liberty from the project's own writer, with synthetic results. A cell
    not named gets a table that missed, which is how a library loses it."""
    results = folder / CORNER.name
    results.mkdir(parents=True)
    for name in cells.CATALOGUE:
        data = synthetic(name)
        if name not in names:
            for arc in data["arcs"]:
                arc["passed"] = False
        (results / f"{name}.json").write_text(json.dumps(data))
    path, _ = liberty.write_library(str(folder), CORNER)
    return path


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("map")
    library = write(folder / "build", [INV, BUF, NAND])
    print(f"mapping {mapping.TOP} onto {library}")
    result = mapping.map_design(library, folder / "run")
    return result, folder


# Mapping and simulation

def test_design_maps_and_agrees(mapped):
    result, folder = mapped
    print("simulating the mapped netlist against its RTL")
    vectors, mismatches = mapping.simulate(result, folder / "run")
    assert result.cells == {INV: 1, BUF: 1, NAND: 1}
    assert vectors == 2 ** 3
    assert mismatches == []


def test_damaged_netlist_fails(mapped, tmp_path):
    result, _ = mapped
    text = pathlib.Path(result.netlist).read_text()

    # Move one nand2 input from data to mode
    instance = re.search(rf"{NAND} \w+ \((.*?)\);", text, re.S)
    assert instance and re.search(r"\.[AB]\(data\)", instance[1])
    damaged = text.replace(instance[1], instance[1].replace("(data)", "(mode)"))
    netlist = tmp_path / "damaged.v"
    netlist.write_text(damaged)

    print("simulating the damaged netlist")
    vectors, mismatches = mapping.simulate(dataclasses.replace(result, netlist=str(netlist)),
                                           tmp_path)
    assert vectors == 8

    # Only data_gated_n moves, when enable_n is low and data differs from mode
    assert [(m.vector, m.rtl, m.mapped) for m in mismatches] == [(1, "111", "011"),
                                                                 (4, "010", "110")]
    report = mapping.Report(result.library, result.cells, vectors, mismatches)
    assert not report.passed
    assert mismatches[1].text() == "vector 4 (inputs 100): RTL gives 010, mapped netlist gives 110"


def test_broken_netlist_fails_to_compile(mapped, tmp_path):
    result, _ = mapped
    netlist = tmp_path / "broken.v"
    text = pathlib.Path(result.netlist).read_text()
    netlist.write_text(text.replace(NAND, "sky130_fd_sc_hd__nand9_1"))
    print("compiling a netlist with an unknown cell")
    with pytest.raises(mapping.MappingError, match="iverilog exited with"):
        mapping.simulate(dataclasses.replace(result, netlist=str(netlist)), tmp_path)


def test_run_check_passes_and_prints_table(mapped, capsys):
    result, folder = mapped
    print("running the whole check")
    assert mapping.run_check([result.library], str(folder / "check")) == 0
    out = capsys.readouterr().out
    assert re.search(r"buf_1 1, inv_1 1, nand2_1 1\s+8\s+0\s+pass", out)
    assert "1 of 1 libraries pass" in out


# Failures

def test_missing_library_fails(tmp_path, capsys):
    absent = tmp_path / "absent.lib"
    with pytest.raises(mapping.MappingError, match=r"absent\.lib: no such library file"):
        mapping.map_and_simulate(absent, tmp_path / "run")
    assert mapping.run_check([str(absent)], str(tmp_path)) == 1
    assert re.search(r"absent\.lib\s+-\s+-\s+-\s+FAIL", capsys.readouterr().out)


def test_no_library_fails(tmp_path):
    assert mapping.run_check([], str(tmp_path)) == 1


def test_missing_yosys_fails(tmp_path, monkeypatch):
    library = write(tmp_path / "build", [INV, BUF, NAND])
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(mapping.MappingError, match=r"\.lib: yosys is not on PATH"):
        mapping.map_and_simulate(library, tmp_path / "run")


def test_library_without_inverter_fails(tmp_path, capsys):
    library = write(tmp_path / "build", [NAND, BUF])
    assert "cell (sky130_fd_sc_hd__inv_1)" not in pathlib.Path(library).read_text()
    print(f"mapping {mapping.TOP} onto {library}, which has no inverter")
    with pytest.raises(mapping.MappingError, match=re.escape(library)):
        mapping.map_and_simulate(library, tmp_path / "run")
    assert mapping.run_check([library], str(tmp_path / "check")) == 1


@pytest.mark.parametrize("cells_used, message", [
    ({INV: 1, BUF: 1, NAND: 2, "$_AND_": 1}, r"not in the library: \$_AND_"),
    ({INV: 1, NAND: 1}, "holds no sky130_fd_sc_hd__buf_1"),
    ({}, "holds no sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1"),
])
def test_cell_check(cells_used, message):
    with pytest.raises(mapping.MappingError, match=message):
        mapping.check_cells(cells_used, {INV, BUF, NAND}, "some.lib")


# Testbench printout

GOOD = "\n".join(f"vector {v} {v:02b} {(v + 1) % 4:02b} {(v + 1) % 4:02b}" for v in range(4))


def parse(text):
    return mapping.parse_printout(text, 2, 2, "some.lib")


def test_printout_parses():
    assert parse(GOOD + "\ndone 4\n") == (4, [])


def test_printout_mismatch_and_unknown():
    text = GOOD.replace("vector 2 10 11 11", "vector 2 10 11 10").replace(
        "vector 3 11 00 00", "vector 3 11 0x 0x")
    vectors, mismatches = parse(text + "\ndone 4")
    assert vectors == 4
    assert [m.vector for m in mismatches] == [2, 3]


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("vector 1 01", "vector 1 0?"), "can't be parsed, line 2"),
    (GOOD.replace("vector 2 10 11 11", "vector 2 10 11 11 junk"), "can't be parsed, line 3"),
    (GOOD + "\n\ndone 4", "can't be parsed, line 5"),
    (GOOD + "\nVCD info: dumpfile\ndone 4", "can't be parsed"),
    ("\n".join(GOOD.splitlines()[:3]) + "\ndone 3", "incomplete, 3 of 4 vectors"),
    ("done 4", "incomplete, 0 of 4 vectors"),
    ("", "incomplete, 0 of 4 vectors"),
    (GOOD, "without its last line 'done 4'"),
    (GOOD + "\ndone 5", "without its last line 'done 4'"),
    (GOOD + "\ndone 4\nvector 4 00 00 00", "goes on after its last line, at line 6"),
    (GOOD.replace("vector 1 01", "vector 1 10"), "out of order at line 2"),
    (GOOD.replace("vector 2", "vector 1"), "out of order at line 3"),
    (GOOD.replace("vector 1 01 10 10", "vector 1 01 1 1"), "can't be parsed, line 2"),
])
def test_bad_printout_fails(text, message):
    with pytest.raises(mapping.MappingError, match=re.escape(message)) as error:
        parse(text)
    assert str(error.value).startswith("some.lib: testbench printout ")
