"""Build and signoff figures"""
import json
import os

import pytest

from otdrift import report


def arcs_report(items):
    return {"checks": {"arcs": {"items": items}}, "figures": {}, "verdict": "OPEN"}


def delay_item(cell, table_ps, ngspice_ps):
    return {"name": f"{cell}/tt_025C_1v80/delay/A-Y/rise", "table_ps": table_ps,
            "ngspice_ps": [ngspice_ps]}


def test_worst_arc_error_in_both_orders():
    small = delay_item("inv", 100.0, 99.0)
    large = delay_item("inv", 100.0, 96.0)
    for items in ([small, large], [large, small]):
        pct, ps, _ = report.arc_errors(arcs_report(items))["inv"]
        assert pct == pytest.approx(100 * 4 / 96, rel=1e-6, abs=0)
        assert ps == pytest.approx(4.0, rel=1e-6, abs=0)


def test_error_against_the_nearest_state():
    # an arc with side states lists its fastest and its slowest state
    for values in ([80.0, 101.0], [101.0, 80.0]):
        item = {"name": "mux/tt_025C_1v80/delay/A0-X@!S/fall", "table_ps": 100.0,
                "ngspice_ps": values}
        pct, ps, _ = report.arc_errors(arcs_report([item]))["mux"]
        assert ps == pytest.approx(1.0, rel=1e-6, abs=0)
        assert pct == pytest.approx(100 / 101, rel=1e-6, abs=0)


def test_item_without_ngspice_values_fails():
    item = {"name": "inv/tt_025C_1v80/delay/A-Y/rise", "table_ps": 10.0, "ngspice_ps": []}
    with pytest.raises(report.ReportError, match="no ngspice value"):
        report.arc_errors(arcs_report([item]))


def test_items_without_tables_are_passed_over():
    items = [{"name": "inv/tt_025C_1v80/leakage/A", "text": "..."}, delay_item("inv", 10, 10)]
    assert report.arc_errors(arcs_report(items))["inv"][0] == 0


def test_report_without_arcs_fails():
    with pytest.raises(report.ReportError):
        report.arc_errors({"checks": {}})


def test_kit_medians(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                    "inv,A-Y,combinational,cell_rise,0 0,110,100\n"
                    "inv,A-Y,combinational,cell_rise,0 1,90,100\n"
                    "inv,A-Y,combinational,cell_rise,0 2,130,100\n"
                    "latch,D-Q,combinational,cell_fall,0 0,95,100\n"
                    "latch,GATE-D,setup_falling,rise_constraint,0 0,150,100\n"
                    "latch,GATE-D,hold_falling,rise_constraint,0 0,160,100\n")
    medians = report.kit_medians(str(path))
    assert medians["inv"] == pytest.approx(10.0, rel=1e-6, abs=0)

    # setup, hold and pulse width are no delay or slew
    assert medians["latch"] == pytest.approx(5.0, rel=1e-6, abs=0)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(report.ReportError):
        report.kit_medians(str(tmp_path / "absent.csv"))
    empty = tmp_path / "empty.csv"
    empty.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n")
    with pytest.raises(report.ReportError):
        report.kit_medians(str(empty))
    garbled = tmp_path / "build" / "signoff" / "otdrift"
    garbled.mkdir(parents=True)
    (garbled / "report.json").write_text("{not json")
    with pytest.raises(report.ReportError):
        report.summary(str(tmp_path / "build"), "tt_025C_1v80")
    with pytest.raises(report.ReportError):
        report.summary(str(tmp_path / "nothing"), "tt_025C_1v80")


def test_summary_table(tmp_path):
    folder = tmp_path / "signoff" / "otdrift"
    (folder / "models").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(
        {**arcs_report([delay_item("inv", 50.0, 49.0)]),
         "figures": {"kit_median_error_tt_025C_1v80_plain_pct": 8.5}}))
    (folder / "models" / "reference.tt_025C_1v80.csv").write_text(
        "cell,arc,timing_type,table,index,own_ps,kit_ps\ninv,A-Y,combinational,cell_rise,0 0,105,100\n")
    (tmp_path / "tt_025C_1v80").mkdir()
    (tmp_path / "tt_025C_1v80" / "inv.json").write_text(
        json.dumps({"cell": "inv", "seconds": 12.0, "transients": 300}))
    text = report.summary(str(tmp_path), "tt_025C_1v80")
    assert "| inv | 5.0% | 2.04% (1.00 ps) | 12 s | 300 |" in text
    assert "8.50%" in text


