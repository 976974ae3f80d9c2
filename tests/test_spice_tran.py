"""Session: transients that ngspice stops, and its version"""
import math

import pytest

from otdrift import spice

TOO_SMALL = "doAnalyses: TRAN:  Timestep too small; time = 2.55e-09, timestep = 1e-24"


def stub(failures, message=TOO_SMALL):
    """A session whose first transients fail with the given message."""
    session = object.__new__(spice.Session)
    session.label = "stub"
    session.transients = 0
    session.finer_runs = []
    session.commands = []

    def command(text):
        session.commands.append(text)
        trans = [c for c in session.commands if c.startswith("tran")]
        if text.startswith("tran") and len(trans) <= failures:
            raise spice.SpiceError(f"stub: '{text}' failed: stderr {message}")
        return []
    session.command = command
    session.destroy_plots = lambda: session.commands.append("destroy all")
    return session


def trans(session):
    return [c for c in session.commands if c.startswith("tran")]


def test_transient_that_runs_keeps_its_step():
    session = stub(0)
    assert session.tran(0.8e-12, 1e-9, "point") == 0.8e-12
    assert trans(session) == ["tran 8e-13 1e-09 0 8e-13"]
    assert session.transients == 1 and session.finer_runs == []


def test_timestep_too_small_runs_one_rung_finer():
    session = stub(1)
    ran = session.tran(0.8e-12, 1e-9, "point")
    assert ran == pytest.approx(0.8e-12 / math.sqrt(2), rel=1e-12, abs=0)
    assert trans(session) == ["tran 8e-13 1e-09 0 8e-13", "tran 5.65685e-13 1e-09 0 5.65685e-13"]
    assert session.commands[1] == "destroy all"
    assert session.transients == 2
    assert session.finer_runs == ["point: 8e-13 s"]


def test_longest_step_of_a_tail_run_is_made_finer_too():
    session = stub(1)
    ran = session.tran(1e-12, 1e-3, "tail", longest=2.5e-9)
    assert ran == pytest.approx(1e-12 / math.sqrt(2), rel=1e-12, abs=0)
    assert trans(session)[1] == "tran 7.07107e-13 0.001 0 1.76777e-09"


def test_finer_tries_are_two():
    assert spice.FINER_TRIES == 2


def test_last_finer_try_runs():
    session = stub(spice.FINER_TRIES)
    ran = session.tran(0.8e-12, 1e-9, "point")
    assert ran == pytest.approx(0.8e-12 / math.sqrt(2) ** spice.FINER_TRIES, rel=1e-12, abs=0)
    assert len(session.finer_runs) == spice.FINER_TRIES


def test_one_failure_past_the_finer_tries_fails_with_the_point_named():
    session = stub(spice.FINER_TRIES + 1)
    with pytest.raises(spice.SpiceError, match="point: transient failed: .*Timestep too small"):
        session.tran(0.8e-12, 1e-9, "point")
    assert len(trans(session)) == spice.FINER_TRIES + 1
    assert session.transients == spice.FINER_TRIES


def test_other_errors_are_not_run_again():
    session = stub(1, message="doAnalyses: singular matrix: check node p_a")
    with pytest.raises(spice.SpiceError, match="singular matrix"):
        session.tran(0.8e-12, 1e-9, "point")
    assert len(trans(session)) == 1
    assert session.finer_runs == []


@pytest.mark.parametrize("lines, found", [
    (["******", "** ngspice-45 : Circuit level simulation program"], "ngspice-45"),
    (["** ngspice-44.2 : Circuit level simulation program"], "ngspice-44.2"),
])
def test_version_line(lines, found):
    session = stub(0)
    session.command_quiet = lambda text: lines
    assert session.version() == found


def test_missing_version_fails():
    session = stub(0)
    session.command_quiet = lambda text: ["** Circuit level simulation program"]
    with pytest.raises(spice.SpiceError, match="named no ngspice release"):
        session.version()
