"""Aged cell netlists"""
import functools
import math
import re

import pytest

import fault_reference as reference
from benches import in_worker, report
from benches import variant as cell_variant
from otdrift import cells, kit
from otdrift.ageing import model as bti
from otdrift.ageing import netlist, stress
from otdrift.spice import Session

NAND2 = "sky130_fd_sc_hd__nand2_1"

# a copy of a catalogue cell with one piece of its netlist replaced, nand2_1 unless named
variant = functools.partial(cell_variant, name=NAND2)
BUF1 = "sky130_fd_sc_hd__buf_1"
SHIFT = 0.05

# An ideal source holds its value to the solver's rounding.
SOURCE_LIMIT_V = 1e-9


def nand2_text():
    with open(cells.cell(NAND2).netlist) as handle:
        return handle.read()


def refused(cell, shifts, *words):
    with pytest.raises(bti.AgeingError) as caught:
        netlist.aged_text(cell, shifts)
    message = str(caught.value)
    report(f"{shifts}: {message}")
    assert cell.netlist in message
    for word in words:
        assert word in message, f"{word!r} not in {message!r}"


# sources in the aged text
def test_nand2_lines():
    cell = cells.cell(NAND2)
    text = netlist.aged_text(cell, {"XMPA": 0.05837, "XMPB": 0.04})
    report(text)
    lines = text.splitlines()
    at = lines.index("XMPA Y A_bti_xmpa VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15")
    assert lines[at + 1] == "VBTI_XMPA A_bti_xmpa A 0.05837"
    at = lines.index("XMPB Y B_bti_xmpb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15")
    assert lines[at + 1] == "VBTI_XMPB B_bti_xmpb B 0.04"

    # every other line as it was
    kept = [line for line in lines if not line.startswith(("XMP", "VBTI"))]
    assert kept == [line for line in nand2_text().splitlines() if not line.startswith("XMP")]
    cells.check_netlist(cell, text)


@pytest.mark.parametrize("name", list(cells.CATALOGUE))
def test_every_pfet_gets_one_source(name):
    cell = cells.cell(name)
    devices = stress.pfets(cell)
    shifts = {device.name: 0.01 * (index + 1) for index, device in enumerate(devices)}
    text = netlist.aged_text(cell, shifts)
    cells.check_netlist(cell, text)
    found = reference.gate_sources(text, "aged.sp")
    report(f"{name}: " + ", ".join(f"{device} {sign}{volts:g}" for device, sign, volts in found))
    assert sorted(device for device, _, _ in found) == sorted(device.name for device in devices)
    for device, sign, volts in found:
        assert (sign, volts) == ("+", pytest.approx(shifts[device], rel=1e-12, abs=0))
    assert len(re.findall(r"^VBTI_", text, re.M)) == len(devices)


def test_parallel_devices_keep_their_count():
    cell = cells.cell("sky130_fd_sc_hd__buf_8")
    text = netlist.aged_text(cell, {"XMP0": 0.03, "XMP1": SHIFT})
    report(text)
    lines = text.splitlines()
    at = lines.index("XMP1 X an_bti_xmp1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=8")
    assert lines[at + 1] == "VBTI_XMP1 an_bti_xmp1 an 0.05"
    assert "XMP0 an A_bti_xmp0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 m=4" in lines


def test_zero_shift_passes():
    text = netlist.aged_text(cells.cell(NAND2), {"XMPA": 0.0, "XMPB": 0.0})
    assert reference.gate_sources(text, "aged.sp") == [("XMPA", "+", 0.0), ("XMPB", "+", 0.0)]


def test_missing_device_fails():
    refused(cells.cell(NAND2), {"XMPA": SHIFT}, "no shift for the pFET XMPB")


def test_extra_device_fails():
    refused(cells.cell(NAND2), {"XMPA": SHIFT, "XMPB": SHIFT, "XMPC": SHIFT},
            "a shift for XMPC, which is no pFET")


def test_shift_for_an_nfet_fails():
    refused(cells.cell(NAND2), {"XMPA": SHIFT, "XMPB": SHIFT, "XMNA": SHIFT},
            "a shift for XMNA, which is no pFET")


