"""Aged nand2_1 against the hand list and the hand-shifted deck"""
import concurrent.futures
import functools
import os
import time

import pytest

import fault_reference as reference
from benches import in_worker, report
from fault_reference import FaultCheckError
from otdrift import build, cells, kit
from otdrift.ageing import model as bti
from otdrift.ageing import stress
from otdrift.characterise.run import CellRun
from otdrift.spice import Session

NAND2 = "sky130_fd_sc_hd__nand2_1"
AGED_CORNER = "aged10y_tt_025C_1v80"


def refused(function, *arguments, words=()):
    """Run a reader on bad input; its message must name every given word."""
    with pytest.raises(FaultCheckError) as caught:
        function(*arguments)
    message = str(caught.value)
    report(message)
    for word in words:
        assert word in message, f"{word!r} not in {message!r}"
    return message


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# workers, each in a spawned process with its own libngspice session
def analyse(netlist, workdir):
    """The product's stress analysis of nand2_1 at the fault profile, and its
    aged netlist."""
    model = bti.read_model(bti.DEFAULT_MODEL)
    profile = bti.read_profile(reference.FAULT_PROFILE, model)
    cell = cells.cell(NAND2)
    fresh, aged = kit.pair(kit.corner(AGED_CORNER))
    found = stress.analyse([cell], model, profile, kit.model_path(), fresh.process, workdir,
                           log=report)
    shifts = {device.device: device.shift_v for device in found[NAND2]}
    build.write_aged_netlist(cell, netlist, aged.name, shifts)
    return [(device.device, device.vth0_v, device.duty, device.shift_v)
            for device in found[NAND2]]


def product_delay(netlist, workdir):
    """Rise delay of A->Y at the named point, from the product's own point run
    on the aged netlist."""
    cell = cells.cell(NAND2)
    corner = kit.corner(AGED_CORNER)
    started = time.time()
    run = CellRun(cell, corner, kit.read_header(corner), netlist, kit.model_path(), workdir,
                  log=report)
    report(f"{NAND2} at {corner.name}: bench loaded in {time.time() - started:.1f} s")
    arcs = [arc for arc in cell.arcs if (arc.related, arc.output) == ("A", "Y")]
    if len(arcs) != 1 or len(arcs[0].states) != 1:
        raise AssertionError(f"{NAND2}: expected one A->Y arc with one side state, found "
                             f"{[(arc.name, arc.states) for arc in arcs]}")
    arc = arcs[0]
    edges, settings = run.points.edge_pair(arc, arc.states[0], reference.SLEW, reference.LOAD)
    rising = [edge.delay for edge in edges if edge.rising]
    if len(rising) != 1:
        raise AssertionError(f"{NAND2} at {corner.name}, {arc.name}: {len(rising)} rising "
                             "edges in one point run")
    report(f"{NAND2} {arc.name}: product rise delay {rising[0] * 1e12:.3f} ps with a step "
           f"of {settings['step'] * 1e12:.3g} ps")
    return rising[0]


def hand_delay(workdir):
    """Rise delay of the hand deck from its own meas line."""
    text = reference.read_deck(reference.HAND_DECK, kit.model_path())
    session = Session(workdir, label="hand deck")
    try:
        started = time.time()
        session.load(text)
        report(f"hand deck loaded in {time.time() - started:.1f} s")
        lines = session.command("run")
    finally:
        session.close()
    delay = reference.measured(lines, "delay_rise", reference.HAND_DECK)
    report(f"hand deck: rise delay {delay * 1e12:.3f} ps")
    return delay


@pytest.fixture(scope="module")
def aged(tmp_path_factory):
    """The analysis and the hand deck side by side, then the product's delay
    run once the aged netlist is there."""
    folder = tmp_path_factory.mktemp("ageing_faults")
    netlist = str(folder / "sky130_fd_sc_hd__nand2_1.sp")
    started = time.time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as threads:
        hand = threads.submit(in_worker, hand_delay, folder / "hand")
        devices = in_worker(functools.partial(analyse, netlist), folder / "stress")
        report(f"analysis and aged netlist done at {time.time() - started:.1f} s")
        with open(netlist) as handle:
            text = handle.read()
        outcome = {"netlist": netlist, "text": text, "devices": devices,
                   "hand": hand, "started": started}
        yield outcome
        hand.result()
    report(f"fault check workers done in {time.time() - started:.1f} s")


