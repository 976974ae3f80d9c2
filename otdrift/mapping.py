"""Mapping check"""
import collections
import dataclasses
import json
import os
import re
import shutil
import subprocess

from . import cells as catalogue

DESIGNS = os.path.join(catalogue.ROOT, "designs")
RTL = os.path.join(DESIGNS, "map_logic.v")
SCRIPT = os.path.join(DESIGNS, "map.tcl")
TOP = "map_logic"
MAPPED = f"{TOP}_mapped"
BENCH = "map_bench"
REQUIRED = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_1")
PREFIX = "sky130_fd_sc_hd__"
MAX_INPUTS = 16
TIMEOUT = 300                   # seconds for one tool run


class MappingError(ValueError):
    """A mapping check that could not run, or whose result can't be trusted."""


@dataclasses.dataclass
class Mismatch:
    vector: int
    inputs: str
    rtl: str
    mapped: str

    def text(self):
        return (f"vector {self.vector} (inputs {self.inputs}): RTL gives {self.rtl}, "
                f"mapped netlist gives {self.mapped}")


@dataclasses.dataclass
class Mapping:
    library: str
    netlist: str
    inputs: list                # (port, width), the first one most significant
    outputs: list
    cells: dict                 # cell type -> instances


@dataclasses.dataclass
class Report:
    library: str
    cells: dict
    vectors: int
    mismatches: list

    @property
    def passed(self):
        return self.vectors > 0 and not self.mismatches


def environment():
    # Point TMPDIR at /tmp, because abc can hang when TMPDIR is long and TERM is unset.
    return dict(os.environ, TMPDIR="/tmp")


def last_error(done):
    lines = [line.strip() for line in (done.stdout + "\n" + done.stderr).splitlines()]
    errors = [line for line in lines if line.startswith("ERROR") or "error:" in line.lower()]
    if errors:
        return errors[-1]
    lines = [line for line in lines if line]
    return lines[-1] if lines else "no message"