@pytest.mark.parametrize("value", [-1e-12, -SHIFT, math.nan, math.inf, "0.05", None, True])
def test_bad_shift_fails(value):
    refused(cells.cell(NAND2), {"XMPA": SHIFT, "XMPB": value},
            f"the shift of XMPB is {value!r}")


def test_new_names_miss_existing_ones(tmp_path):
    cell = variant(tmp_path, ".ends", "r_probe a_BTI_xmpa VGND 1g\nVBTI_XMPA probe VGND 0\n.ends")
    text = netlist.aged_text(cell, {"XMPA": SHIFT, "XMPB": SHIFT})
    report(text)
    assert "XMPA Y A_bti_xmpa_2 VPWR VPB" in text
    assert "VBTI_XMPA_2 A_bti_xmpa_2 A 0.05" in text
    cells.check_netlist(cell, text)
    assert reference.gate_sources(text, "aged.sp") == [("XMPA", "+", SHIFT), ("XMPB", "+", SHIFT)]


def test_continued_device_line(tmp_path):
    cell = variant(tmp_path, "XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15",
                   "XMPB Y B VPWR VPB\n+ sky130_fd_pr__pfet_01v8_hvt w = 1.0\n+ l=0.15")
    text = netlist.aged_text(cell, {"XMPA": SHIFT, "XMPB": SHIFT})
    report(text)
    assert "XMPB Y B_bti_xmpb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15" in text
    assert not re.search(r"^\+", text, re.M)
    cells.check_netlist(cell, text)


# the sources read back by the fault check's own parser
def test_fresh_netlist_has_no_sources():
    assert reference.gate_sources(nand2_text(), "fresh.sp") == []


@pytest.mark.parametrize("source, sign, volts", [
    ("VX A_pin A 0.03", "+", 0.03),
    ("VX A A_pin 0.03", "-", 0.03),
    ("VX A_pin A dc 30m", "+", 0.03),
])
def test_source_on_an_nfet(source, sign, volts):
    text = nand2_text().replace("XMNA Y A nb", "XMNA Y A_pin nb").replace(
        ".ends", source + "\n.ends")
    found = reference.gate_sources(text, "case.sp")
    report(f"{source}: {found}")
    assert found == [("XMNA", sign, pytest.approx(volts, rel=1e-12, abs=0))]


def test_a_shared_net_is_no_pin():
    # the source's minus end sits on an, which XMN1 shares with the drains of XMN0 and XMP0
    text = netlist.aged_text(cells.cell(BUF1), {"XMP0": SHIFT, "XMP1": SHIFT})
    assert [device for device, _, _ in reference.gate_sources(text, "aged.sp")] == \
        ["XMP0", "XMP1"]


# one operating point of the aged cell
def aged_operating_point(workdir):
    cell = cells.cell(NAND2)
    text = netlist.aged_text(cell, {"XMPA": SHIFT, "XMPB": SHIFT})
    session = Session(workdir, label="aged nand2_1")
    session.load(f"""* aged {NAND2}
.lib "{kit.model_path()}" tt
.temp 25
{text}
vvpwr vpwr 0 1.8
va a 0 0
vb b 0 1.8
x1 a b 0 0 vpwr vpwr y {NAND2}
.end
""")
    session.op("aged nand2_1")
    levels = {name: session.vector(name)[0]
              for name in ("a", "b", "x1.a_bti_xmpa", "x1.b_bti_xmpb", "y")}
    session.close()
    return levels


def test_aged_gate_sits_above_its_net(tmp_path):
    levels = in_worker(aged_operating_point, tmp_path)
    for pin, net in (("x1.a_bti_xmpa", "a"), ("x1.b_bti_xmpb", "b")):
        rise = levels[pin] - levels[net]
        report(f"aged nand2_1: V({pin}) - V({net}) = {rise * 1e3:.6f} mV")
        assert abs(rise - SHIFT) <= SOURCE_LIMIT_V
    assert levels["y"] > 1.7
