"""pFET thresholds and stress duty"""
import dataclasses
import functools
import re
import time

import pytest

from benches import case_cell, in_worker, report
from benches import variant as cell_variant
from otdrift import cells, kit
from otdrift.ageing import model as bti
from otdrift.ageing import stress
from otdrift.spice import Session, SpiceError

NAND2 = "sky130_fd_sc_hd__nand2_1"

# a copy of a catalogue cell with one piece of its netlist replaced, nand2_1 unless named
variant = functools.partial(cell_variant, name=NAND2)
BUF1 = "sky130_fd_sc_hd__buf_1"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
SUPPLY = 1.8

# hand counts: the nine cells hold W 1.0, 0.64, 0.79 and 0.42 um, every L 0.15 um
SIZES = 4

# The second method is a different definition of the threshold, so the two only
# need to land in the same range.
METHOD_LIMIT_V = 0.1
WORKED_LIMIT_V = 0.5e-3
SWEEP_STEP_V = 1e-3


def model_and_profile():
    model = bti.read_model(bti.DEFAULT_MODEL)
    return model, bti.read_profile(bti.DEFAULT_PROFILE, model)


def profile_at(temperature=125.0, pins=None):
    return bti.Profile(lifetime_years=10.0, stress_temperature_c=temperature,
                       stress_supply_v=SUPPLY, signal_probability=0.5, pins=dict(pins or {}))


def nor2():
    return case_cell("nor2_case", {"Y": "(!A&!B)"}, inputs=("A", "B"))


def exact(value):
    return pytest.approx(value, rel=1e-12, abs=1e-15)


# workers, each run in a spawned process that holds one libngspice session
def measure_hot(workdir):
    model, profile = model_and_profile()
    lines = []

    def log(text):
        report(text)
        lines.append(text)

    started = time.time()
    levels = stress.measure(list(cells.CATALOGUE.values()) + [nor2()], model, profile,
                            kit.model_path(), "tt", workdir, log=log)
    report(f"measure of 9 cells and nor2_case at 125 C: {time.time() - started:.1f} s")
    return levels, lines


def measure_cold(workdir):
    model, _ = model_and_profile()
    started = time.time()
    levels = stress.measure(list(cells.CATALOGUE.values()), model, profile_at(25.0),
                            kit.model_path(), "tt", workdir, log=report)
    report(f"measure of 8 cells at 25 C: {time.time() - started:.1f} s")
    return levels


def sweep_gate(workdir):
    """ID against VG of the W 1.0 um, L 0.15 um pFET at VDS = -50 mV, 125 C."""
    session = Session(workdir, label="gate sweep")
    session.load(f"""* gate sweep of {PFET} w=1.0 l=0.15
.lib "{kit.model_path()}" tt
.temp 125
vd d 0 -0.05
vg g 0 0
xm d g 0 0 {PFET} w=1.0 l=0.15
.end
""")
    session.command(f"dc vg 0 {-SUPPLY} {-SWEEP_STEP_V}")
    gate = [abs(v) for v in session.vector("v-sweep")]
    current = [abs(i) for i in session.vector("i(vd)")]
    report(f"gate sweep: {len(gate)} points")
    session.close()
    return gate, current


def analyse_divider(workdir):
    model, profile = model_and_profile()
    cell = case_cell("gate_divider", {"Y": "(!A)"})
    return stress.analyse([cell], model, profile, kit.model_path(), "tt", workdir, log=report)


@pytest.fixture(scope="module")
def hot(tmp_path_factory):
    return in_worker(measure_hot, tmp_path_factory.mktemp("hot"))


@pytest.fixture(scope="module")
def cold(tmp_path_factory):
    return in_worker(measure_cold, tmp_path_factory.mktemp("cold"))


def duties(levels, cell, pins=None):
    model, _ = model_and_profile()
    rows = stress.stresses(levels, model, profile_at(pins=pins))[cell]
    found = {row.device: row.duty for row in rows}
    report(f"{cell} with {pins or 'every input at 0.5'}: "
           + ", ".join(f"{name} {duty:.6g}" for name, duty in found.items()))
    return found