# hand reference
def test_literals_are_those_of_the_model_and_profile():
    report("hand literals against models/bti.toml and the fault profile")
    reference.check_literals(reference.MODEL_FILE, reference.MODEL_LITERALS)
    reference.check_literals(reference.FAULT_PROFILE, reference.PROFILE_LITERALS)


def test_hand_shift_gives_the_worked_value():
    worked = reference.hand_shift(lifetime=10.0)
    report(f"hand shift at 10 years {worked * 1e3:.4f} mV, at the fault profile "
           f"{reference.hand_shift() * 1e3:.4f} mV")
    assert abs(worked - 58.36e-3) <= 0.01e-3
    assert reference.hand_shift(1.0) == pytest.approx(2 * reference.hand_shift(), rel=1e-12)


@pytest.mark.parametrize("text, words", [
    ("[time]\nexponent = 0.16666666666666666\n", ["calibration.shift_mv", "missing"]),
    ("[calibration\nshift_mv = 30.0\n", ["not valid TOML"]),
    ("[calibration]\nshift_mv = \"thirty\"\n", ["calibration.shift_mv", "'thirty'"]),
    ("[calibration]\nshift_mv = 30.001\n", ["calibration.shift_mv", "30.001"]),
])
def test_literal_files_refused(tmp_path, text, words):
    path = write(tmp_path, "model.toml", text)
    refused(reference.check_literals, path, {"calibration.shift_mv": 30.0},
            words=[path] + words)


def test_missing_literal_file_refused(tmp_path):
    path = str(tmp_path / "absent.toml")
    refused(reference.check_literals, path, {"lifetime_years": 1.0}, words=[path])


def test_hand_deck_holds_the_hand_shifts():
    text = reference.read_deck(reference.HAND_DECK, "kit.lib")
    found = reference.gate_sources(text, reference.HAND_DECK)
    report(f"hand deck gate sources {found}")
    differences = reference.source_differences(found, reference.hand_list(),
                                               reference.DECK_LIMIT_V)
    assert not differences, "hand deck shifts differ from the hand list: " + \
        "; ".join(differences)


def test_hand_deck_has_the_cell_devices():
    deck = reference.mosfets(reference.read_deck(reference.HAND_DECK, "kit.lib"),
                             reference.HAND_DECK)
    with open(reference.CELL_NETLIST) as handle:
        cell = reference.mosfets(handle.read(), reference.CELL_NETLIST)
    report(f"hand deck devices {sorted(deck)}, cell devices {sorted(cell)}")
    assert {name: entry[4:] for name, entry in deck.items()} == \
        {name: entry[4:] for name, entry in cell.items()}


def test_hand_deck_runs_at_the_named_point():
    slew, load = reference.deck_point(reference.read_deck(reference.HAND_DECK, "kit.lib"),
                                      reference.HAND_DECK)
    report(f"hand deck slew {slew * 1e12:.4f} ps (named {reference.SLEW * 1e12:.4f} ps), "
           f"load {load * 1e15:g} fF")
    assert abs(slew - reference.SLEW) <= reference.POINT_LIMIT
    assert load == pytest.approx(reference.LOAD, rel=1e-12, abs=0)


# gate source parser and its errors
SOURCE_DECK = """* gate sources
.subckt pair A B VGND VNB VPB VPWR Y
XMPA Y a_pin VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
{source}
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8
+ w=0.65 l=0.15
VSIDE B VGND 1.8
.ends
"""


@pytest.mark.parametrize("source, expected", [
    ("VBTI a_pin A 0.125742", ("+", 0.125742)),
    ("VBTI A a_pin 0.125742", ("-", 0.125742)),
    ("VBTI a_pin A dc 125.742m", ("+", 0.125742)),
    ("VBTI a_pin A -0.01", ("-", 0.01)),
])
def test_gate_sources_parsed(source, expected):
    found = reference.gate_sources(SOURCE_DECK.format(source=source), "pair.sp")
    report(f"{source}: {found}")
    assert [entry[:2] for entry in found] == [("XMPA", expected[0])]
    assert found[0][2] == pytest.approx(expected[1], rel=1e-12, abs=0)


