"""Hand reference of the ageing fault check"""
import math
import os
import re
import string
import tomllib

TESTS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TESTS)
MODEL_FILE = os.path.join(ROOT, "models", "bti.toml")
FAULT_PROFILE = os.path.join(TESTS, "cases", "fault_profile.toml")
HAND_DECK = os.path.join(TESTS, "cases", "nand2_aged_fault.sp")
CELL_NETLIST = os.path.join(ROOT, "cells", "sky130_fd_sc_hd__nand2_1.sp")

# literals of models/bti.toml
CALIBRATION_SHIFT_V = 30.0e-3
CALIBRATION_YEARS = 10.0
CALIBRATION_OVERDRIVE_V = 0.7
TIME_EXPONENT = 1 / 6
OVERDRIVE_EXPONENT = 3.0
HALF_DUTY_FACTOR = 0.5
WORKED_VTH0_V = -0.69901

# literals of the fault profile
LIFETIME_YEARS = 1000.0
STRESS_SUPPLY_V = 1.8

MODEL_LITERALS = {
    "calibration.shift_mv": 30.0,
    "calibration.lifetime_years": CALIBRATION_YEARS,
    "calibration.temperature_c": 125.0,
    "calibration.overdrive_v": CALIBRATION_OVERDRIVE_V,
    "time.exponent": TIME_EXPONENT,
    "overdrive.exponent": OVERDRIVE_EXPONENT,
    "duty.half": HALF_DUTY_FACTOR,
    "duty.rule": "linear",
    "worked.model": "sky130_fd_pr__pfet_01v8_hvt",
    "worked.w_um": 1.0,
    "worked.l_um": 0.15,
    "worked.vth0_v": WORKED_VTH0_V,
}
PROFILE_LITERALS = {
    "lifetime_years": LIFETIME_YEARS,
    "stress_temperature_c": 125.0,
    "stress_supply_v": STRESS_SUPPLY_V,
    "signal_probability": 0.5,
}

# the named table point, the third slew of the base grid
SLEW = 10e-12 * 150 ** (1 / 3)
LOAD = 10e-15
RAMP_SHARE = 0.6
VDD = 1.8

# limits
SOURCE_LIMIT_V = 0.05e-3
DECK_LIMIT_V = 0.01e-3
POINT_LIMIT = 0.01e-12
DELAY_SHARE = 0.05
DELAY_FLOOR = 2e-12

_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)
_MOSFET_MODEL = re.compile(r"sky130_fd_pr__[np]fet", re.I)


class FaultCheckError(ValueError):
    """A reference file or netlist that the fault check can't read."""


# hand calculation
def hand_shift(duty_factor=HALF_DUTY_FACTOR, lifetime=LIFETIME_YEARS):
    """Mean shift of the worked pFET, at the fault profile unless another
    lifetime is given, in volts."""
    overdrive = STRESS_SUPPLY_V - abs(WORKED_VTH0_V)
    return (duty_factor * CALIBRATION_SHIFT_V
            * (lifetime / CALIBRATION_YEARS) ** TIME_EXPONENT
            * (overdrive / CALIBRATION_OVERDRIVE_V) ** OVERDRIVE_EXPONENT)


def hand_list():
    """Gate sources of nand2_1: both pFETs at duty 0.5, no nFET."""
    return [("XMPA", "+", hand_shift()), ("XMPB", "+", hand_shift())]