# device lines
def test_nand2_pfets_in_netlist_order():
    devices = stress.pfets(cells.cell(NAND2))
    report("nand2_1 pFETs: " + ", ".join(f"{d.name} {d.gate} w={d.w_um} l={d.l_um}"
                                         for d in devices))
    assert [(d.name, d.drain, d.gate, d.source, d.body) for d in devices] == [
        ("XMPA", "Y", "A", "VPWR", "VPB"), ("XMPB", "Y", "B", "VPWR", "VPB")]
    assert all((d.model, d.w_um, d.l_um) == (PFET, 1.0, 0.15) for d in devices)
    assert devices[0].parameters == {"w": "1.0", "l": "0.15"}


def test_continuation_lines_are_joined(tmp_path):
    cell = variant(tmp_path, "XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15",
                   "XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt\n+ w = 0.84\n+ l=0.18")
    devices = stress.pfets(cell)
    report(f"continued XMPB: w={devices[1].w_um} l={devices[1].l_um}")
    assert (devices[1].name, devices[1].w_um, devices[1].l_um) == ("XMPB", 0.84, 0.18)


@pytest.mark.parametrize("key", ["nf", "m", "mult"])
def test_single_device_keys_at_one_pass(tmp_path, key):
    cell = variant(tmp_path, "w=1.0 l=0.15\nXMPB", f"w=1.0 l=0.15 {key}=1\nXMPB")
    assert stress.pfets(cell)[0].parameters[key] == "1"


@pytest.mark.parametrize("key", ["nf", "mult"])
def test_single_device_keys_above_one_fail(tmp_path, key):
    cell = variant(tmp_path, "w=1.0 l=0.15\nXMPB", f"w=1.0 l=0.15 {key}=2\nXMPB")
    with pytest.raises(bti.AgeingError) as caught:
        stress.pfets(cell)
    report(f"{key}=2: {caught.value}")
    assert cell.netlist in str(caught.value)
    assert f"XMPA has {key}=2" in str(caught.value)


def test_parallel_devices_share_the_size_of_one(tmp_path):
    cell = variant(tmp_path, "w=1.0 l=0.15\nXMPB", "w=1.0 l=0.15 m=8\nXMPB")
    parallel, single = stress.pfets(cell)
    assert parallel.parameters["m"] == "8"
    assert parallel.size == single.size
    assert parallel.single == {"w": "1.0", "l": "0.15"}
    assert (parallel.fingers, single.fingers) == (8, 1)


@pytest.mark.parametrize("count", ["two", "0", "1.5", "-2", "nan", "inf"])
def test_garbled_parallel_count_fails(tmp_path, count):
    cell = variant(tmp_path, "w=1.0 l=0.15\nXMPB", f"w=1.0 l=0.15 m={count}\nXMPB")
    with pytest.raises(bti.AgeingError) as caught:
        stress.pfets(cell)
    report(f"m={count}: {caught.value}")
    assert f"XMPA has m={count}; m counts devices in parallel" in str(caught.value)


def test_threshold_deck_places_one_device(tmp_path):
    """A size whose first user has m=8 sets the threshold of one device, else
    the loop's target current, which is that of one device, would flow at a
    lower |VG|."""
    cell = variant(tmp_path, "w=1.0 l=0.15\nXMPB", "w=1.0 l=0.15 m=8\nXMPB")
    model, profile = model_and_profile()
    device = stress.pfets(cell)[0]
    deck = stress._deck([cell], [cell.netlist_text()], [(device, 1e-7)], profile,
                        kit.model_path(), "tt", model)
    lines = [line for line in deck.splitlines() if line.startswith("xt1 ")]
    report(lines[0])
    assert lines == [f"xt1 t1_d t1_g 0 0 {PFET} w=1.0 l=0.15"]
    assert "XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=8" in deck


@pytest.mark.parametrize("old, new, message", [
    ("w=1.0 l=0.15\nXMPB", "w=wide l=0.15\nXMPB", "XMPA has w=wide"),
    ("w=1.0 l=0.15\nXMPB", "w=1.0 l=0\nXMPB", "XMPA has l=0"),
    ("w=1.0 l=0.15\nXMPB", "w=1.0 l=0.15 nf=two\nXMPB", "XMPA has nf=two"),
    ("XMPA Y A VPWR VPB", "XMPA Y A VPWR", "XMPA has 3 nodes"),
])
def test_garbled_pfet_lines_fail(tmp_path, old, new, message):
    cell = variant(tmp_path, old, new)
    with pytest.raises(bti.AgeingError) as caught:
        stress.pfets(cell)
    report(f"{new.splitlines()[0]}: {caught.value}")
    assert cell.netlist in str(caught.value)
    assert message in str(caught.value)