def test_gate_with_a_drain_is_no_gate_pin():
    text = SOURCE_DECK.format(source="VBTI a_pin A 0.1\nRX a_pin Y 1k")
    found = reference.gate_sources(text, "pair.sp")
    report(f"gate node with a resistor on it: {found}")
    assert found == []


@pytest.mark.parametrize("source, words", [
    ("VBTI a_pin A 0,12", ["VBTI", "'0,12'"]),
    ("VBTI a_pin A", ["VBTI", "no plain DC value"]),
    ("VBTI a_pin A pwl(0 0 1n 0.1)", ["VBTI", "pwl(0", "no plain DC value"]),
    ("VBTI a_pin a_pin 0.1", ["VBTI", "both ends"]),
])
def test_garbled_gate_sources_refused(source, words):
    refused(reference.gate_sources, SOURCE_DECK.format(source=source), "pair.sp",
            words=["pair.sp"] + words)


@pytest.mark.parametrize("text, words", [
    ("+ w=1 l=1\n", ["pair.sp:1", "continuation"]),
    ("XMP y a vpwr sky130_fd_pr__pfet_01v8 w=1 l=1\n", ["XMP", "3 nodes"]),
    ("XMP y a vpwr vpwr sky130_fd_pr__pfet_01v8 l=1\n", ["XMP", "no w"]),
    ("XMP y a vpwr vpwr sky130_fd_pr__pfet_01v8 w=wide l=1\n", ["XMP w", "'wide'"]),
])
def test_garbled_devices_refused(text, words):
    refused(reference.mosfets, text, "pair.sp", words=["pair.sp"] + words)


# limits of the comparisons
SHIFT = reference.hand_shift()


@pytest.mark.parametrize("offset, agrees", [
    (0.0499e-3, True), (-0.0499e-3, True), (0.0501e-3, False), (-0.0501e-3, False),
])
def test_source_limit(offset, agrees):
    found = [("XMPA", "+", SHIFT + offset), ("XMPB", "+", SHIFT)]
    differences = reference.source_differences(found, reference.hand_list(),
                                               reference.SOURCE_LIMIT_V)
    report(f"offset {offset * 1e3:+.4f} mV: {differences}")
    assert (not differences) == agrees
    if not agrees:
        assert differences == [f"XMPA product +{(SHIFT + offset) * 1e3:.4f} mV, "
                               f"hand +{SHIFT * 1e3:.4f} mV"]


@pytest.mark.parametrize("found, named", [
    ([("XMPA", "-", SHIFT), ("XMPB", "+", SHIFT)], ["XMPA"]),
    ([("XMPA", "+", SHIFT)], ["XMPB", "none"]),
    ([("XMNA", "+", SHIFT), ("XMNB", "+", SHIFT)], ["XMNA", "XMNB", "XMPA", "XMPB"]),
    ([("XMPA", "+", SHIFT), ("XMPB", "+", SHIFT), ("XMNA", "+", 0.0)], ["XMNA"]),
    ([("XMPA", "+", SHIFT), ("XMPB", "+", SHIFT), ("XMPB", "+", SHIFT)],
     ["more than one source"]),
    ([], ["XMPA", "XMPB"]),
])
def test_source_lists_that_differ(found, named):
    differences = reference.source_differences(found, reference.hand_list(),
                                               reference.SOURCE_LIMIT_V)
    report(f"{found}: {differences}")
    assert differences
    for word in named:
        assert word in "; ".join(differences)


@pytest.mark.parametrize("hand, offset, agrees", [
    # 5% of 132 ps is above 2 ps
    (132e-12, 6.59e-12, True), (132e-12, -6.59e-12, True),
    (132e-12, 6.61e-12, False), (132e-12, -6.61e-12, False),
    # 2 ps is above 5% of 20 ps
    (20e-12, 1.99e-12, True), (20e-12, -1.99e-12, True),
    (20e-12, 2.01e-12, False), (20e-12, -2.01e-12, False),
])
def test_delay_limit(hand, offset, agrees):
    report(f"hand {hand * 1e12:g} ps, product {offset * 1e12:+.2f} ps, limit "
           f"{reference.delay_limit(hand) * 1e12:.2f} ps")
    assert reference.delay_agrees(hand + offset, hand) == agrees


