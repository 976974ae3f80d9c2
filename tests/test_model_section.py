"""The kit's model section without its legacy discrete models"""
import os

import pytest

from benches import CORNER, in_worker_with, report
from otdrift import kit
from otdrift.spice import Session

LATCH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells",
                     "sky130_fd_sc_hd__dlxtp_1.sp")


def write_library(tmp_path, body):
    path = tmp_path / "models" / "lib.spice"
    path.parent.mkdir()
    path.write_text(body)
    return str(path)


def test_section_keeps_parameters_and_continuous_models(tmp_path):
    path = write_library(tmp_path, "\n".join([
        "* models", ".lib ff", ".include continuous/models_fet.spice", ".endl ff",
        ".lib tt", ".param corner_factor=1", "* a comment",
        ".include continuous/parameters_fet_tt.spice", '.include "continuous/models_fet.spice"',
        ".include corners/tt.spice", ".include rescap/res_typical__cap_typical.spice",
        ".endl tt", ""]))
    text = kit.model_section(path, "tt")
    report(text)
    lines = text.splitlines()[1:]
    folder = os.path.dirname(path)
    assert lines == [".param corner_factor=1",
                     f'.include "{folder}/continuous/parameters_fet_tt.spice"',
                     f'.include "{folder}/continuous/models_fet.spice"']


def test_a_missing_section_fails(tmp_path):
    path = write_library(tmp_path, ".lib tt\n.include continuous/models_fet.spice\n.endl tt\n")
    with pytest.raises(kit.KitError, match="no library section 'nokit'"):
        kit.model_section(path, "nokit")


def test_a_section_without_fet_models_fails(tmp_path):
    path = write_library(tmp_path, ".lib tt\n.include corners/tt.spice\n.endl tt\n")
    with pytest.raises(kit.KitError, match="includes no FET models"):
        kit.model_section(path, "tt")


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(kit.KitError, match="lib.spice"):
        kit.model_section(str(tmp_path / "lib.spice"), "tt")


# the same transient with the whole section and without its legacy models
DECK = """* dlxtp_1 D to Q
{models}
.temp 25
.include "{netlist}"
vvpwr vpwr 0 1.8
xdut d gate 0 0 vpwr vpwr q sky130_fd_sc_hd__dlxtp_1
cq q 0 5f
vd d 0 pwl(0 0 1n 0 1.02n 1.8 3n 1.8 3.02n 0)
vg gate 0 1.8
.end
"""


def delays(workdir, whole):
    models = f'.lib "{kit.model_path()}" {CORNER.process}' if whole else \
        kit.model_section(kit.model_path(), CORNER.process)
    session = Session(workdir, label="models")
    session.load(DECK.format(models=models, netlist=LATCH))
    session.command("tran 1p 5n")
    found = [session.measure(name, f"trig v(d) val=0.9 {edge}=1 targ v(q) val=0.9 {edge}=1",
                             "models") for name, edge in (("rise", "rise"), ("fall", "fall"))]
    session.close()
    return found


def test_section_gives_the_same_delays_as_the_whole_library(tmp_path):
    whole = in_worker_with(delays, str(tmp_path), True)
    section = in_worker_with(delays, str(tmp_path), False)
    report(f"D to Q rise and fall: {whole} with the whole section, {section} without its "
           "legacy models")
    assert section == pytest.approx(whole, rel=1e-9, abs=0)