def run_tool(command, library, workdir, log_name, extra=None):
    env = environment()
    env.update(extra or {})
    program = shutil.which(command[0], path=env.get("PATH", ""))
    if program is None:
        raise MappingError(f"{library}: {command[0]} is not on PATH, so the mapping check "
                           "can't run")
    try:
        done = subprocess.run([program] + command[1:], cwd=workdir, env=env, text=True,
                              capture_output=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MappingError(f"{library}: {command[0]} did not finish in {TIMEOUT} s") from None
    log = os.path.join(workdir, log_name)
    with open(log, "w") as handle:
        handle.write(done.stdout)
        handle.write(done.stderr)
    if done.returncode != 0:
        raise MappingError(f"{library}: {command[0]} exited with {done.returncode}: "
                           f"{last_error(done)} (log in {log})")
    return done


def library_cells(library):
    with open(library) as handle:
        text = handle.read()
    names = re.findall(r"^\s*cell\s*\(\s*\"?([^\s\"()]+)\"?\s*\)", text, re.M)
    if not names:
        raise MappingError(f"{library}: the library defines no cell")
    return set(names)


def read_ports(path, module, library):
    try:
        with open(path) as handle:
            ports = json.load(handle)["modules"][module]["ports"]
    except (OSError, ValueError, KeyError) as err:
        raise MappingError(f"{library}: no port list of {module} in {path} ({err})") from None
    inputs, outputs = [], []
    for name, port in ports.items():
        if port["direction"] == "input":
            inputs.append((name, len(port["bits"])))
        elif port["direction"] == "output":
            outputs.append((name, len(port["bits"])))
        else:
            raise MappingError(f"{library}: port {name} of {module} is {port['direction']}, "
                               "which the testbench can't drive")
    return inputs, outputs


def read_cells(path, library):
    try:
        with open(path) as handle:
            module = json.load(handle)["modules"][MAPPED]
    except (OSError, ValueError, KeyError) as err:
        raise MappingError(f"{library}: no mapped module {MAPPED} in {path} ({err})") from None
    return dict(collections.Counter(cell["type"] for cell in module["cells"].values()))


def check_cells(cells, available, library):
    foreign = sorted(set(cells) - set(available))
    if foreign:
        raise MappingError(f"{library}: the mapped netlist holds cells that are not in the "
                           f"library: {', '.join(foreign)}")
    missing = [name for name in REQUIRED if not cells.get(name)]
    if missing:
        raise MappingError(f"{library}: the mapped netlist holds no {', '.join(missing)}, "
                           f"which the design needs")


def map_design(library, workdir):
    library = os.path.abspath(library)
    if not os.path.isfile(library):
        raise MappingError(f"{library}: no such library file")
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    paths = {"MAP_RTL": RTL, "MAP_TOP": TOP, "MAP_LIBERTY": library,
             "MAP_PORTS": os.path.join(workdir, "rtl.json"),
             "MAP_NETLIST": os.path.join(workdir, "mapped.v"),
             "MAP_JSON": os.path.join(workdir, "mapped.json")}

    # Clear the last run's outputs, so a run that writes nothing can't pass on them
    for key in ("MAP_PORTS", "MAP_NETLIST", "MAP_JSON"):
        if os.path.exists(paths[key]):
            os.remove(paths[key])

    # Map
    run_tool(["yosys", "-c", SCRIPT], library, workdir, "yosys.log", extra=paths)
    inputs, outputs = read_ports(paths["MAP_PORTS"], TOP, library)
    if read_ports(paths["MAP_JSON"], MAPPED, library) != (inputs, outputs):
        raise MappingError(f"{library}: the ports of {MAPPED} differ from those of {TOP}")
    if not os.path.isfile(paths["MAP_NETLIST"]):
        raise MappingError(f"{library}: yosys wrote no netlist to {paths['MAP_NETLIST']}")

    # Check the cells
    cells = read_cells(paths["MAP_JSON"], library)
    check_cells(cells, library_cells(library), library)
    return Mapping(library, paths["MAP_NETLIST"], inputs, outputs, cells)


def width(ports):
    return sum(size for _, size in ports)


def connections(ports, bus):
    text, top = [], width(ports)
    for name, size in ports:
        top -= size
        index = f"{top + size - 1}:{top}" if size > 1 else f"{top}"
        text.append(f".{name}({bus}[{index}])")
    return ", ".join(text)


def testbench(inputs, outputs):
    count = 2 ** width(inputs)
    pins = connections(inputs, "stimulus")
    return "\n".join([
        "`timescale 1ns / 1ps",
        f"module {BENCH};",
        f"    reg [{width(inputs) - 1}:0] stimulus;",
        f"    wire [{width(outputs) - 1}:0] rtl_out, mapped_out;",
        "    integer vector;",
        "",
        f"    {TOP} rtl ({pins}, {connections(outputs, 'rtl_out')});",
        f"    {MAPPED} mapped ({pins}, {connections(outputs, 'mapped_out')});",
        "",
        "    initial begin",
        f"        for (vector = 0; vector < {count}; vector = vector + 1) begin",
        "            stimulus = vector;",
        "            #1;",
        "            $display(\"vector %0d %b %b %b\", vector, stimulus, rtl_out, mapped_out);",
        "        end",
        "        $display(\"done %0d\", vector);",
        "    end",
        "endmodule",
        ""])


def parse_printout(text, input_width, output_width, library):
    """Vectors compared and the mismatches, from the testbench's printout. Every
    line must parse, and every vector must be there once and in order."""
    count = 2 ** input_width
    vector_line = re.compile(rf"vector (\d+) ([01]{{{input_width}}}) ([01xz]{{{output_width}}}) "
                             rf"([01xz]{{{output_width}}})")
    done_line = re.compile(r"done (\d+)")
    vectors, mismatches, done = 0, [], None
    for number, line in enumerate(text.splitlines(), 1):
        found = vector_line.fullmatch(line)
        if done is not None:
            raise MappingError(f"{library}: testbench printout goes on after its last line, "
                               f"at line {number}: '{line}'")
        if found:
            vector, inputs, rtl, mapped = int(found[1]), found[2], found[3], found[4]
            if vector != vectors or inputs != format(vector, f"0{input_width}b"):
                raise MappingError(f"{library}: testbench printout is out of order at line "
                                   f"{number}: '{line}'")
            if rtl != mapped or not re.fullmatch("[01]+", rtl):
                mismatches.append(Mismatch(vector, inputs, rtl, mapped))
            vectors += 1
        elif done_line.fullmatch(line):
            done = int(done_line.fullmatch(line)[1])
        else:
            raise MappingError(f"{library}: testbench printout has a line that can't be "
                               f"parsed, line {number}: '{line}'")
    if vectors != count:
        raise MappingError(f"{library}: testbench printout is incomplete, {vectors} of "
                           f"{count} vectors")
    if done != count:
        raise MappingError(f"{library}: testbench printout ends without its last line "
                           f"'done {count}'")
    return vectors, mismatches


def model(name, library):
    cell = catalogue.CATALOGUE.get(name)
    path = cell.verilog if cell else os.path.join(catalogue.ROOT, "cells", f"{name}.v")
    if not os.path.isfile(path):
        raise MappingError(f"{library}: no Verilog model of {name} at {path}")
    return path


def simulate(mapping, workdir):
    """Drive every input vector into the RTL and the mapped netlist."""
    library = mapping.library
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    if width(mapping.inputs) > MAX_INPUTS:
        raise MappingError(f"{library}: {width(mapping.inputs)} input bits are too many for "
                           "an exhaustive testbench")
    bench = os.path.join(workdir, f"{BENCH}.v")
    compiled = os.path.join(workdir, f"{BENCH}.vvp")
    with open(bench, "w") as handle:
        handle.write(testbench(mapping.inputs, mapping.outputs))
    if os.path.exists(compiled):
        os.remove(compiled)

    # Compile and run, without USE_POWER_PINS, because the netlist has no supply nets
    models = [model(name, library) for name in sorted(mapping.cells)]
    run_tool(["iverilog", "-g2005", "-s", BENCH, "-o", compiled, bench, RTL, mapping.netlist]
             + models, library, workdir, "iverilog.log")
    done = run_tool(["vvp", "-n", compiled], library, workdir, "vvp.log")
    return parse_printout(done.stdout, width(mapping.inputs), width(mapping.outputs), library)


def map_and_simulate(library, workdir):
    mapping = map_design(library, workdir)
    vectors, mismatches = simulate(mapping, workdir)
    return Report(mapping.library, mapping.cells, vectors, mismatches)


def cell_text(cells):
    return ", ".join(f"{name.removeprefix(PREFIX)} {count}"
                     for name, count in sorted(cells.items()))


def run_check(library_paths, build_dir):
    """Map the design onto each library and compare it with its RTL. Returns 0
    only when every library mapped and every vector agreed."""
    if isinstance(library_paths, (str, os.PathLike)):
        library_paths = [library_paths]
    if not library_paths:
        print("otdrift map: no library given, so nothing was checked")
        return 1
    rows, notes, used = [], [], set()
    for path in library_paths:
        path = os.fspath(path)
        folder = os.path.splitext(os.path.basename(path))[0]
        while folder in used:
            folder += "_"
        used.add(folder)
        print(f"otdrift map: mapping {TOP} onto {path}", flush=True)
        try:
            report = map_and_simulate(path, os.path.join(build_dir, "map", folder))
        except MappingError as err:
            rows.append((path, "-", "-", "-", "FAIL"))
            notes.append(str(err))
            continue
        except OSError as err:
            rows.append((path, "-", "-", "-", "FAIL"))
            notes.append(f"{path}: {err}")
            continue
        rows.append((path, cell_text(report.cells), str(report.vectors),
                     str(len(report.mismatches)), "pass" if report.passed else "FAIL"))
        notes += [f"{report.library}: {mismatch.text()}" for mismatch in report.mismatches]

    # Print the table and what failed
    header = ("library", "cells used", "vectors", "mismatches", "verdict")
    sizes = [max(len(row[column]) for row in rows + [header]) for column in range(5)]
    for row in [header] + rows:
        print("  ".join(text.ljust(size) for text, size in zip(row, sizes)).rstrip())
    for note in notes:
        print(f"otdrift map: {note}")
    passed = sum(row[4] == "pass" for row in rows)
    print(f"otdrift map: {passed} of {len(rows)} libraries pass")
    return 0 if passed == len(rows) else 1
