"""Liberty writer"""
import json
import math
import os

from .. import cells as catalogue
from .. import kit

HEADER_ATTRIBUTES = kit.UNITS
THRESHOLDS = kit.NUMBERS
PG_PINS = (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"),
           ("VPWR", "primary_power"))


class LibertyError(ValueError):
    """Measured data that can't be written as Liberty."""


class MissingResults(LibertyError):
    """Cells of the catalogue that have no result yet."""


def number(value):
    if not math.isfinite(value):
        raise LibertyError(f"a measured value of {value} can't be written")
    return f"{value:.7g}"


def numbers(values):
    return ", ".join(number(v) for v in values)


class Writer:
    def __init__(self, header, library_name, corner):
        self.header = header
        self.name = library_name
        self.corner = corner
        self.templates = {}
        self.lines = []

    def template(self, rows, columns, power=False, kind=None):
        """A table template; columns None makes a table in the slew alone. kind
        is delay, energy, constraint (related and constrained slews) or pulse
        (related slew)."""
        kind = kind or ("energy" if power else "delay")
        name = f"{kind}_{rows}" + (f"x{columns}" if columns is not None else "")
        self.templates[name] = (rows, columns, kind)
        return name

    def table(self, indent, group, template, index_1, index_2, values, scale):
        pad = " " * indent
        out = [f"{pad}{group} ({template}) {{",
               f"{pad}  index_1 (\"{numbers(index_1)}\");"]
        if index_2 is None:
            values = [[row[0] for row in values]]
        else:
            out.append(f"{pad}  index_2 (\"{numbers(index_2)}\");")
        out.append(f"{pad}  values ( \\")
        rows = [f"{pad}    \"{numbers(v / scale for v in row)}\"" for row in values]
        out.append(", \\\n".join(rows) + " \\")
        out.append(f"{pad}  );")
        out.append(f"{pad}}}")
        return out

    def pin_power(self, cell, pin, result):
        """A latch input's energy with the output quiet, in its slew alone."""
        try:
            table = result["pin_power"][pin]
        except (KeyError, TypeError):
            raise LibertyError(f"{cell.name}: the result has no internal energy of pin "
                               f"{pin}") from None
        template = self.template(len(table["slews"]), None, kind="energy")
        index = [slew / self.header.time_scale for slew in table["slews"]]
        out = ["      internal_power () {"]
        for group in ("rise_power", "fall_power"):
            out += self.table(8, group, template, index, None,
                              [[value] for value in table[group]], self.header.energy_scale)
        return out + ["      }"]

    def three_state_power(self, cell, enable, arcs):
        """Energies of a three-state output's enable and disable edges, in one
        group for each state of the side pins: where the output is enabled
        high, the enable's rise and the disable's fall (1 to Z), and where it
        is enabled low, the disable's rise (0 to Z) and the enable's fall. The
        enable tables share the enable arc's grid, and the disable tables are
        in its own slews alone."""
        name = f"{enable['related']}->{enable['output']}"
        disables = [a for a in arcs if a.get("kind") == catalogue.DISABLE
                    and (a["related"], a["output"]) == (enable["related"], enable["output"])]
        if len(disables) != 1 or any("three_state_energy" not in record
                                     for record in [enable] + disables):
            raise LibertyError(f"{cell.name}: the result has no energies of the enable and "
                               f"disable edges of {name}")
        disable = disables[0]
        h = self.header
        enable_slews = [slew / h.time_scale for slew in enable["slews"]]
        loads = [load / h.cap_scale for load in enable["loads"]]
        disable_slews = [slew / h.time_scale for slew in disable["slews"]]
        grid = self.template(len(enable_slews), len(loads), power=True)
        line = self.template(len(disable_slews), None, kind="energy")
        for record, rows, columns in ((enable, len(enable_slews), len(loads)),
                                      (disable, len(disable_slews), 1)):
            for group in ("rise_power", "fall_power"):
                values = record.get(group)
                if not isinstance(values, list) or len(values) != rows or any(
                        not isinstance(row, list) or len(row) != columns for row in values):
                    raise LibertyError(f"{cell.name}: {name} {record['kind']} {group} does not "
                                       f"fill its {rows} by {columns} grid")
        rise_when, fall_when = enable["states"]
        groups = ((rise_when, (("rise_power", enable), ("fall_power", disable))),
                  (fall_when, (("rise_power", disable), ("fall_power", enable))))
        out = []
        for when, tables in groups:
            out += ["      internal_power () {", f"        related_pin : \"{enable['related']}\";",
                    f"        when : \"{when}\";"]
            for group, record in tables:
                if record is enable:
                    out += self.table(8, group, grid, enable_slews, loads, record[group],
                                      h.energy_scale)
                else:
                    out += self.table(8, group, line, disable_slews, None, record[group],
                                      h.energy_scale)
            out.append("      }")
        return out

    def constraints(self, cell, pin, result):
        """Setup and hold on the constrained pin, and pulse width on the enable."""
        out = []
        time_unit = self.header.time_scale
        found = [c for c in result.get("constraints", []) if c["constrained"] == pin]
        wanted = {c.kind for c in cell.constraints if c.constrained == pin}
        missing = wanted - {c["kind"] for c in found}
        if missing:
            raise LibertyError(f"{cell.name}: the result has no {', '.join(sorted(missing))} "
                               f"of pin {pin}")
        for constraint in found:
            groups = []
            for edge in ("rise", "fall"):
                group = f"{edge}_constraint"
                grid = cell.constraint_grids.get((constraint["kind"], edge))
                written = grid is not None and not grid.left_out
                if written != (group in constraint) or \
                        (grid is not None and grid.left_out and
                         group not in constraint.get("left_out", {})):
                    raise LibertyError(f"{cell.name}: the result's {constraint['kind']} of pin "
                                       f"{pin} does not hold the {group} that the catalogue "
                                       "asks for")
                if written:
                    groups.append((group, grid))
            if not groups:
                continue
            out += ["      timing () {", f"        related_pin : \"{constraint['related']}\";",
                    f"        timing_type : {constraint['kind']};"]
            for group, grid in groups:
                table = constraint[group]
                check_constraint_table(cell, f"{constraint['kind']} {group} of pin {pin}", table,
                                       grid, constraint["kind"] == catalogue.PULSE)
                related = [slew / time_unit for slew in table["related_slews"]]
                if constraint["kind"] == catalogue.PULSE:
                    template = self.template(len(related), None, kind="pulse")
                    out += self.table(8, group, template, related, None,
                                      [[value] for value in table["values"]], time_unit)
                else:
                    constrained = [slew / time_unit for slew in table["constrained_slews"]]
                    template = self.template(len(related), len(constrained), kind="constraint")
                    out += self.table(8, group, template, related, constrained, table["values"],
                                      time_unit)
            out.append("      }")
        return out

    def cell(self, cell, result):
        h = self.header
        time_unit, cap_unit = h.time_scale, h.cap_scale
        power_unit, energy_unit = h.power_scale, h.energy_scale
        width, height = kit.kit("sky130hd")["site_um"]
        leakage = result["leakage"]
        out = [f"  cell ({cell.name}) {{",
               f"    area : {number(cell.sites * width * height)};",
               f"    cell_leakage_power : {number(sum(x['value'] for x in leakage) / len(leakage) / power_unit)};"]
        if h.driver_waveform["name"]:
            out += [f"    driver_waveform_rise : \"{h.driver_waveform['name']}\";",
                    f"    driver_waveform_fall : \"{h.driver_waveform['name']}\";"]
        for entry in leakage:
            out += ["    leakage_power () {", f"      when : \"{entry['when']}\";",
                    f"      value : {number(entry['value'] / power_unit)};", "    }"]
        for pin, kind in PG_PINS:
            out += [f"    pg_pin ({pin}) {{", f"      pg_type : {kind};",
                    f"      voltage_name : {pin};", "    }"]
        if cell.latch:
            out += [f"    latch ({cell.latch.state}, {cell.latch.state}_N) {{",
                    f"      enable : \"{cell.latch.enable}\";",
                    f"      data_in : \"{cell.latch.data}\";", "    }"]
        for pin in cell.inputs:
            caps = result["pins"][pin]
            rise, fall = caps["rise_capacitance"] / cap_unit, caps["fall_capacitance"] / cap_unit
            if rise <= 0 or fall <= 0:
                raise LibertyError(f"{cell.name}: pin {pin} has a capacitance of zero or less")
            out += [f"    pin ({pin}) {{", "      direction : input;"]
            if cell.latch and pin == cell.latch.enable:
                out.append("      clock : true;")
            out += [f"      capacitance : {number(max(rise, fall))};",
                    f"      rise_capacitance : {number(rise)};",
                    f"      fall_capacitance : {number(fall)};",
                    f"      max_transition : {h.attributes['default_max_transition']};",
                    "      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]
            if cell.latch:
                out += self.pin_power(cell, pin, result)
                out += self.constraints(cell, pin, result)
            out.append("    }")
        for output in cell.outputs:
            out += [f"    pin ({output}) {{", "      direction : output;",
                    f"      function : \"{cell.functions[output]}\";"]
            if output in cell.three_state:
                try:
                    own = result["outputs"][output]["capacitance"] / cap_unit
                except (KeyError, TypeError):
                    raise LibertyError(f"{cell.name}: the result has no capacitance of the "
                                       f"three-state output {output}") from None
                if own <= 0:
                    raise LibertyError(f"{cell.name}: pin {output} has a capacitance of zero "
                                       "or less")
                out += [f"      three_state : \"{cell.three_state[output]}\";",
                        f"      capacitance : {number(own)};"]
            out += [f"      max_capacitance : {number(result['max_capacitance'][output] / cap_unit)};",
                    f"      max_transition : {h.attributes['default_max_transition']};",
                    "      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]
            for arc in [a for a in result["arcs"] if a["output"] == output]:
                kind = arc.get("kind", catalogue.COMBINATIONAL)
                index_1 = [slew / time_unit for slew in arc["slews"]]
                if kind == catalogue.DISABLE:
                    template = self.template(len(arc["slews"]), None, kind="delay")
                    index_2, groups = None, ("cell_rise", "cell_fall")
                else:
                    template = self.template(len(arc["slews"]), len(arc["loads"]))
                    index_2 = [load / cap_unit for load in arc["loads"]]
                    groups = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
                out += ["      timing () {", f"        related_pin : \"{arc['related']}\";",
                        f"        timing_sense : {arc['sense']};",
                        f"        timing_type : {kind};"]
                if arc["when"]:
                    out += [f"        when : \"{arc['when']}\";",
                            f"        sdf_cond : \"{arc['when']}\";"]
                for group in groups:
                    out += self.table(8, group, template, index_1, index_2, arc[group], time_unit)
                if kind == catalogue.DISABLE:
                    # a floating output makes no transition, but OpenSTA warns on a
                    # disable arc without transition groups
                    for group in ("rise_transition", "fall_transition"):
                        out += [f"        {group} (scalar) {{", "          values (\"0\");",
                                "        }"]
                out.append("      }")
                if kind == catalogue.ENABLE:
                    out += self.three_state_power(cell, arc, result["arcs"])
                if kind not in (catalogue.COMBINATIONAL, catalogue.RISING_EDGE):
                    continue
                power = self.template(len(arc["slews"]), len(arc["loads"]), power=True)
                out += ["      internal_power () {", f"        related_pin : \"{arc['related']}\";"]
                if arc["when"]:
                    out.append(f"        when : \"{arc['when']}\";")
                for group, key in (("rise_power", "rise_power"), ("fall_power", "fall_power")):
                    out += self.table(8, group, power, index_1, index_2, arc[key], energy_unit)
                out.append("      }")
            out.append("    }")
        out.append("  }")
        return out

    def text(self, cells_text, comment):
        h = self.header
        oc = h.operating_conditions
        wave = h.driver_waveform
        out = [f"/* {comment} */", f"library ({self.name}) {{",
               "  technology (cmos);", "  delay_model : table_lookup;"]
        for name in HEADER_ATTRIBUTES:
            out.append(f"  {name} : \"{h.attributes[name]}\";")
        value, unit = h.capacitive_load_unit
        out.append(f"  capacitive_load_unit ({number(value)}, {unit});")
        for name in THRESHOLDS:
            out.append(f"  {name} : {h.attributes[name]};")
        out += [f"  operating_conditions ({oc['name']}) {{",
                f"    process : {number(oc['process'])};",
                f"    voltage : {number(oc['voltage'])};",
                f"    temperature : {number(oc['temperature'])};", "  }",
                f"  default_operating_conditions : {oc['name']};"]
        for pin in ("VPWR", "VGND", "VPB", "VNB"):
            out.append(f"  voltage_map ({pin}, {number(h.voltage_map[pin])});")
        variables = {"delay": ("input_net_transition", "total_output_net_capacitance"),
                     "energy": ("input_transition_time", "total_output_net_capacitance"),
                     "constraint": ("related_pin_transition", "constrained_pin_transition"),
                     "pulse": ("related_pin_transition", None)}
        for name, (rows, columns, kind) in sorted(self.templates.items()):
            group = "power_lut_template" if kind == "energy" else "lu_table_template"
            first, second = variables[kind]
            out += [f"  {group} ({name}) {{", f"    variable_1 : {first};"]
            if columns is None:
                out.append(f"    index_1 (\"{numbers(range(1, rows + 1))}\");")
            else:
                out += [f"    variable_2 : {second};",
                        f"    index_1 (\"{numbers(range(1, rows + 1))}\");",
                        f"    index_2 (\"{numbers(range(1, columns + 1))}\");"]
            out.append("  }")
        out += ["  lu_table_template (driver_waveform_template) {",
                "    variable_1 : input_net_transition;", "    variable_2 : normalized_voltage;",
                f"    index_1 (\"{numbers(range(1, len(wave['index_1']) + 1))}\");",
                f"    index_2 (\"{numbers(range(1, len(wave['index_2']) + 1))}\");", "  }",
                "  normalized_driver_waveform (driver_waveform_template) {"]
        if wave["name"]:
            out.append(f"    driver_waveform_name : \"{wave['name']}\";")
        out += [f"    index_1 (\"{numbers(wave['index_1'])}\");",
                f"    index_2 (\"{numbers(wave['index_2'])}\");", "    values ( \\"]
        out.append(", \\\n".join(f"      \"{numbers(row)}\"" for row in wave["values"]) + " \\")
        out += ["    );", "  }"]
        out += cells_text
        out.append("}")
        return "\n".join(out) + "\n"


def check_constraint_table(cell, name, table, grid, pulse):
    """A constraint table of a result must fill the catalogue's grid for it:
    its related slews, its constrained slews (none for a pulse width) and a
    value at each point, every one a finite number."""
    def numbers_of(values, count):
        return isinstance(values, list) and len(values) == count and all(
            isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)
            for v in values)

    rows, columns = len(grid.related), len(grid.constrained)
    filled = isinstance(table, dict) and numbers_of(table.get("related_slews"), rows)
    if filled and pulse:
        filled = table.get("constrained_slews") is None and numbers_of(table.get("values"), rows)
    elif filled:
        values = table.get("values")
        filled = numbers_of(table.get("constrained_slews"), columns) and \
            isinstance(values, list) and len(values) == rows and \
            all(numbers_of(row, columns) for row in values)
    if not filled:
        shape = f"{rows}" if pulse else f"{rows} by {columns}"
        raise LibertyError(f"{cell.name}: the result's {name} does not fill the catalogue's "
                           f"{shape} grid")


def miss_text(arc):
    """A missed table's error as the build measured it."""
    text = f"{arc['related']}->{arc['output']} still misses its interpolation rule after " \
           f"{arc['refinement_runs']} refinement runs"
    if arc.get("worst_quantity"):
        value, miss = arc["worst_value"], arc["worst_miss"]
        slew, load = arc["worst_at"]
        text += (f": {arc['worst_quantity']} misses by {miss * 1e12:+.2f} ps "
                 f"({100 * abs(miss) / abs(value):.1f}% of {value * 1e12:.2f} ps) at slew "
                 f"{slew * 1e12:.4g} ps and load {load * 1e15:.4g} fF")
    return text


def library_text(build, corner, sources=None):
    """The corner's Liberty from every cell's result, which is read from
    build/CORNER unless sources names another file for it. Every cell must
    have a result; a cell one of whose tables missed is left out and named."""
    header = kit.read_header(corner)
    writer = Writer(header, corner.library, corner)
    sources = sources or {}
    body, left_out, missing = [], [], []
    for name, cell in catalogue.CATALOGUE.items():
        source = sources.get(name) or os.path.join(build, corner.name, f"{name}.json")
        if not os.path.isfile(source):
            missing.append(name)
            continue
        try:
            with open(source) as handle:
                result = json.load(handle)
        except ValueError as err:
            raise LibertyError(f"{source}: {err}") from None
        missed = [a for a in result["arcs"] if not a["passed"]]
        if missed:
            left_out.append((name, "; ".join(miss_text(a) for a in missed)))
            continue
        body += writer.cell(cell, result)
    if missing:
        raise MissingResults(f"{corner.library} not written: {', '.join(missing)} "
                           f"{'has' if len(missing) == 1 else 'have'} no result in "
                           f"{os.path.join(build, corner.name)}; build every cell once")
    comment = (f"{corner.library}: written by otdrift build from its own ngspice runs of the "
               f"netlists in {build}/{corner.name}; units, thresholds, slew derating and the "
               f"driver waveform are those of {os.path.basename(header.source)}")
    if corner.aged:
        comment += ("; every pFET gate carries the mean NBTI shift of models/bti.toml under "
                    "profiles/default.toml, and the tables share their index with the fresh "
                    "library's")
    return writer.text(body, comment), left_out


def library_path(build, corner):
    return os.path.join(build, "lib", f"{corner.library}.lib")


def write_text(path, text):
    """Replace the old library only once the new one is whole."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path + ".new", "w") as handle:
        handle.write(text)
    os.replace(path + ".new", path)
    return path


def write_library(build, corner, path=None):
    text, left_out = library_text(build, corner)
    return write_text(path or library_path(build, corner), text), left_out
