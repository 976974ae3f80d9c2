"""Build jobs"""
import json

import pytest

from otdrift import build, cli, kit


def test_failed_job_keeps_the_old_result(tmp_path):
    old = tmp_path / "nokit" / "sky130_fd_sc_hd__inv_1.json"
    old.parent.mkdir()
    old.write_text(json.dumps({"cell": "sky130_fd_sc_hd__inv_1", "arcs": []}))
    before = old.read_text()
    outcome = build.characterise(("sky130_fd_sc_hd__inv_1", "nokit", str(tmp_path)))
    assert not outcome["ok"]
    assert "unknown corner 'nokit'" in outcome["error"]
    assert old.read_text() == before


def test_command_line_refuses_unknown_names(tmp_path, capsys):
    assert cli.main(["build", "--corner", "nokit", "--build", str(tmp_path)]) == 2
    assert "unknown corner 'nokit'" in capsys.readouterr().err
    assert cli.main(["build", "--cell", "sky130_fd_sc_hd__nor9_1", "--build", str(tmp_path)]) == 2
    assert "unknown cell" in capsys.readouterr().err


def test_losing_the_inverter_fails_the_build():
    corner = kit.corner("tt_025C_1v80")
    assert build.essential_losses(corner, [("sky130_fd_sc_hd__buf_1", "missed")]) == []
    (message,) = build.essential_losses(corner, [("sky130_fd_sc_hd__buf_1", "missed"),
                                                 ("sky130_fd_sc_hd__inv_1", "missed")])
    assert "otdrift_fresh_tt_025C_1v80 has no sky130_fd_sc_hd__inv_1" in message


def job(cell, corner="tt_025C_1v80", transients=100, runs=10, ok=True):
    return {"cell": f"sky130_fd_sc_hd__{cell}", "corner": corner, "ok": ok,
            "states": [{"corner": corner, "transients": transients, "refinement_runs": runs}]}


@pytest.mark.parametrize("order", [1, -1])
def test_corner_counts_add_cells_of_each_corner(order):
    from otdrift import cells
    from otdrift.characterise.run import worst_case_transients

    inv, nand = cells.cell("sky130_fd_sc_hd__inv_1"), cells.cell("sky130_fd_sc_hd__nand2_1")
    results = [job("inv_1", transients=930, runs=400), job("nand2_1", transients=1409, runs=606),
               job("inv_1", corner="other", transients=7, runs=3),
               job("buf_1", transients=256, runs=46, ok=False)][::order]
    counts = build.corner_counts(results)
    assert counts["tt_025C_1v80"] == {
        "cells": 2, "transients": 2339, "refinement_runs": 1006,
        "refinement_ceiling": inv.refinement_runs + 2 * nand.refinement_runs,
        "worst_case": worst_case_transients(inv) + worst_case_transients(nand)}
    assert counts["other"]["transients"] == 7


def test_corner_counts_need_the_figures():
    with pytest.raises(KeyError):
        build.corner_counts([{"cell": "sky130_fd_sc_hd__inv_1", "corner": "tt_025C_1v80",
                              "ok": True, "states": [{"corner": "tt_025C_1v80",
                                                      "transients": 5}]}])


def test_corner_counts_of_a_pair():
    results = [{"cell": "sky130_fd_sc_hd__inv_1", "corner": "tt_025C_1v80", "ok": True,
                "states": [{"corner": "tt_025C_1v80", "transients": 900, "refinement_runs": 40},
                           {"corner": "aged10y_tt_025C_1v80", "transients": 930,
                            "refinement_runs": 40}]}]
    counts = build.corner_counts(results)
    assert counts["tt_025C_1v80"]["transients"] == 900
    assert counts["aged10y_tt_025C_1v80"]["transients"] == 930


@pytest.mark.parametrize("name", ["tt_025C_1v80", "aged10y_tt_025C_1v80"])
def test_either_corner_names_the_pair(name):
    fresh, aged = kit.pair(kit.corner(name))
    assert (fresh.name, aged.name) == ("tt_025C_1v80", "aged10y_tt_025C_1v80")
    assert (fresh.aged, aged.aged) == (False, True)
    assert aged.library == "otdrift_aged10y_tt_025C_1v80"


# the gate sources that a cell job reads
def test_shifts_are_read_by_device(tmp_path):
    path = tmp_path / "stress.json"
    path.write_text(json.dumps({"devices": [{"device": "XMPA", "shift_v": 0.05},
                                            {"device": "XMPB", "shift_v": 0.03}]}))
    assert build.read_shifts(str(path)) == {"XMPA": 0.05, "XMPB": 0.03}


@pytest.mark.parametrize("text, message", [
    (None, "the ageing analysis did not run"),
    ("{not json", "not the stress figures of a cell"),
    ('{"devices": [{"device": "XMPA"}]}', "not the stress figures of a cell"),
])
def test_missing_or_garbled_shifts_are_refused(tmp_path, text, message):
    path = tmp_path / "stress.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(kit.KitError, match=message):
        build.read_shifts(str(path))


def test_cell_job_without_its_ageing_analysis_fails(tmp_path):
    outcome = build.characterise(("sky130_fd_sc_hd__inv_1", "tt_025C_1v80", str(tmp_path)))
    assert not outcome["ok"]
    assert "the ageing analysis did not run" in outcome["error"]
    assert not (tmp_path / "tt_025C_1v80").exists()


def test_scan_refuses_the_aged_corner(tmp_path, capsys):
    assert cli.main(["scan", "--cell", "sky130_fd_sc_hd__inv_1", "--corner",
                     "aged10y_tt_025C_1v80", "--build", str(tmp_path)]) == 2
    assert "takes a fresh corner, not aged10y_tt_025C_1v80" in capsys.readouterr().err


def test_costliest_cells_start_first():
    names = [f"sky130_fd_sc_hd__{name}" for name in
             ("inv_1", "buf_1", "nand2_1", "buf_2", "buf_4", "buf_8", "ebufn_1", "mux2_1")]
    for given in (names, names[::-1]):
        order = [name.removeprefix("sky130_fd_sc_hd__") for name in build.job_order(given)]
        report_order = ", ".join(order)
        print(f"job order: {report_order}", flush=True)
        assert order[:3] == ["mux2_1", "ebufn_1", "nand2_1"]
        assert order.index("nand2_1") < order.index("buf_8") < order.index("inv_1")


@pytest.mark.parametrize("job", ["characterise", "analyse"])
def test_a_crash_leaves_its_traceback_in_the_run_folder(tmp_path, monkeypatch, job):
    def crash(corner):
        raise RuntimeError("planted crash")

    monkeypatch.setattr(build.kit, "pair", crash)
    if job == "characterise":
        outcome = build.characterise(("sky130_fd_sc_hd__inv_1", "tt_025C_1v80", str(tmp_path)))
    else:
        outcome = build.analyse((("sky130_fd_sc_hd__inv_1",), "tt_025C_1v80", str(tmp_path)))
    assert not outcome["ok"]
    assert outcome["error"].startswith("RuntimeError: planted crash (traceback in ")
    trace = outcome["error"].split("(traceback in ")[1].rstrip(")")
    with open(trace) as handle:
        assert "planted crash" in handle.read()
