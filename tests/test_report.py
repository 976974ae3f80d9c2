"""Build and signoff figures"""
import json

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
                    "inv,A-Y,combinational,cell_rise,0 2,130,100\n")
    assert report.kit_medians(str(path))["inv"] == pytest.approx(10.0, rel=1e-6, abs=0)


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
