"""Aged cell netlists"""
import math
import re

from .model import AgeingError
from .stress import code_words, is_code, logical_lines, mosfet, pfets, split_element

_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)
_GATE = re.compile(r"^(\s*\S+\s+\S+\s+)(\S+)")


def _unique(base, taken):
    """base, or base with the first free suffix, checked without case."""
    name, count = base, 1
    while name.lower() in taken:
        count += 1
        name = f"{base}_{count}"
    taken.add(name.lower())
    return name


def aged_text(cell, shifts):
    """The cell's subcircuit with a DC source of +shift between each pFET's
    gate net and its gate pin, so that every pFET is weaker by its shift."""
    devices = pfets(cell)
    names = [device.name for device in devices]
    missing = [name for name in names if name not in shifts]
    extra = sorted(name for name in shifts if name not in names)
    if missing:
        raise AgeingError(f"{cell.netlist}: no shift for the pFET {', '.join(missing)}")
    if extra:
        raise AgeingError(f"{cell.netlist}: a shift for {', '.join(extra)}, which is no pFET "
                          f"of {cell.name}")
    for name in names:
        value = shifts[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0:
            raise AgeingError(f"{cell.netlist}: the shift of {name} is {value!r}; it must be "
                              "a finite number of volts, not below 0")

    # gather the names in use
    lines = logical_lines(cell.netlist_text(), cell.netlist)
    nodes, elements = {port.lower() for port in cell.ports}, set()
    for _, line in lines:
        if is_code(line) and not line.lstrip().startswith("."):
            words = code_words(line)
            elements.add(words[0].lower())
            nodes.update(word.lower() for word in split_element(words)[0])

    # put a source in front of every pFET gate
    written = []
    for _, line in lines:
        words = code_words(line) if is_code(line) else []
        parsed = mosfet(words)
        if not parsed or words[0] not in shifts:
            written.append(line)
            continue
        name, gate = words[0], parsed[0][1]
        pin = _unique(f"{gate}_bti_{name.lower()}", nodes)
        source = _unique(f"VBTI_{name}", elements)
        written.append(_GATE.sub(lambda match: match.group(1) + pin, line, count=1))
        written.append(f"{source} {pin} {gate} {shifts[name]:.12g}")
    return "\n".join(written) + "\n"


def _volts(where, word):
    match = _NUMBER.fullmatch(word)
    if not match:
        raise AgeingError(f"{where}: '{word}' is not a DC value")
    scale = _SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def gate_sources(text, where="netlist"):
    """(device, sign, volts) of every MOSFET whose gate pin is fed through a DC
    voltage source, with sign '+' where the pin sits above the gate net."""
    ports, elements = set(), []
    for number, line in logical_lines(text, where):
        if not is_code(line):
            continue
        words = code_words(line)
        if words[0].lower() == ".subckt":
            ports.update(word.lower() for word in words[2:])
        elif not words[0].startswith("."):
            elements.append((number, words))

    # sort the elements into sources, MOSFETs and the rest
    sources, devices, touches = [], [], {}
    for number, words in elements:
        parsed = mosfet(words)
        if words[0][0].lower() == "v":
            positional, _ = split_element(words)
            if len(positional) < 3:
                raise AgeingError(f"{where}:{number}: {words[0]} has too few words for a "
                                  "voltage source")
            plus, minus, *value = positional
            if value and value[0].lower() == "dc":
                value = value[1:]
            if len(value) != 1:
                raise AgeingError(f"{where}:{number}: {words[0]} is no plain DC source "
                                  f"('{' '.join(positional[2:])}')")
            sources.append((number, words[0], plus.lower(), minus.lower(),
                            _volts(f"{where}:{number}", value[0])))
        elif parsed:
            nodes = [node.lower() for node in parsed[0]]
            devices.append((number, words[0], nodes))
            for position, node in enumerate(nodes):
                if position != 1:
                    touches[node] = touches.get(node, 0) + 1
        else:
            for node in split_element(words)[0]:
                touches[node.lower()] = touches.get(node.lower(), 0) + 1

    # a gate pin node holds gates and one source, nothing else
    found = []
    for number, device, nodes in devices:
        gate = nodes[1]
        feeding = [source for source in sources if gate in source[2:4]]
        if not feeding or gate in ports or touches.get(gate):
            continue
        if len(feeding) > 1:
            raise AgeingError(f"{where}:{number}: the gate of {device} is fed by "
                              f"{', '.join(source[1] for source in feeding)}; a gate pin "
                              "takes one source")
        _, _, plus, minus, value = feeding[0]
        if plus == minus:
            raise AgeingError(f"{where}:{number}: {feeding[0][1]} has both ends on {plus}")
        rise = value if plus == gate else -value
        found.append((device, "+" if rise >= 0 else "-", abs(rise)))
    return found
