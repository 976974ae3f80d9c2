"""OpenSTA's net capacitance at a three-state driver: the driver pin's own
capacitance is added to the port's load, which is why a three-state output's
load index includes it"""
import itertools
import os
import re
import shutil
import subprocess

import pytest

from otdrift import cells, kit
from otdrift.characterise import run
from otdrift.views import liberty
from test_liberty import CORNER, result

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
EBUFN = "sky130_fd_sc_hd__ebufn_1"
Z_CAPACITANCE = 2.345e-15
LOAD = 5e-15
DIGITS = 6


def small_library(path):
    """A library of ebufn_1 alone, through the writer, with a known Z capacitance."""
    header = kit.read_header(CORNER)
    cell = cells.cell(EBUFN)
    data = result(EBUFN)
    data["outputs"] = {"Z": {"capacitance": Z_CAPACITANCE}}
    data["leakage"] = [{"when": run.when_text(tuple(sorted(zip(cell.inputs, levels)))),
                        "value": 1e-9} for levels in itertools.product((0, 1), repeat=2)]
    writer = liberty.Writer(header, "report_net_test", CORNER)
    body = writer.cell(cell, data)
    with open(path, "w") as handle:
        handle.write(writer.text(body, "report_net test library"))
    return header


def number(pattern, text):
    found = re.findall(pattern, text, re.M)
    assert len(found) == 1, f"report_net: {len(found)} matches of {pattern!r}"
    return float(found[0])


def test_report_net_adds_the_driver_pin_capacitance(tmp_path):
    tool = shutil.which("sta")
    assert tool, "OpenSTA (sta) is not on PATH"
    header = small_library(tmp_path / "ebufn.lib")
    unit = header.cap_scale
    verilog = os.path.join(CASES, "ebufn_drive.v")
    script = tmp_path / "report_net.tcl"
    script.write_text("\n".join([
        "read_liberty ebufn.lib",
        "puts otdrift-library-read",
        f"read_verilog {{{verilog}}}",
        "link_design ebufn_drive",
        f"set_load {LOAD / unit:.6g} [get_ports z]",
        "puts otdrift-report",
        f"report_net -digits {DIGITS} z",
        "puts otdrift-done"]) + "\n")
    done = subprocess.run([tool, "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    print(output)
    assert done.returncode == 0, f"sta exited {done.returncode}: {output[-800:]}"
    lines = [line.strip() for line in output.splitlines()]
    assert not [line for line in lines if re.match(r"error", line, re.I)], output
    for marker in ("otdrift-library-read", "otdrift-report", "otdrift-done"):
        assert lines.count(marker) == 1, f"sta did not reach {marker}"

    # warnings of the library itself are test_three_state_units' concern; none may follow
    after = lines[lines.index("otdrift-library-read"):]
    assert not [line for line in after if re.match(r"warning", line, re.I)], output

    report = "\n".join(lines[lines.index("otdrift-report") + 1:lines.index("otdrift-done")])
    assert re.search(r"^Net z$", report, re.M), "report_net names no net z"
    pin_cap = number(r"^Pin capacitance: ([-0-9.e]+)$", report)
    wire_cap = number(r"^Wire capacitance: ([-0-9.e]+)$", report)
    total = number(r"^Total capacitance: ([-0-9.e]+)$", report)
    driver = number(rf"^u_drv/Z tristate \({EBUFN}\) ([-0-9.e]+)$", report)
    port = number(r"^z output port pin ([-0-9.e]+)$", report)
    assert number(r"^Number of drivers: (\d+)$", report) == 1

    load, own = LOAD / unit, Z_CAPACITANCE / unit
    step = 10 ** -DIGITS
    print(f"OpenSTA: pin {pin_cap}, wire {wire_cap}, total {total}, driver pin u_drv/Z "
          f"{driver}, port z {port} (load {load:g}, Z {own:g}, in {unit:g} F)")
    assert driver == pytest.approx(own, rel=0, abs=step)
    assert port == pytest.approx(load, rel=0, abs=step)
    assert wire_cap == 0.0
    assert pin_cap == pytest.approx(load + own, rel=0, abs=step)
    assert total == pytest.approx(load + own, rel=0, abs=step)
    # not the load alone
    assert abs(total - load) > 0.5 * own
