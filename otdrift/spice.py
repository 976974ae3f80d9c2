"""libngspice session"""
import ctypes
import ctypes.util
import math
import os
import re
import threading

_LIB_NAMES = ("libngspice.so.0", "libngspice.so")


def load_errors(lines, most=6):
    """What ngspice said on stderr, or as an error or warning, while loading a
    circuit: each line once, the first ones first, since they name the cause."""
    found = []
    for line in lines:
        text = line.removeprefix("stderr ").strip()
        if (line.startswith("stderr ") or _ERROR_LINE.search(line)
                or re.search(r"warning|unknown subckt|could not find", line, re.I)) \
                and text and text not in found:
            found.append(text)
    return found[:most]


class SpiceError(RuntimeError):
    """A simulation or a measurement that did not give a value."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int,
                              ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_CALLS = ("ngSpice_Init", "ngSpice_Command", "ngSpice_Circ", "ngGet_Vec_Info",
          "ngSpice_CurPlot", "ngSpice_AllVecs")
_ERROR_LINE = re.compile(r"^(stderr )?(error|fatal)|simulation interrupted|"
                         r"timestep too small|singular matrix|doAnalyses: .*abort", re.I)

_claimed = threading.Lock()
_owner = None


def _find_library():
    path = os.environ.get("OTDRIFT_LIBNGSPICE")
    if path:
        return path
    for name in _LIB_NAMES:
        try:
            ctypes.CDLL(name)
            return name
        except OSError:
            continue
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise SpiceError("libngspice not found; install ngspice with its shared library "
                         "or set OTDRIFT_LIBNGSPICE")
    return found


def check_library():
    """Load libngspice and look for the calls a session makes, so that a wrong
    or missing library stops a build before any worker starts."""
    path = _find_library()
    try:
        library = ctypes.CDLL(path)
    except OSError as err:
        raise SpiceError(f"libngspice can't be loaded from {path}: {err}") from None
    missing = [name for name in _CALLS if not hasattr(library, name)]
    if missing:
        raise SpiceError(f"{path} is not libngspice: it lacks {', '.join(missing)}")
    return path


STEP_TOO_SMALL = "Timestep too small"
FINER_TRIES = 2
FINER_RATIO = math.sqrt(2)


class Session:
    """One libngspice instance. libngspice keeps global state, so a process
    holds exactly one session, and each worker process owns its own."""

    def __init__(self, workdir, label="session"):
        global _owner
        with _claimed:
            if _owner is not None:
                raise SpiceError("a libngspice session already exists in this process "
                                 f"({_owner}); run each cell and corner in its own worker")
            _owner = label
        self.label = label
        self.workdir = os.path.abspath(workdir)
        os.makedirs(self.workdir, exist_ok=True)
        self._lines = []
        self._lib = ctypes.CDLL(_find_library())
        self._callbacks = (
            _SEND_CHAR(self._on_char),
            _SEND_STAT(lambda *_: 0),
            _EXIT(self._on_exit),
            _SEND_DATA(lambda *_: 0),
            _SEND_INIT(lambda *_: 0),
            _BG_RUNNING(lambda *_: 0),
        )
        self._exited = None
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self._lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        cwd = os.getcwd()
        os.chdir(self.workdir)
        try:
            self._lib.ngSpice_Init(*self._callbacks[:3], *self._callbacks[3:], None)
        finally:
            os.chdir(cwd)
        for option in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck",
                       "set noaskquit", "set nomoremode"):
            self.command(option)
        self.transients = 0
        self.finer_runs = []
        self.titles = []
        self.current = None

    # output capture
    def _on_char(self, text, _ident, _user):
        line = text.decode(errors="replace")
        if line.startswith("stdout "):
            line = line[7:]
        self._lines.append(line)
        return 0

    def _on_exit(self, status, _unload, _quit, _ident, _user):
        self._exited = status
        return 0

    def take_output(self):
        lines, self._lines = self._lines, []
        return lines

    def command(self, text):
        """Run one control command; raise if ngspice reports an error."""
        self._lines = []
        code = self._lib.ngSpice_Command(text.encode())
        out = self.take_output()
        errors = [line for line in out if _ERROR_LINE.search(line)]
        if code != 0 or errors or self._exited is not None:
            raise SpiceError(f"{self.label}: '{text}' failed: " + " | ".join(errors or out[-5:]))
        return out

    def load(self, deck_text):
        """Parse one circuit. The model load happens here, once per cell and corner."""
        lines = deck_text.splitlines()
        if not lines or not lines[-1].strip().lower() == ".end":
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))()
        array[:-1] = [line.encode() for line in lines]
        array[-1] = None
        self._lines = []
        cwd = os.getcwd()
        os.chdir(self.workdir)
        try:
            code = self._lib.ngSpice_Circ(array)
        finally:
            os.chdir(cwd)
        out = self.take_output()
        errors = load_errors(out)
        if code != 0 or errors:
            raise SpiceError(f"{self.label}: circuit did not load: " + " | ".join(errors or out[-5:]))
        self.titles.append(lines[0].strip())
        self.current = lines[0].strip()
        return out

    def select(self, title):
        """Make the loaded circuit of this title line the current one. ngspice
        numbers its circuits newest first, so the number is looked up anew, and
        it lists titles in lower case."""
        if title == self.current:
            return
        if [name.lower() for name in self.titles].count(title.lower()) != 1:
            raise SpiceError(f"{self.label}: no single loaded circuit titled '{title}'")
        listing = self.command_quiet("setcirc")
        for line in listing:
            found = re.match(r"\s*(?:Current\s+)?(\d+)\s+(.*\S)\s*$", line)
            if found and found.group(2).lower() == title.lower():
                self.command(f"setcirc {found.group(1)}")
                self.current = title
                return
        raise SpiceError(f"{self.label}: ngspice does not list the circuit '{title}' among "
                         + " | ".join(listing))

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"{self.label}: no vector '{name}'")
        vec = info.contents
        if not vec.v_realdata:
            raise SpiceError(f"{self.label}: vector '{name}' is not real")
        return vec.v_realdata[:vec.v_length]

    def vector_names(self):
        """Names of the vectors of the current plot."""
        plot = self._lib.ngSpice_CurPlot()
        names = self._lib.ngSpice_AllVecs(plot)
        found = []
        index = 0
        while names and names[index]:
            found.append(names[index].decode())
            index += 1
        return found

    def tran(self, step, stop, where, longest=None):
        """Run one transient; `where` names cell, corner, arc and point for errors.
        The step is also the longest step unless a longer one is given. Returns
        the step that ran. A run that ngspice stopped counts as a transient."""
        longest = longest or step
        for finer in range(FINER_TRIES + 1):
            try:
                self.command(f"tran {step:.6g} {stop:.10g} 0 {longest:.6g}")
                break
            except SpiceError as err:
                # ngspice-45 sometimes stops at an input breakpoint when the longest step
                # has one particular value (0.8 ps); the next rung down runs through it
                if STEP_TOO_SMALL not in str(err) or finer == FINER_TRIES:
                    raise SpiceError(f"{where}: transient failed: {err}") from None
                self.destroy_plots()
                self.transients += 1
                self.finer_runs.append(f"{where}: {longest:.4g} s")
                step, longest = step / FINER_RATIO, longest / FINER_RATIO
        self.transients += 1
        return step

    def accepted_points(self, where):
        """ngspice's count of the accepted time points of the current circuit's
        transients so far; a count that is missing or not a whole number
        stops the job."""
        out = self.command_quiet("rusage accept")
        for line in out:
            found = re.match(r"\s*Accepted timepoints\s*=\s*(\S+)\s*$", line)
            if found:
                try:
                    return int(found.group(1))
                except ValueError:
                    break
        raise SpiceError(f"{where}: ngspice gave no count of accepted time points: "
                         + " | ".join(line.strip() for line in out if line.strip())[-200:])

    def version(self):
        """ngspice's own version line, such as 'ngspice-45'."""
        for line in self.command_quiet("version"):
            found = re.search(r"\bngspice-\S+", line)
            if found:
                return found.group(0)
        raise SpiceError(f"{self.label}: 'version' named no ngspice release")

    def op(self, where):
        try:
            self.command("op")
        except SpiceError as err:
            raise SpiceError(f"{where}: operating point failed: {err}") from None

    def measure(self, name, spec, where, analysis="tran"):
        """One ngspice meas; a failed measurement raises, never defaults."""
        out = self.command_quiet(f"meas {analysis} {name} {spec}")
        for line in out:
            match = re.match(rf"\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", line, re.I)
            if match:
                return float(match.group(1))
        raise SpiceError(f"{where}: meas {name} failed ({spec}): "
                         + " | ".join(l.strip() for l in out if l.strip())[-300:])

    def command_quiet(self, text):
        self._lines = []
        self._lib.ngSpice_Command(text.encode())
        return self.take_output()

    def destroy_plots(self):
        self.command_quiet("destroy all")

    def close(self):
        global _owner
        self.command_quiet("remcirc")
        with _claimed:
            _owner = None