def test_unreadable_netlist_fails(tmp_path):
    cell = dataclasses.replace(cells.cell(NAND2), netlist=str(tmp_path / "missing.sp"),
                               arcs=[])
    with pytest.raises(cells.CellError, match=re.escape(str(tmp_path / "missing.sp"))):
        stress.pfets(cell)


def test_cell_given_twice_fails(tmp_path):
    model, profile = model_and_profile()
    nand2 = cells.cell(NAND2)
    with pytest.raises(bti.AgeingError, match=f"more than once: {NAND2}"):
        stress.measure([nand2, cells.cell(BUF1), nand2], model, profile, kit.model_path(),
                       "tt", str(tmp_path))


# threshold loop limit
@pytest.mark.parametrize("share", [1 - 0.9e-3, 1 + 0.9e-3])
def test_loop_within_limit_passes(share):
    stress.check_loop("case", 100e-9 * share, 100e-9)


@pytest.mark.parametrize("share", [1 - 1.1e-3, 1 + 1.1e-3])
def test_loop_past_limit_fails(share):
    with pytest.raises(SpiceError, match="case: the threshold loop reached"):
        stress.check_loop("case", 100e-9 * share, 100e-9)


# rail rule on made-up levels
def single(gate, source=SUPPLY, drain=0.0, temperature=125.0):
    device = stress.Device("XMP", "Y", "A", "VPWR", "VPB", PFET, {"w": "1.0", "l": "0.15"},
                           1.0, 0.15)
    return stress.Levels(temperature, SUPPLY, devices={"case": [device]},
                         vth0={"case": {"XMP": -0.7}},
                         points={"case": [({"A": 0}, {"A": gate, "VPWR": source, "Y": drain})]})


def duty_of(levels):
    model, _ = model_and_profile()
    return stress.stresses(levels, model, profile_at())["case"][0].duty


@pytest.mark.parametrize("gate, duty", [
    (0.18, 0.5), (-0.18, 0.5), (0.1799, 0.5), (1.62, 0.0), (1.98, 0.0)])
def test_gate_at_a_rail(gate, duty):
    assert duty_of(single(gate)) == exact(duty)


@pytest.mark.parametrize("gate", [0.1801, -0.1801, 1.6199, 1.9801, 0.9])
def test_gate_past_a_rail_fails(gate):
    with pytest.raises(bti.AgeingError) as caught:
        duty_of(single(gate))
    report(f"gate at {gate} V: {caught.value}")
    assert f"the gate node A of XMP sits at {gate:.6g} V with A=0" in str(caught.value)


@pytest.mark.parametrize("source, drain, duty", [
    (1.62, 0.0, 0.5), (0.0, 1.62, 0.5), (1.6199, 0.0, 0.0), (0.0, 1.6199, 0.0),
    (1.6199, 1.6199, 0.0), (1.98, 0.0, 0.5), (1.9801, 0.0, 0.0)])
def test_channel_high_limit(source, drain, duty):
    assert duty_of(single(0.0, source, drain)) == exact(duty)


def test_levels_at_another_temperature_fail():
    with pytest.raises(bti.AgeingError, match="measured at 25 C and 1.8 V, the profile "
                                              "stresses at 125 C"):
        duty_of(single(0.0, temperature=25.0))


def test_profile_away_from_calibration_fails():
    model, _ = model_and_profile()
    with pytest.raises(bti.AgeingError, match="differs from the calibration temperature"):
        stress.stresses(single(0.0, temperature=25.0), model, profile_at(25.0))


# thresholds
def test_sizes_share_one_loop(hot):
    levels, lines = hot
    assert any(f"10 cells and {SIZES} pFET sizes loaded at 125 C" in line for line in lines)
    wide = {levels.vth0[cell][device.name]
            for cell, devices in levels.devices.items() for device in devices
            if (device.w_um, device.l_um) == (1.0, 0.15)}
    assert len(wide) == 1


