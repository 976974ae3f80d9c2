"""Three-state outputs: the disable delay, the output's own capacitance and the
check that the output floats, each against a second method or a hand case"""
import math
import multiprocessing
import os
import re
import string
import time

import pytest

from benches import CASES, CORNER, near, open_run, report
from otdrift import cells, kit
from otdrift.cells import DISABLE, CellError
from otdrift.characterise import three_state
from otdrift.characterise.bench import FORCE_SIEMENS
from otdrift.characterise.grid import geometric
from otdrift.characterise.run import BASE_POINTS, FIRST_SLEW, floats, ladder, rungs
from otdrift.spice import Session, SpiceError

VDD = CORNER.vdd
EBUFN = "sky130_fd_sc_hd__ebufn_1"
PORTS = ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z")

# The disable delay is compared at the third slew of the base grid (an index_1
# value of the kit's driver waveform). At 10 ps the current method put the 0 to
# Z delay 28% above the gate crossing in trial runs, too near the 35% below it
# that half the delay would show; from 122 ps on, its 1 to Z delay turns
# negative, 9 ps or more from the gate crossing, which stays near zero. The
# tolerances are argued at the test.
DISABLE_SLEW = 53.1329e-12
HAND_STEP = 0.1e-12
HAND_START = 50e-12
HAND_AFTER = 1e-9

# BSIM4 instances of the enable devices in the hand deck. The kit's
# sky130_fd_pr__pfet_01v8_hvt and sky130_fd_pr__nfet_01v8 are subcircuits, each
# around one instance of its own name (libs.tech/combined/continuous/
# models_fet.spice: "Msky130_fd_pr__pfet_01v8_hvt d g s b phighvt_model ..."),
# so ngspice names the device of XMPT in cell copy x_one
# m.x_one.xmpt.msky130_fd_pr__pfet_01v8_hvt ("show" on that name lists its
# operating point). Its [vth] is BSIM4's threshold at the operating point, body
# effect and DIBL included, given positive for a pFET too.
PFET_VTH = "@m.x_one.xmpt.msky130_fd_pr__pfet_01v8_hvt[vth]"
NFET_VTH = "@m.x_zero.xmnt.msky130_fd_pr__nfet_01v8[vth]"

# The quasi-static check runs at the sixth slew of the base grid (650.74 ps),
# where the 1 to Z delay is strongly negative. TE_B is swept 50 mV apart and
# the last interval in which the current falls to a tenth is bisected to 10 uV.
QUASI_STATIC_SLEW = 5
SWEEP_POINTS = 37
LEVEL_TOLERANCE = 10e-6

# Share of the enabled current at which a disable ends, from the project's
# definition (DISABLE_SHARE in otdrift/characterise/bench.py)
TENTH = 0.1

# the build's 1 to Z delay over the quasi-static one, argued at the test
QUASI_STATIC_BAND = (0.8, 1.25)

# ebufn_ideal_cap
IDEAL_CAP = 5e-15
CAP_SHARE = 0.005

# Share of the least driven current that a disabled output may draw, from the
# project's definition (FLOAT_SHARE in otdrift/characterise/bench.py)
ONE_PERCENT = 0.01


def case_cell(name):
    """A case cell with the ebufn_1 ports, function and three_state condition."""
    return cells.Cell(name, PORTS, ("A", "TE_B"), {"Z": "(A)"}, 8,
                      netlist=os.path.join(CASES, f"{name}.sp"), three_state={"Z": "(TE_B)"})


