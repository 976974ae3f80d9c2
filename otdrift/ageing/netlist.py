"""Aged cell netlists"""
import math
import re

from .model import AgeingError
from .stress import code_words, is_code, logical_lines, mosfet, pfets, split_element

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


def source_values(text, instance="xdut"):
    """The gate sources of an aged subcircuit with their shifts, named as
    ngspice names them in a bench that places the subcircuit as instance."""
    found = {}
    for _, line in logical_lines(text, "aged netlist"):
        words = code_words(line) if is_code(line) else []
        if words and words[0].upper().startswith("VBTI_"):
            try:
                found[f"v.{instance}.{words[0].lower()}"] = float(words[-1])
            except ValueError:
                raise AgeingError(f"aged netlist: gate source {words[0]} has no value in volts "
                                  f"('{words[-1]}')") from None
    return found