def test_threshold_against_extrapolation(hot, tmp_path):
    levels, _ = hot
    loop = levels.vth0[NAND2]["XMPA"]
    gate, current = in_worker(sweep_gate, tmp_path)

    # linear extrapolation at the largest gm, in magnitudes
    slopes = [(current[k + 1] - current[k - 1]) / (gate[k + 1] - gate[k - 1])
              for k in range(1, len(gate) - 1)]
    peak = max(range(len(slopes)), key=slopes.__getitem__) + 1
    gm = slopes[peak - 1]
    extrapolated = gate[peak] - current[peak] / gm - 0.05 / 2
    report(f"W 1.0 um, L 0.15 um at 125 C: constant-current Vth0 {loop:.5f} V, "
           f"extrapolated |Vth| {extrapolated:.5f} V (gm {gm * 1e6:.4g} uS at "
           f"|VG| {gate[peak]:.3f} V)")
    assert loop < 0
    assert abs(abs(loop) - extrapolated) < METHOD_LIMIT_V


def test_threshold_falls_with_temperature(hot, cold):
    levels, _ = hot
    sizes = {}
    for cell, devices in levels.devices.items():
        for device in devices:
            if cell in cold.vth0:
                sizes[(device.model, device.w_um, device.l_um)] = (
                    levels.vth0[cell][device.name], cold.vth0[cell][device.name])
    assert len(sizes) == SIZES
    for (model, width, length), (warm, cool) in sorted(sizes.items()):
        report(f"{model} W {width} um, L {length} um: Vth0 {warm:.5f} V at 125 C, "
               f"{cool:.5f} V at 25 C")
        assert abs(warm) < abs(cool)


def test_worked_threshold(hot):
    levels, _ = hot
    model, _ = model_and_profile()
    found = levels.vth0[model.worked.cell][model.worked.device]
    report(f"{model.worked.cell} {model.worked.device}: Vth0 {found:.6f} V, worked "
           f"{model.worked.vth0_v} V")
    assert abs(found - model.worked.vth0_v) <= WORKED_LIMIT_V


# duties by hand
@pytest.mark.parametrize("pins, nand2, buf1", [
    ({}, {"XMPA": 0.5, "XMPB": 0.5}, {"XMP0": 0.5, "XMP1": 0.5}),
    ({"A": 0.3, "B": 0.8}, {"XMPA": 0.7, "XMPB": 0.2}, {"XMP0": 0.7, "XMP1": 0.3}),
    ({"A": 0.8, "B": 0.3}, {"XMPA": 0.2, "XMPB": 0.7}, {"XMP0": 0.2, "XMP1": 0.8}),
])
def test_duty_by_hand(hot, pins, nand2, buf1):
    levels, _ = hot
    assert duties(levels, NAND2, pins) == {name: exact(value) for name, value in nand2.items()}
    assert duties(levels, BUF1, pins) == {name: exact(value) for name, value in buf1.items()}


def test_duty_by_cell_pin_entry(hot):
    levels, _ = hot
    pins = {f"{NAND2}/A": 0.3, "A": 0.9}
    assert duties(levels, NAND2, pins) == {"XMPA": exact(0.7), "XMPB": exact(0.5)}
    assert duties(levels, BUF1, pins) == {"XMP0": exact(0.1), "XMP1": exact(0.9)}


# the latch: D high with probability d, GATE with g, and Q stored high as often as D
LATCH = "sky130_fd_sc_hd__dlxtp_1"


def latch_duties(d, g):
    return {"XMPG": 1 - g, "XMPGB": g, "XMPD": 1 - d, "XMPI": d,
            # the input pass pFET carries D high only while open
            "XMPIG": g * d,
            "XMPM": 1 - d, "XMPF": d,
            # the keeper's pass pFET carries Q high only while closed
            "XMPFG": (1 - g) * d,
            "XMPQ": d}


@pytest.mark.parametrize("d, g", [(0.5, 0.5), (0.8, 0.3), (0.3, 0.8)])
def test_latch_duty_by_hand(hot, d, g):
    levels, _ = hot
    assert duties(levels, LATCH, {"D": d, "GATE": g}) == \
        {name: exact(value) for name, value in latch_duties(d, g).items()}