def check_literals(path, literals):
    """Raise unless every dotted key of the TOML file holds its literal."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise FaultCheckError(f"{path}: can't read the file ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise FaultCheckError(f"{path}: not valid TOML ({error})") from None
    for key, literal in literals.items():
        value = data
        for part in key.split("."):
            if not isinstance(value, dict) or part not in value:
                raise FaultCheckError(f"{path}: key {key} is missing")
            value = value[part]
        if isinstance(literal, str):
            agrees = value == literal
        else:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise FaultCheckError(f"{path}: {key} = {value!r} is not a number")
            agrees = math.isclose(value, literal, rel_tol=1e-12, abs_tol=0)
        if not agrees:
            raise FaultCheckError(f"{path}: {key} = {value!r}, but the hand calculation "
                                  f"takes {literal!r}")


# netlist reading
def volts(where, name, word):
    """A SPICE number with an optional scale suffix."""
    match = _NUMBER.fullmatch(word)
    if not match:
        raise FaultCheckError(f"{where}: {name} = '{word}' is not a number")
    scale = _SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def elements(text, where):
    """(line number, name, positional words, parameters) of every element,
    with continuations joined and comments left out, and the subcircuit ports."""
    lines, ports = [], set()
    for number, raw in enumerate(text.splitlines(), 1):
        code = re.split(r";|\s\$", raw)[0].strip()
        if not code or code.startswith("*"):
            continue
        if code.startswith("+"):
            if not lines:
                raise FaultCheckError(f"{where}:{number}: a continuation line with nothing "
                                      "before it")
            lines[-1][1] += " " + code[1:]
            continue
        lines.append([number, code])
    found = []
    for number, code in lines:
        words = re.sub(r"\s*=\s*", "=", code).split()
        if words[0].lower() == ".subckt":
            ports.update(word.lower() for word in words[2:])
        if words[0].startswith("."):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        found.append((number, words[0], positional, parameters))
    return found, ports


def mosfets(text, where):
    """{device: (drain, gate, source, body, model, w, l)} of every sky130_fd_pr MOSFET."""
    found = {}
    for number, name, positional, parameters in elements(text, where)[0]:
        if name[0].lower() not in "xm" or not positional \
                or not _MOSFET_MODEL.match(positional[-1]):
            continue
        if len(positional) != 5:
            raise FaultCheckError(f"{where}:{number}: {name} has {len(positional) - 1} nodes; "
                                  "a MOSFET has drain, gate, source and body")
        sizes = []
        for key in ("w", "l"):
            if key not in parameters:
                raise FaultCheckError(f"{where}:{number}: {name} has no {key}")
            sizes.append(volts(f"{where}:{number}", f"{name} {key}", parameters[key]))
        nodes = tuple(node.lower() for node in positional[:4])
        found[name.upper()] = nodes + (positional[4].lower(), *sizes)
    return found


def gate_sources(text, where):
    """(device, sign, volts) of every MOSFET whose gate node is touched by
    gates and exactly one voltage source, nothing else, and is no port. The
    sign is '+' where the gate sits above the other end of the source."""
    found_elements, ports = elements(text, where)
    devices = mosfets(text, where)
    touches = {}
    for number, name, positional, parameters in found_elements:
        if name.upper() in devices:
            nodes = devices[name.upper()][:4]
            terminals = [(node, "gate" if position == 1 else "other")
                         for position, node in enumerate(nodes)]
        elif name[0].lower() == "v":
            terminals = [(node.lower(), "source") for node in positional[:2]]
        else:
            terminals = [(node.lower(), "other") for node in positional]
        for node, kind in terminals:
            touches.setdefault(node, []).append((kind, number, name, positional))

    found = []
    for device, nodes in sorted(devices.items()):
        gate = nodes[1]
        kinds = [entry[0] for entry in touches[gate]]
        sources = {entry[1] for entry in touches[gate] if entry[0] == "source"}
        if gate in ports or "other" in kinds or len(sources) != 1:
            continue
        _, number, name, positional = next(entry for entry in touches[gate]
                                           if entry[0] == "source")
        value = positional[2:]
        if value and value[0].lower() == "dc":
            value = value[1:]
        if len(value) != 1:
            raise FaultCheckError(f"{where}:{number}: {name} = '{' '.join(positional[2:])}' "
                                  "is no plain DC value")
        plus, minus = (node.lower() for node in positional[:2])
        if plus == minus:
            raise FaultCheckError(f"{where}:{number}: {name} has both ends on {plus}")
        level = volts(f"{where}:{number}", name, value[0])
        rise = level if plus == gate else -level
        found.append((device, "+" if rise >= 0 else "-", abs(rise)))
    return found


def source_differences(found, hand, limit):
    """Lines naming each device whose gate source is missing, extra, of the
    other sign or further than limit from the hand value."""
    def text(entry):
        return "none" if entry is None else f"{entry[1]}{entry[2] * 1e3:.4f} mV"

    differences = []
    for label, entries in (("product", found), ("hand list", hand)):
        names = [entry[0].upper() for entry in entries]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            differences.append(f"{label} gives {', '.join(twice)} more than one source")
    product = {entry[0].upper(): entry for entry in found}
    wanted = {entry[0].upper(): entry for entry in hand}
    for device in sorted(set(product) | set(wanted)):
        ours, theirs = product.get(device), wanted.get(device)
        if ours is None or theirs is None or ours[1] != theirs[1] \
                or not abs(ours[2] - theirs[2]) <= limit:
            differences.append(f"{device} product {text(ours)}, hand {text(theirs)}")
    return differences


def delay_limit(hand):
    return max(DELAY_SHARE * hand, DELAY_FLOOR)


def delay_agrees(product, hand):
    return abs(product - hand) <= delay_limit(hand)


# hand deck
def read_deck(path, models):
    """The hand deck with the kit's model path in place of ${models}."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise FaultCheckError(f"{path}: can't read the deck ({error.strerror})") from None
    template = string.Template(text)
    if "models" not in template.get_identifiers():
        raise FaultCheckError(f"{path}: the deck has no ${{models}} for the kit's model path")
    try:
        return template.substitute(models=models)
    except KeyError as error:
        raise FaultCheckError(f"{path}: the deck names ${{{error.args[0]}}}, which the "
                              "check does not fill") from None
    except ValueError as error:
        raise FaultCheckError(f"{path}: a garbled $ placeholder ({error})") from None