def middle_slew(header):
    """The middle slew of the base grid, at which CellRun.run measures Z."""
    return geometric(FIRST_SLEW, header.max_transition, BASE_POINTS)[BASE_POINTS // 2]


def printed(session, names):
    """Values that ngspice prints for names after an operating point."""
    out = session.command("print " + " ".join(names))
    values = {}
    for name in names:
        found = [re.match(rf"\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", line, re.I)
                 for line in out]
        found = [match for match in found if match]
        if not found:
            raise SpiceError(f"ngspice printed no value for {name}: {out}")
        values[name] = float(found[0].group(1))
    return values


def tenth_level(current, top):
    """The highest level in 0 to top at which current(level) falls to a tenth
    of current(0), from a sweep and a bisection of its last falling interval.
    The highest level stands for the last crossing in time, because TE_B
    rises monotonically."""
    enabled = current(0.0)
    if not math.isfinite(enabled) or enabled == 0:
        raise SpiceError(f"no enabled current to take a tenth of ({enabled} A at 0 V)")

    def share(level):
        value = current(level) / enabled
        if not math.isfinite(value):
            raise SpiceError(f"no current at {level:.6g} V")
        return value

    # sweep the whole range
    levels = [top * (k / (SWEEP_POINTS - 1)) for k in range(SWEEP_POINTS)]
    shares = [share(level) for level in levels]
    if shares[-1] > TENTH:
        raise SpiceError(f"the current is still {shares[-1]:.4g} of its enabled value "
                         f"at {top:.4g} V")
    last = max(k for k in range(len(levels) - 1) if shares[k] > TENTH >= shares[k + 1])

    # bisect the last fall
    low, high = levels[last], levels[last + 1]
    while high - low > LEVEL_TOLERANCE:
        middle = (low + high) / 2
        if share(middle) > TENTH:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def quasi_static_delay(level, threshold, slew):
    """Delay from TE_B's threshold to level along the kit's straight ramp."""
    return (level - threshold) / VDD * slew / (0.8 - 0.2)


def quasi_static_agrees(delay, quasi):
    if not (math.isfinite(delay) and math.isfinite(quasi)) or quasi == 0:
        return False
    low, high = QUASI_STATIC_BAND
    return low <= delay / quasi <= high


# workers, each run in a spawned process that holds one libngspice session
def bench_disable(workdir):
    """The catalogue's ebufn_1 disable arc at one slew, as the build runs it."""
    cell = cells.cell(EBUFN)
    run = open_run(cell, workdir)
    arc = next(a for a in cell.arcs if a.kind == DISABLE and a.output == "Z")
    point = run.simulate(arc, DISABLE_SLEW, 0.0)
    settings = run.settings[(arc, arc.states, DISABLE_SLEW, 0.0)]
    report(f"{cell.name}: {arc.name} at {DISABLE_SLEW * 1e12:.4g} ps with a "
           f"{settings['half'] * 1e9:.3g} ns half window and a {settings['step'] * 1e12:.3g} ps "
           "step")
    return {"point": point, "settings": settings, "states": arc.states}


def hand_disable(workdir):
    """tests/cases/ebufn_disable_gates.sp: the threshold of each enable device at
    its enabled operating point, then one rise of TE_B with the times at which
    TE_B, the gates and the currents through the ideal sources cross."""
    if cells.cell(EBUFN).ports != PORTS:
        raise AssertionError(f"the hand deck wires {EBUFN} as {' '.join(PORTS)}")
    ramp = DISABLE_SLEW / (0.8 - 0.2)      # the kit's driver waveform: a straight ramp
    with open(os.path.join(CASES, "ebufn_disable_gates.sp")) as handle:
        deck = string.Template(handle.read()).substitute(
            models=kit.model_path(), process=CORNER.process, temp=f"{CORNER.temp:g}",
            netlist=cells.cell(EBUFN).netlist, cell=EBUFN, vdd=f"{VDD:g}",
            start=f"{HAND_START:.10e}", ramp_end=f"{HAND_START + ramp:.10e}")
    session = Session(workdir, label="ebufn_disable_gates")
    session.load(deck)
    where = f"ebufn_disable_gates at {DISABLE_SLEW * 1e12:.4g} ps"

    # the enabled operating point from which each disable starts: TE_B low, each
    # Z held at the rail opposite to the one that it drives
    session.op(where)
    held = ("i(v_hold_one)", "i(v_hold_zero)")
    enabled = printed(session, (PFET_VTH, NFET_VTH) + held)
    session.destroy_plots()
    figures = {"vth_p": abs(enabled[PFET_VTH]), "vth_n": abs(enabled[NFET_VTH]),
               "enabled_one": enabled[held[0]], "enabled_zero": enabled[held[1]], "ramp": ramp}

    stop = HAND_START + ramp + HAND_AFTER
    session.tran(HAND_STEP, stop, where)

    def when(name, spec):
        return session.measure(name, spec, where)

    t_input = when("t_input", f"when v(te_b)={VDD / 2:.6g} rise=1")
    # XMPT (gate TE_B) is off once TE_B > VPWR - |Vth_p|
    figures["gate_one"] = when(
        "t_pfet_off", f"when v(te_b)={VDD - figures['vth_p']:.6g} rise=1") - t_input
    # XMNT (gate te, the inverse of TE_B) is off once te < Vth_n
    figures["gate_zero"] = when(
        "t_nfet_off", f"when v(x_zero.te)={figures['vth_n']:.6g} fall=1") - t_input
    # the project's definition, with an ideal source in place of the force
    figures["tenth_one"] = when(
        "t_tenth_one", f"when i(v_hold_one)={0.1 * figures['enabled_one']:.6e} fall=LAST") \
        - t_input
    figures["tenth_zero"] = when(
        "t_tenth_zero", f"when i(v_hold_zero)={0.1 * figures['enabled_zero']:.6e} rise=LAST") \
        - t_input
    for name in ("one", "zero"):
        figures[f"left_{name}"] = when(f"left_{name}", f"find i(v_hold_{name}) at={stop - 1e-13:.10e}")
    session.destroy_plots()
    return figures


def quasi_static(workdir):
    """The catalogue's ebufn_1 disable arc at a slow slew, as the build runs it,
    then the TE_B level at which the current from the enabled high output
    (A=1) into the force at 0 V falls to a tenth, by DC operating points."""
    cell = cells.cell(EBUFN)
    run = open_run(cell, workdir)
    arc = next(a for a in cell.arcs if a.kind == DISABLE and a.output == "Z")
    slew = geometric(FIRST_SLEW, run.header.max_transition, BASE_POINTS)[QUASI_STATIC_SLEW]
    point = run.simulate(arc, slew, 0.0)
    settings = run.settings[(arc, arc.states, slew, 0.0)]
    report(f"{cell.name}: {arc.name} at {slew * 1e12:.5g} ps with a "
           f"{settings['half'] * 1e9:.3g} ns half window and a {settings['step'] * 1e12:.3g} ps "
           "step")

    # hold Z at 0 V with A high
    bench = run.bench
    where = bench.where("Z force", "A=1, Z held at 0, TE_B swept")
    bench.set_level("A", 1)
    bench.set_force("Z", [(0.0, FORCE_SIEMENS), (1.0, FORCE_SIEMENS)],
                    [(0.0, 0.0), (1.0, 0.0)])
    operating_points = []

    def current(level):
        bench.set_pwl("TE_B", [(0.0, level), (1.0, level)])
        value = bench.run_commands("force_op.sp", where, pin="z")["i(v_sense_z)"]
        bench.session.destroy_plots()
        operating_points.append(level)
        return value

    # find the tenth
    started = time.time()
    level = tenth_level(current, VDD)
    report(f"{cell.name}: V10 {level:.5f} V from {len(operating_points)} operating points "
           f"in {time.time() - started:.1f} s")
    return {"slew": slew, "point": point, "settings": settings, "level": level,
            "enabled": current(0.0),
            "threshold": run.header.pct("input_threshold_pct_rise") * VDD}


def ideal_cap(workdir):
    """Bench.output_charge on a cell whose Z is a 5 fF capacitor, at the slew,
    window and step that CellRun.output_capacitance uses. output_capacitance
    itself would refuse the cell, because an ideal capacitor drives no current
    into the force while enabled, so its float check has nothing to compare
    with; the measurement is called directly."""
    cell = case_cell("ebufn_ideal_cap")
    run = open_run(cell, workdir)
    slew = middle_slew(run.header)
    step, half = ladder(*rungs(slew))
    found = {}
    for a in (0, 1):
        charges = three_state.output_charge(run.bench, "Z", {"A": a, "TE_B": 1}, slew, half,
                                            step)
        # the same signs as CellRun.output_capacitance: the force drives charge
        # into Z while it rises, out of the sense source's positive node
        found[f"A={a}"] = {"rise": -charges["rise"] / VDD, "fall": charges["fall"] / VDD}
    return {"capacitance": found, "slew": slew, "half": half, "step": step}


def always_driven(workdir):
    """CellRun.output_capacitance on a cell whose Z is driven whatever TE_B does."""
    cell = case_cell("ebufn_always_driven")
    run = open_run(cell, workdir)
    slew = middle_slew(run.header)
    try:
        result = run.output_capacitance("Z", slew)
    except SpiceError as error:
        return {"error": str(error)}
    return {"accepted": result}


JOBS = {job.__name__: job for job in (bench_disable, hand_disable, quasi_static, ideal_cap,
                                      always_driven)}


class Workers:
    """The module's ngspice cases, each in its own spawned process, since
    libngspice keeps global state. The cases that the selected tests need are
    started together, so that their model loads overlap."""

    def __init__(self, pool, folders):
        self.pool = pool
        self.folders = folders
        self.jobs = {}

    def start(self, name):
        if name not in self.jobs:
            self.jobs[name] = self.pool.apply_async(
                JOBS[name], (str(self.folders.mktemp(name)),))

    def get(self, name):
        self.start(name)
        return self.jobs[name].get()


@pytest.fixture(scope="module")
def workers(request, tmp_path_factory):
    context = multiprocessing.get_context("spawn")
    pool = context.Pool(processes=len(JOBS), maxtasksperchild=1)
    found = Workers(pool, tmp_path_factory)
    wanted = {name for item in request.session.items for name in item.fixturenames}
    for name in JOBS:
        if name + "_figures" in wanted:
            found.start(name)
    try:
        yield found
    finally:
        pool.terminate()
        pool.join()


@pytest.fixture(scope="module")
def bench_disable_figures(workers):
    return workers.get("bench_disable")


@pytest.fixture(scope="module")
def hand_disable_figures(workers):
    return workers.get("hand_disable")


@pytest.fixture(scope="module")
def quasi_static_figures(workers):
    return workers.get("quasi_static")


@pytest.fixture(scope="module")
def ideal_cap_figures(workers):
    return workers.get("ideal_cap")


@pytest.fixture(scope="module")
def always_driven_figures(workers):
    return workers.get("always_driven")


# 1. disable delay
def test_hand_ramp_is_the_bench_ramp():
    # The hand deck ramps TE_B straight from 0 to VDD in the slew over 0.6, which
    # must be the driver waveform that the bench interpolates at that slew.
    points = kit.read_header(CORNER).ramp(DISABLE_SLEW)
    length = DISABLE_SLEW / 0.6
    assert points[0] == (0.0, 0.0)
    assert points[-1][0] == near(length, 1e-5)
    for time, share in points:
        assert share == pytest.approx(time / length, rel=0, abs=1e-5)


def disable_values(bench_figures, hand_figures):
    point = bench_figures["point"]
    # cell_fall is the first edge of a disable run (1 to Z, A=1), cell_rise the second
    return {"1 to Z": (point["delay_fall"], hand_figures["gate_one"], hand_figures["tenth_one"]),
            "0 to Z": (point["delay_rise"], hand_figures["gate_zero"], hand_figures["tenth_zero"])}


def test_disable_delay_against_gate_thresholds(bench_disable_figures, hand_disable_figures):
    hand = hand_disable_figures
    report(f"thresholds at the enabled operating point: |Vth| of XMPT {hand['vth_p']:.4f} V "
           f"(TE_B must pass {VDD - hand['vth_p']:.4f} V), Vth of XMNT {hand['vth_n']:.4f} V")
    values = disable_values(bench_disable_figures, hand)
    for edge, (bench, gate, _) in values.items():
        report(f"disable {edge} at {DISABLE_SLEW * 1e12:.4g} ps: disable_pair "
               f"{bench * 1e12:.3f} ps, gate crossing {gate * 1e12:.3f} ps")

    # 0 to Z (cell_rise) is the te inverter's delay plus XMNT turning off, about
    # 24 ps by the gate crossing at this slew. The current method runs later:
    # the force also carries te's falling edge through XMNT's gate-drain
    # capacitance, which keeps the current above a tenth after te has passed
    # Vth_n (te stood at 0.43 V and 0.57 V at the tenth in trial runs, against
    # a Vth_n of 0.82 V). It stood 12% to 19% above the gate crossing in trial
    # runs, with the pFET enable at VPWR and next to Z. The ratio must lie in
    # 0.8 to 1.5: half the delay would give at most 0.6 and twice the delay at
    # least 2.2, and a swap would put the 1 to Z delay of a few ps here, a
    # ratio near 0.1.
    bench, gate, _ = values["0 to Z"]
    assert 0.8 <= bench / gate <= 1.5, \
        f"0 to Z: {bench * 1e12:.3f} ps against a gate crossing of {gate * 1e12:.3f} ps"

    # 1 to Z (cell_fall) is close to zero by either method: XMPT's gate is TE_B
    # itself, and VPWR - |Vth_p| lies a few tens of mV from the 50% threshold.
    # Trial runs put the current method 0.9 ps above the gate crossing (2.9
    # against 2.0 ps, pFET enable at VPWR) and 1.6 ps below it (-1.8 against
    # -0.2 ps, pFET enable next to Z). Within 2.5 ps catches twice the delay,
    # which moves it by the whole delay to 3.3 ps or more from the gate
    # crossing, and a swap, which puts 26 ps or more here. Half the delay can't be
    # caught by this method, here or at any slew from 10 to 282 ps: the gate
    # crossing never lies beyond three quarters of the delay, so half the delay
    # lands nearer the gate crossing than the delay itself. The ideal source
    # test below catches it.
    bench, gate, _ = values["1 to Z"]
    assert abs(bench - gate) <= 2.5e-12, \
        f"1 to Z: {bench * 1e12:.3f} ps against a gate crossing of {gate * 1e12:.3f} ps"


def test_disable_delay_against_ideal_source(bench_disable_figures, hand_disable_figures):
    # The hand deck also measures the project's definition, with an ideal source
    # in place of the force and a step of 0.1 ps. Trial runs agreed within 0.07
    # ps. Within 0.5 ps catches half or twice either delay, which moves it by
    # 0.9 ps at the least (half the 1 to Z delay, about 1.8 ps or 2.9 ps), and
    # a swap, which moves both by 25 ps or more.
    hand = hand_disable_figures
    for name, enabled in (("one", hand["enabled_one"]), ("zero", hand["enabled_zero"])):
        assert abs(hand[f"left_{name}"]) <= ONE_PERCENT * abs(enabled), \
            f"the hand deck's {name} copy has not floated by the end of its run"
    for edge, (bench, _, ideal) in disable_values(bench_disable_figures, hand).items():
        report(f"disable {edge}: disable_pair {bench * 1e12:.3f} ps, ideal source "
               f"{ideal * 1e12:.3f} ps")
        assert abs(bench - ideal) <= 0.5e-12, edge


def test_quasi_static_ramp_is_straight():
    # The quasi-static delay reads TE_B's level as time along a straight ramp
    # of the slew over 0.6, so the kit's waveform must be straight at this slew too.
    header = kit.read_header(CORNER)
    slew = geometric(FIRST_SLEW, header.max_transition, BASE_POINTS)[QUASI_STATIC_SLEW]
    report(f"driver waveform at {slew * 1e12:.5g} ps: {len(header.ramp(slew))} points")
    length = slew / 0.6
    points = header.ramp(slew)
    assert points[0] == (0.0, 0.0)
    assert points[-1][0] == near(length, 1e-5)
    for moment, share in points:
        assert share == pytest.approx(moment / length, rel=0, abs=1e-5)


def quasi_static_values(figures):
    """The quasi-static 1 to Z delay and the build's 1 to Z and 0 to Z delays."""
    quasi = quasi_static_delay(figures["level"], figures["threshold"], figures["slew"])
    point = figures["point"]
    return quasi, point["delay_fall"], point["delay_rise"]


def test_disable_delay_against_quasi_static(quasi_static_figures):
    figures = quasi_static_figures
    quasi, one, zero = quasi_static_values(figures)
    report(f"A=1, Z held at 0 V: {figures['enabled'] * 1e6:.3f} uA at TE_B=0, a tenth at "
           f"V10 = {figures['level']:.5f} V against a threshold of {figures['threshold']:.4f} V")
    report(f"disable 1 to Z at {figures['slew'] * 1e12:.5g} ps: disable_pair "
           f"{one * 1e12:.3f} ps, quasi-static {quasi * 1e12:.3f} ps, ratio {one / quasi:.4f} "
           f"(0 to Z {zero * 1e12:.3f} ps)")

    # The quasi-static delay counts only XMPT's channel current at each level of
    # TE_B. The force also carries two currents that DC leaves out: pz
    # discharging through XMPD holds the current up, and te's fall, coupled
    # into the nFET stack, draws current from Z. At this slew the two nearly
    # cancel. Trial runs gave a ratio of 1.02 here, 0.79 at 282 ps and 1.10 at
    # 1.5 ns, and 0.64 here with the nFET stack taken out of the cell. The
    # ratio must lie in 0.8 to 1.25: half the delay gives 0.51, twice the delay
    # 2.04, and a swap puts the 0 to Z delay of about +28 ps here, a ratio near
    # -0.42.
    assert 0 < figures["level"] < VDD
    assert quasi_static_agrees(one, quasi), \
        f"1 to Z: {one * 1e12:.3f} ps against a quasi-static {quasi * 1e12:.3f} ps"


def test_quasi_static_band_catches_half_double_and_swap(quasi_static_figures):
    quasi, one, zero = quasi_static_values(quasi_static_figures)
    for name, delay in (("half", one / 2), ("twice", 2 * one), ("swap", zero)):
        report(f"{name}: {delay * 1e12:.3f} ps, ratio {delay / quasi:.4f}")
        assert not quasi_static_agrees(delay, quasi), name


# 2. capacitance of a floating output
def test_output_capacitance_of_an_ideal_capacitor(ideal_cap_figures):
    found = ideal_cap_figures["capacitance"]
    report(f"ebufn_ideal_cap at {ideal_cap_figures['slew'] * 1e12:.4g} ps, half window "
           f"{ideal_cap_figures['half'] * 1e9:.3g} ns, step {ideal_cap_figures['step'] * 1e12:.3g} ps")
    for state, edges in sorted(found.items()):
        for edge, value in sorted(edges.items()):
            report(f"TE_B=1 {state} {edge}: {value * 1e15:.5f} fF "
                   f"({100 * (value / IDEAL_CAP - 1):+.4f}%)")
            assert value == near(IDEAL_CAP, CAP_SHARE), f"{state} {edge}"
    largest = max(value for edges in found.values() for value in edges.values())
    assert largest == near(IDEAL_CAP, CAP_SHARE)


# 3. a cell whose output never floats
def test_always_driven_output_is_refused(always_driven_figures):
    assert "accepted" not in always_driven_figures, \
        f"an always driven Z was taken as three-state: {always_driven_figures.get('accepted')}"
    error = always_driven_figures["error"]
    report(error)
    assert "ebufn_always_driven" in error
    assert "Z is not a three-state output" in error
    floating, driven = (float(v) for v in re.search(
        r"([-+0-9.eE]+) uA flows .* against ([-+0-9.eE]+) uA", error).groups())
    assert floating > ONE_PERCENT * driven


@pytest.mark.parametrize("condition", ["(TE_B & !TE_B)", "0"])
def test_three_state_never_true_is_refused(condition):
    with pytest.raises(CellError, match="never true") as caught:
        cells.Cell("never_floats", PORTS, ("A", "TE_B"), {"Z": "(A)"}, 8,
                   three_state={"Z": condition})
    assert "Z" in str(caught.value) and "no three-state output" in str(caught.value)


@pytest.mark.parametrize("condition", ["(TE_B | !TE_B)", "1"])
def test_three_state_always_true_is_refused(condition):
    with pytest.raises(CellError, match="always true") as caught:
        cells.Cell("never_driven", PORTS, ("A", "TE_B"), {"Z": "(A)"}, 8,
                   three_state={"Z": condition})
    assert "Z" in str(caught.value) and "never driven" in str(caught.value)


# 4. floats()
DRIVEN = 200e-6


@pytest.mark.parametrize("sign", [1, -1])
def test_floats_just_under_one_percent(sign):
    assert floats([DRIVEN], [sign * 0.999 * ONE_PERCENT * DRIVEN])
    assert floats([-DRIVEN], [0.0, sign * 0.999 * ONE_PERCENT * DRIVEN])


@pytest.mark.parametrize("sign", [1, -1])
def test_floats_just_over_one_percent(sign):
    assert not floats([DRIVEN], [sign * 1.001 * ONE_PERCENT * DRIVEN])
    # every floating current must stay within the share, not only the first
    assert not floats([DRIVEN], [0.0, sign * 1.001 * ONE_PERCENT * DRIVEN])


@pytest.mark.parametrize("driven", [[100e-6, 400e-6], [400e-6, 100e-6], [-400e-6, 100e-6]],
                         ids=["least_first", "least_last", "signs"])
def test_floats_takes_the_least_driven_current(driven):
    # 1% of the least is 1 uA, 1% of the largest 4 uA
    assert floats(driven, [0.999e-6])
    assert not floats(driven, [1.001e-6])
    assert not floats(driven, [3.9e-6])


@pytest.mark.parametrize("driven, floating", [([], [1e-9]), ([100e-6], []), ([], [])],
                         ids=["no_driven", "no_floating", "neither"])
def test_floats_without_currents_raises(driven, floating):
    with pytest.raises(SpiceError, match="no force current"):
        floats(driven, floating)


# 5. tenth_level() and the quasi-static band
ENABLED = 60e-6


def falling(start, stop, enabled=ENABLED):
    """A current that falls straight from enabled at start to zero at stop."""
    def current(level):
        return enabled * min(1.0, max(0.0, (stop - level) / (stop - start)))
    return current


@pytest.mark.parametrize("enabled", [ENABLED, -3 * ENABLED], ids=["into_force", "out_of_force"])
def test_tenth_level_of_a_straight_fall(enabled):
    # a fall from 0.5 V to 1 V reaches a tenth at 0.95 V
    found = tenth_level(falling(0.5, 1.0, enabled), VDD)
    assert found == pytest.approx(0.95, rel=0, abs=LEVEL_TOLERANCE)


@pytest.mark.parametrize("dip", [(0.3, 0.5), (1.0, 1.1)], ids=["early_dip", "late_dip"])
def test_tenth_level_takes_the_last_fall(dip):
    # a dip below a tenth before the fall from 1.2 V to 1.6 V, whose tenth is at 1.56 V
    fall = falling(1.2, 1.6)

    def current(level):
        return 0.05 * ENABLED if dip[0] <= level <= dip[1] else fall(level)

    assert tenth_level(current, VDD) == pytest.approx(1.56, rel=0, abs=LEVEL_TOLERANCE)


def test_tenth_level_just_under_a_tenth_at_the_top():
    def current(level):
        return ENABLED * (0.999 * TENTH if level >= VDD else 1.0)

    assert tenth_level(current, VDD) == pytest.approx(VDD, rel=0, abs=LEVEL_TOLERANCE)


def test_tenth_level_just_over_a_tenth_at_the_top_raises():
    def current(level):
        return ENABLED * (1.001 * TENTH if level >= VDD else 1.0)

    with pytest.raises(SpiceError, match="still"):
        tenth_level(current, VDD)


@pytest.mark.parametrize("current", [lambda level: 0.0, lambda level: math.nan,
                                     lambda level: ENABLED if level == 0 else math.nan,
                                     lambda level: ENABLED if level < 0.9 else math.inf],
                         ids=["no_current", "nan", "nan_after_enabled", "inf_in_fall"])
def test_tenth_level_of_garbled_current_raises(current):
    with pytest.raises(SpiceError):
        tenth_level(current, VDD)


@pytest.mark.parametrize("ratio, agrees", [(0.799, False), (0.801, True), (1.249, True),
                                           (1.251, False), (-1.0, False)])
def test_quasi_static_band_limits(ratio, agrees):
    for quasi in (-65e-12, 65e-12):
        assert quasi_static_agrees(ratio * quasi, quasi) == agrees


@pytest.mark.parametrize("delay, quasi", [(-65e-12, 0.0), (math.nan, -65e-12),
                                          (-65e-12, math.nan), (math.inf, math.inf)],
                         ids=["zero_quasi", "nan_delay", "nan_quasi", "infinite"])
def test_quasi_static_band_refuses_garbled_values(delay, quasi):
    assert not quasi_static_agrees(delay, quasi)