# aged to fresh ratios at the named point
def ratio_result(cell, corner, scale):
    from otdrift.characterise.grid import geometric

    slews = geometric(10e-12, 1.5e-9, 7)
    loads = geometric(0.5e-15, 100e-15, 7)
    # an inserted slew and load must not move the named point
    slews = sorted(slews + [0.5 * (slews[3] + slews[4])])
    loads = sorted(loads + [0.5 * (loads[1] + loads[2])])
    table = [[scale * (1 + i) * (10 + j) * 1e-12 for j in range(len(loads))]
             for i in range(len(slews))]
    fall = [[2 * value for value in row] for row in table]
    return {"cell": cell, "corner": corner, "arcs": [
        {"related": "A", "output": "Y", "when": "", "kind": "combinational", "slews": slews,
         "loads": loads, "cell_rise": table, "cell_fall": fall}]}


def write_pair(tmp_path, fresh, aged):
    for data in (fresh, aged):
        folder = tmp_path / data["corner"]
        folder.mkdir(exist_ok=True)
        (folder / f"{data['cell']}.json").write_text(json.dumps(data))


def test_ratio_at_the_named_point(tmp_path):
    from otdrift.characterise.grid import geometric

    slews = geometric(10e-12, 1.5e-9, 7)
    write_pair(tmp_path, ratio_result("inv", "fresh", 1.0), ratio_result("inv", "aged", 1.1))
    ((cell, arc, slew, load, values),) = report.ageing_ratios(str(tmp_path), "fresh", "aged",
                                                              slews)
    assert (cell, arc) == ("inv", "A->Y")
    assert slew == pytest.approx(122.47e-12, rel=1e-4)
    assert load == pytest.approx(geometric(0.5e-15, 100e-15, 7)[2], rel=1e-9)
    # the named point sits at row 3 and column 3 of the refined table (one load inserted below it)
    assert values["cell_rise"] == pytest.approx((4 * 13e-12, 1.1 * 4 * 13e-12), rel=1e-9)
    assert values["cell_fall"] == pytest.approx((8 * 13e-12, 1.1 * 8 * 13e-12), rel=1e-9)
    assert "| 1.100 |" in report.ratio_table(
        report.ageing_ratios(str(tmp_path), "fresh", "aged", slews))


def test_ratio_needs_the_same_grid_and_both_results(tmp_path):
    from otdrift.characterise.grid import geometric

    slews = geometric(10e-12, 1.5e-9, 7)
    aged = ratio_result("inv", "aged", 1.1)
    aged["arcs"][0]["loads"] = [load * 1.01 for load in aged["arcs"][0]["loads"]]
    write_pair(tmp_path, ratio_result("inv", "fresh", 1.0), aged)
    with pytest.raises(report.ReportError, match="another grid when aged"):
        report.ageing_ratios(str(tmp_path), "fresh", "aged", slews)
    (tmp_path / "aged" / "inv.json").unlink()
    with pytest.raises(report.ReportError, match="not found"):
        report.ageing_ratios(str(tmp_path), "fresh", "aged", slews)


def test_named_point_off_the_grid_fails():
    from otdrift.characterise.grid import geometric

    arc = {"slews": [1e-12, 2e-12], "loads": [1e-15, 2e-15]}
    with pytest.raises(report.ReportError, match="no grid entry"):
        report.named_point(arc, geometric(10e-12, 1.5e-9, 7))


def test_arc_errors_of_one_corner():
    fresh = delay_item("inv", 100.0, 99.0)
    aged = dict(delay_item("inv", 100.0, 90.0), name="inv/aged/delay/A-Y/rise")
    for items in ([fresh, aged], [aged, fresh]):
        assert report.arc_errors(arcs_report(items), "tt_025C_1v80")["inv"][1] == \
            pytest.approx(1.0, rel=1e-9)
        assert report.arc_errors(arcs_report(items), "aged")["inv"][1] == \
            pytest.approx(10.0, rel=1e-9)


def test_stress_figures_are_not_results(tmp_path):
    write_pair(tmp_path, ratio_result("inv", "fresh", 1.0), ratio_result("inv", "aged", 1.1))
    (tmp_path / "aged" / "inv.stress.json").write_text("{}")
    assert [os.path.basename(p) for p in report.result_files(str(tmp_path), "aged")] == \
        ["inv.json"]