def test_latch_holds_both_levels_while_closed(hot):
    levels, _ = hot
    found = {(state["D"], state["GATE"], state.get("Q")): volts
             for state, volts in levels.points[LATCH]}
    report("dlxtp_1 states: " + ", ".join(f"D={d} GATE={g} Q={q}: m {volts['m']:.3f} V"
                                          for (d, g, q), volts in sorted(found.items(),
                                                                         key=str)))
    assert set(found) == {(0, 1, None), (1, 1, None), (0, 0, 0), (0, 0, 1), (1, 0, 0), (1, 0, 1)}
    for (d, gate, q), volts in found.items():
        stored = d if gate else q
        assert abs(volts["m"] - stored * SUPPLY) < 0.01 * SUPPLY
        assert abs(volts["Q"] - stored * SUPPLY) < 0.01 * SUPPLY


def test_series_stack_passes_a_low_middle(hot):
    levels, _ = hot
    for state, volts in levels.points["nor2_case"]:
        report(f"nor2_case at A={state['A']} B={state['B']}: mid {volts['mid']:.4f} V, "
               f"Y {volts['Y']:.4f} V")
        if (state["A"], state["B"]) == (1, 0):
            assert volts["mid"] < (1 - stress.RAIL_SHARE) * SUPPLY


@pytest.mark.parametrize("pins, upper, lower", [
    ({}, 0.5, 0.25),
    ({"A": 0.3, "B": 0.8}, 0.7, 0.14),
    ({"A": 0.8, "B": 0.3}, 0.2, 0.14),
    ({"A": 0.3, "B": 0.6}, 0.7, 0.28),
    ({"A": 0.6, "B": 0.3}, 0.4, 0.28),
])
def test_series_stack(hot, pins, upper, lower):
    levels, _ = hot
    assert duties(levels, "nor2_case", pins) == {"XMPA": exact(upper), "XMPB": exact(lower)}


def test_gate_between_rails_fails(tmp_path):
    with pytest.raises(bti.AgeingError) as caught:
        in_worker(analyse_divider, tmp_path)
    report(f"gate_divider: {caught.value}")
    assert re.search(r"gate_divider: the gate node half of XMP sits at 0\.9\d* V with A=0, "
                     "at neither rail", str(caught.value))


# report
def test_report_text(hot):
    levels, _ = hot
    model, profile = model_and_profile()
    text = stress.report_text(stress.stresses(levels, model, profile), model, profile)
    report(text)
    lines = text.splitlines()
    assert lines[0].startswith("# ")
    assert "The profile default.toml stresses for 10 years at 125 C and 1.8 V" in text
    assert "probability 0.5" in text
    assert f"## {NAND2}" in lines
    row = next(line for line in lines if line.startswith("| XMPA | 1 | 0.15 | A |"))
    assert row.split("|")[5:10] == [" -0.69901 ", " 0.5 ", " 1.10099 ", " 58.36 ", " 1 "]
    buf_8 = lines[lines.index("## sky130_fd_sc_hd__buf_8"):]
    row = next(line for line in buf_8 if line.startswith("| XMP1 | 1 | 0.15 | an |"))
    assert row.split("|")[9] == " 8 "


# the source that picks a closed latch's operating point
def analyse_wrong_node(workdir):
    model, profile = model_and_profile()
    right = cells.cell(LATCH)
    wrong = cells.Cell(right.name, right.ports, right.inputs, dict(right.functions), right.sites,
                       netlist=right.netlist, latch=cells.Latch("D", "GATE", "Q", "dn"),
                       constraint_grids=right.constraint_grids,
                       constraint_runs=right.constraint_runs)
    return stress.measure([wrong], model, profile, kit.model_path(), "tt", workdir, log=report)


def test_a_source_on_a_driven_node_fails(tmp_path):
    # dn is D's own inverter output, so holding it against D draws a driven current
    with pytest.raises(SpiceError) as caught:
        in_worker(analyse_wrong_node, tmp_path)
    report(f"dlxtp_1 with dn as its storage node: {caught.value}")
    assert re.search(r"the source that holds dn carries .* so the closed latch does not hold "
                     "that level", str(caught.value))
