"""Build jobs"""
import json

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
    assert cli.main(["build", "--corner", "aged10y_tt_025C_1v80", "--build", str(tmp_path)]) == 2
    assert "not built in this release" in capsys.readouterr().err


def test_losing_the_inverter_fails_the_build():
    corner = kit.corner("tt_025C_1v80")
    assert build.essential_losses(corner, [("sky130_fd_sc_hd__buf_1", "missed")]) == []
    (message,) = build.essential_losses(corner, [("sky130_fd_sc_hd__buf_1", "missed"),
                                                 ("sky130_fd_sc_hd__inv_1", "missed")])
    assert "otdrift_fresh_tt_025C_1v80 has no sky130_fd_sc_hd__inv_1" in message
