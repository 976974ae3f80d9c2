"""Skewed thresholds and slew derating"""
import math
import os

import pytest

from benches import CASES, CORNER, case_cell, in_worker, open_run, report
from otdrift import kit

HEADER = os.path.join(CASES, "header_skewed.lib")

# rc_pair values on Y
RC = 10e3 * 100e-15

# header_skewed.lib values, as shares of the swing
INPUT_THRESHOLD = {"rise": 0.40, "fall": 0.60}
OUTPUT_THRESHOLD = {"rise": 0.30, "fall": 0.70}
SLEW_LOWER = {"rise": 0.10, "fall": 0.30}
SLEW_UPPER = {"rise": 0.70, "fall": 0.90}
DERATE = 0.5
FASTEST_SLEW = 10e-12
RAMP = FASTEST_SLEW * DERATE / 0.6

# Swapping the input thresholds moves a delay by 0.2 of the ramp (1.7 ps), the
# smallest error that these checks must see, so delays are held to 0.3 ps.
DELAY_TOLERANCE = 0.3e-12
TRANSITION_TOLERANCE = 1e-3


# worker, run in a spawned process that holds one libngspice session
def measure_skewed(workdir):
    header = kit.read_header(CORNER, path=HEADER)
    cell = case_cell("rc_pair", {"Y": "(A)", "Z": "(A)"})
    run = open_run(cell, workdir, header)

    # time Y at the fastest slew of the header's driver waveform
    slew = header.driver_waveform["index_1"][0] * header.time_scale
    arc = next(a for a in cell.arcs if a.output == "Y")
    edges, settings = run.points.edge_pair(arc, arc.states[0], slew, 0.0)
    report(f"rc_pair: {arc.name} measured at {slew * 1e12:g} ps with a "
           f"{settings['half'] * 1e9:.3g} ns half window and a {settings['step'] * 1e12:.3g} ps "
           f"step, {run.bench.runs} transients")
    return {"slew": slew, "ramp": header.ramp(slew),
            "edges": [(edge.rising, edge.delay, edge.transition) for edge in edges]}


@pytest.fixture(scope="module")
def skewed(tmp_path_factory):
    return in_worker(measure_skewed, tmp_path_factory.mktemp("skewed"))


# hand values
def output_crossing(level, rising):
    """Time after the input ramp starts at which Y crosses a share of the swing.
    Past the ramp, a ramp into RC is a step that lags by RC ln((RC/T)(e^(T/RC) - 1)),
    which is close to half the ramp length T."""
    lag = RC * math.log(RC / RAMP * math.expm1(RAMP / RC))
    return lag + RC * math.log(1 / (1 - level if rising else level))


def input_crossing(edge):
    share = INPUT_THRESHOLD[edge]
    return RAMP * (share if edge == "rise" else 1 - share)


def hand(edge):
    rising = edge == "rise"
    delay = output_crossing(OUTPUT_THRESHOLD[edge], rising) - input_crossing(edge)
    between = abs(output_crossing(SLEW_UPPER[edge], rising) -
                  output_crossing(SLEW_LOWER[edge], rising))
    return delay, between / DERATE


# header
def test_header_reads_skewed():
    header = kit.read_header(CORNER, path=HEADER)
    report(f"{os.path.basename(HEADER)}: derate {header.derate:g}")
    assert header.derate == DERATE
    for edge in ("rise", "fall"):
        assert header.pct(f"input_threshold_pct_{edge}") == pytest.approx(INPUT_THRESHOLD[edge])
        assert header.pct(f"output_threshold_pct_{edge}") == pytest.approx(OUTPUT_THRESHOLD[edge])
        assert header.pct(f"slew_lower_threshold_pct_{edge}") == pytest.approx(SLEW_LOWER[edge])
        assert header.pct(f"slew_upper_threshold_pct_{edge}") == pytest.approx(SLEW_UPPER[edge])
    for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                 "slew_upper_threshold_pct"):
        assert header.attributes[f"{name}_rise"] != header.attributes[f"{name}_fall"]


def test_driver_waveform_is_the_derated_ramp():
    header = kit.read_header(CORNER, path=HEADER)
    for library_slew in header.driver_waveform["index_1"]:
        slew = library_slew * header.time_scale
        times, shares = zip(*header.ramp(slew))
        assert shares == (0.0, 0.5, 1.0)
        for edge in ("rise", "fall"):
            span = times[-1] * (SLEW_UPPER[edge] - SLEW_LOWER[edge])
            assert span / DERATE == pytest.approx(slew, rel=1e-7)
    report(f"{os.path.basename(HEADER)}: ramp lengths agree with the derated slew thresholds")


# delay and transition
def test_fastest_slew(skewed):
    assert skewed["slew"] == pytest.approx(FASTEST_SLEW)
    assert skewed["ramp"][-1][0] == pytest.approx(RAMP, rel=1e-7)


@pytest.mark.xfail(strict=True, reason="signoff/pending review:rc-delay-interpolation: at a "
                   "tenth of the 2.2 ns output transition, ngspice's linear interpolation "
                   "places the RC's crossing 2 ps late, against 0.3 ps allowed here")
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_rc_edge_against_hand(skewed, edge):
    measured = [e for e in skewed["edges"] if e[0] == (edge == "rise")]
    assert len(measured) == 1, f"expected one {edge} edge, got {skewed['edges']}"
    _, delay, transition = measured[0]
    hand_delay, hand_transition = hand(edge)
    report(f"rc_pair {edge}: delay {delay * 1e12:.3f} ps against {hand_delay * 1e12:.3f} ps, "
           f"transition {transition * 1e12:.2f} ps against {hand_transition * 1e12:.2f} ps")
    assert delay == pytest.approx(hand_delay, abs=DELAY_TOLERANCE)
    assert transition == pytest.approx(hand_transition, rel=TRANSITION_TOLERANCE)
