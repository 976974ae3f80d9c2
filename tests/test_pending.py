"""Open list rows"""
import pytest

from otdrift import cli, pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return str(path)


def test_rows_and_comments(tmp_path):
    path = write(tmp_path, "# heading\n\notdrift:liberty:inv/specify   no specify yet\n"
                           "plan:sdf  not written\n")
    assert pending.read(path) == [("otdrift:liberty:inv/specify", "no specify yet"),
                                  ("plan:sdf", "not written")]


@pytest.mark.parametrize("key", [
    "otdrift:arcs", "otdrift:arcs:sky130_fd_sc_hd__inv_1/tt_025C_1v80/delay/A-Y/rise",
    "otdrift:reference", "otdrift:reference:tt_025C_1v80/plain", "otdrift-x:arcs:*",
    "timed:io_macro/pad_out", "plan:timed-paths", "cells:arcs_of_mux",
    "otdrift:liberty:sky130_fd_sc_hd__inv_1/arcs", "review:kit-median",
    "plan:unseen_points", "review:Reference-grid", "aged:paths/pad_oe", "plan:timedpaths",
    "plan:TimedPaths", "plan:kit-medians", "plan:kitmedian", "plan:io-macro-timing",
    "plan:offgrid-points", "plan:off-grid-points",
])
def test_accuracy_rows_are_refused(tmp_path, key):
    path = write(tmp_path, f"plan:sdf  not written\n{key}  a miss\n")
    assert pending.accuracy_rows(pending.read(path)) == [(key, "a miss")]
    assert cli.main(["pending", path]) == 1


@pytest.mark.parametrize("key", [
    "otdrift:liberty:aged10y_tt_025C_1v80/present", "cells:sky130_fd_sc_hd__mux2_1",
    "review:settle-all-outputs", "review:shared-aged-grid", "plan:sdf", "faults:shift_sign",
    "otdrift:liberty:sky130_fd_sc_hd__inv_1/specify", "plan:corners-ss-ff",
])
def test_other_rows_pass(tmp_path, key):
    path = write(tmp_path, f"{key}  not built yet\n")
    assert pending.accuracy_rows(pending.read(path)) == []
    assert cli.main(["pending", path]) == 0


@pytest.mark.parametrize("text", ["otdrift:arcs\n", "no_colon_key  reason\n",
                                  "   :  \n"])
def test_garbled_rows_fail(tmp_path, text):
    with pytest.raises(pending.PendingError):
        pending.read(write(tmp_path, text))
    assert cli.main(["pending", write(tmp_path, text)]) == 2


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.read(str(tmp_path / "absent"))


# a fault of signoff itself, with the project's own check standing in
def tool_case(tmp_path, reason, make=("tests/test_own.py",)):
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    for name in make:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text("# own check\n")
    path = root / "signoff" / "pending"
    path.write_text(f"plan:sdf  not written\notdrift:arcs:cell/tt/delay/A-Z/*  {reason}\n")
    return str(path), str(root)


def test_tool_row_with_its_own_check_passes(tmp_path):
    path, root = tool_case(tmp_path, "tool: the deck loads the index; own check: "
                                     "tests/test_own.py stands in")
    assert pending.accuracy_rows(pending.read(path), root) == []
    assert pending.stands_in(pending.read(path)[1][1], root) == "tests/test_own.py"
    assert cli.main(["pending", path]) == 0


@pytest.mark.parametrize("reason", [
    "tool: the deck loads the index; own check: tests/test_absent.py stands in",
    "tool: the deck loads the index, and nothing stands in",
    "the deck loads the index (tool:); own check: tests/test_own.py",
    "Tool: the deck loads the index; own check: tests/test_own.py",
    "tool: own check:",
])
def test_tool_row_without_a_standing_check_is_refused(tmp_path, reason):
    path, root = tool_case(tmp_path, reason)
    assert len(pending.accuracy_rows(pending.read(path), root)) == 1
    assert cli.main(["pending", path]) == 1