def deck_point(text, where, ramp="va", load="cy"):
    """Slew and load of the hand deck: the 20% to 80% time of the falling
    ramp of A, from its 0 to 100% length, and the capacitor on Y."""
    found = {name.lower(): (number, positional)
             for number, name, positional, _ in elements(text, where)[0]}
    for name in (ramp, load):
        if name not in found:
            raise FaultCheckError(f"{where}: element {name} is missing")

    # read the ramp
    number, positional = found[ramp]
    wave = " ".join(positional[2:])
    match = re.fullmatch(r"pwl\s*\(([^()]*)\)", wave, re.I)
    words = match.group(1).split() if match else []
    if not words or len(words) % 2:
        raise FaultCheckError(f"{where}:{number}: {ramp} = '{wave}' is no pwl of time, "
                              "level pairs")
    values = [volts(f"{where}:{number}", ramp, word) for word in words]
    pairs = list(zip(values[::2], values[1::2]))
    falls = [(start, end) for (start, high), (end, low) in zip(pairs, pairs[1:])
             if high == VDD and low == 0.0]
    if len(falls) != 1:
        raise FaultCheckError(f"{where}:{number}: {ramp} = '{wave}' holds {len(falls)} falls "
                              f"from {VDD:g} V to 0, not one")
    start, end = falls[0]

    # read the load
    number, positional = found[load]
    if len(positional) != 3:
        raise FaultCheckError(f"{where}:{number}: {load} = '{' '.join(positional[2:])}' is "
                              "no plain capacitance")
    return (end - start) * RAMP_SHARE, volts(f"{where}:{number}", load, positional[2])


def measured(lines, name, where):
    """A value that ngspice printed for one meas line of a deck."""
    for line in lines:
        match = re.match(rf"\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", line, re.I)
        if match:
            return float(match.group(1))
    raise FaultCheckError(f"{where}: ngspice printed no value for {name}: "
                          + " | ".join(line.strip() for line in lines[-5:]))