def test_delay_limit_is_the_greater_bound():
    report("delay limits at 132, 20 and 40 ps")
    assert reference.delay_limit(132e-12) == pytest.approx(6.6e-12, rel=1e-12, abs=0)
    assert reference.delay_limit(20e-12) == 2e-12
    assert reference.delay_limit(40e-12) == pytest.approx(2e-12, rel=1e-12, abs=0)


# hand deck reading and its errors
def test_deck_without_models_refused(tmp_path):
    path = write(tmp_path, "deck.sp", '* deck\n.lib "kit.lib" tt\n')
    refused(reference.read_deck, path, "kit.lib", words=[path, "${models}"])


def test_deck_with_another_placeholder_refused(tmp_path):
    path = write(tmp_path, "deck.sp", '* deck\n.lib "${models}" ${corner}\n')
    refused(reference.read_deck, path, "kit.lib", words=[path, "${corner}"])


def test_garbled_placeholder_refused(tmp_path):
    path = write(tmp_path, "deck.sp", '* deck\n.lib "${models}" $\n')
    refused(reference.read_deck, path, "kit.lib", words=[path, "garbled"])


def test_missing_deck_refused(tmp_path):
    path = str(tmp_path / "absent.sp")
    refused(reference.read_deck, path, "kit.lib", words=[path])


POINT_DECK = "* point\nva a 0 {ramp}\ncy y 0 {load}\n"


@pytest.mark.parametrize("ramp, load, words", [
    ("pwl(0 1.8 100p 1.8 188.5549p 0)", None, ["cy", "missing"]),
    ("pwl(0 1.8 100p 1.8 188.5549p)", "10f", ["va", "pairs"]),
    ("pwl(0 1.8 100p 1.8 188,5549p 0)", "10f", ["va", "'188,5549p'"]),
    ("pwl(0 0 100p 0 188.5549p 1.8)", "10f", ["va", "0 falls"]),
    ("dc 1.8", "10f", ["va", "'dc 1.8'"]),
    ("pwl(0 1.8 100p 1.8 188.5549p 0)", "10f ic=0 x", ["cy", "no plain capacitance"]),
])
def test_garbled_point_refused(ramp, load, words):
    text = POINT_DECK.format(ramp=ramp, load=load)
    if load is None:
        text = text.replace("cy y 0 None\n", "")
    refused(reference.deck_point, text, "point.sp", words=["point.sp"] + words)


def test_missing_meas_value_refused():
    refused(reference.measured, ["delay_rise failed!"], "delay_rise", "deck.sp",
            words=["deck.sp", "delay_rise"])


# the product against both references
def test_gate_sources_match_the_hand_list(aged):
    for device, vth0, duty, shift in aged["devices"]:
        report(f"product {device}: Vth0 {vth0:.5f} V, duty {duty:.4g}, shift "
               f"{shift * 1e3:.4f} mV")
    found = reference.gate_sources(aged["text"], aged["netlist"])
    hand = reference.hand_list()
    report("gate sources of the aged netlist: " + ", ".join(
        f"{device} {sign}{value * 1e3:.4f} mV" for device, sign, value in found))
    report("hand list: " + ", ".join(
        f"{device} {sign}{value * 1e3:.4f} mV" for device, sign, value in hand))
    differences = reference.source_differences(found, hand, reference.SOURCE_LIMIT_V)
    assert not differences, "gate sources differ from the hand list: " + \
        "; ".join(differences)


def test_aged_delay_matches_the_hand_deck(aged):
    product = in_worker(functools.partial(product_delay, aged["netlist"]),
                        os.path.join(os.path.dirname(aged["netlist"]), "bench"))
    hand = aged["hand"].result()
    limit = reference.delay_limit(hand)
    report(f"aged rise delay at slew {reference.SLEW * 1e12:.4f} ps, load "
           f"{reference.LOAD * 1e15:g} fF: product {product * 1e12:.3f} ps, hand deck "
           f"{hand * 1e12:.3f} ps, apart {(product - hand) * 1e12:+.3f} ps "
           f"({100 * (product - hand) / hand:+.2f}%), limit {limit * 1e12:.3f} ps "
           f"({time.time() - aged['started']:.1f} s)")
    assert reference.delay_agrees(product, hand), \
        (f"aged delay misses the hand-shifted deck: product {product * 1e12:.3f} ps, hand "
         f"deck {hand * 1e12:.3f} ps, limit {limit * 1e12:.3f} ps")