class Circuit:
    """One circuit of a session that holds several, with its own count of
    transients. Every call makes it the session's current circuit first."""

    def __init__(self, session, deck_text, label=None, cost=None):
        self.session = session
        self.label = label or session.label
        self.workdir = session.workdir
        session.load(deck_text)
        self.title = session.current
        self.transients = 0
        self.finer_runs = []
        self.cost = cost
        self.setting = None

    def _use(self):
        self.session.select(self.title)
        return self.session

    def command(self, text):
        return self._use().command(text)

    def command_quiet(self, text):
        return self._use().command_quiet(text)

    def measure(self, name, spec, where, analysis="tran"):
        return self._use().measure(name, spec, where, analysis)

    def op(self, where):
        return self._use().op(where)

    def vector(self, name):
        return self._use().vector(name)

    def vector_names(self):
        return self._use().vector_names()

    def destroy_plots(self):
        self._use().destroy_plots()

    def version(self):
        return self._use().version()

    def tran(self, step, stop, where, longest=None):
        """Session.tran on this circuit. The cost counts each transient, a
        stopped one too, with the time points that ngspice accepted in it,
        which its counter gives per circuit."""
        session = self._use()
        before = session.accepted_points(where) if self.cost else None
        transients, finer = session.transients, len(session.finer_runs)
        try:
            ran = session.tran(step, stop, where, longest)
        finally:
            self.transients += session.transients - transients
            self.finer_runs += session.finer_runs[finer:]
        if self.cost:
            self.cost.transient(session.accepted_points(where) - before,
                                session.transients - transients)
        return ran


class Setting(Circuit):
    """One loaded circuit seen with its own values of some DC sources, which
    are altered into place whenever another setting of the circuit ran last.
    Each setting counts its own transients."""

    def __init__(self, circuit, values, label=None, cost=None):
        self.circuit = circuit
        self.session = circuit.session
        self.label = label or circuit.label
        self.workdir = circuit.workdir
        self.title = circuit.title
        self.values = dict(values)
        self.transients = 0
        self.finer_runs = []
        self.cost = cost

    def _use(self):
        session = self.circuit._use()
        if self.circuit.setting is not self:
            for name, value in sorted(self.values.items()):
                session.command(f"alter {name} = {value:.12g}")
            self.circuit.setting = self
        return session
