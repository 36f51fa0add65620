import bisect
import ctypes
import ctypes.util
import math
import os
import pickle
import re
import subprocess
import sys
import tempfile
from multiprocessing.connection import Connection
from pathlib import Path

import numpy as np

LIBRARY = "/usr/local/lib/libngspice.so"  # unless NGSPICE_LIBRARY names another
KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")

_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|timestep too small|no such vector|no such command|is not available or has zero length|"
    r"not or not yet available|is not a valid .* line, ignored|^\s*Undefined parameter|Unable to open input file|"
    r"^\s*Too (few|many) parameters for subcircuit|unknown subckt|could not find a valid modelname")
_FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


class SimulationError(RuntimeError):
    pass


class MeasureFailed(SimulationError):
    pass


def library():
    """The shared ngspice that sessions load: NGSPICE_LIBRARY, else LIBRARY, else one on the library path."""
    named = os.environ.get("NGSPICE_LIBRARY")
    if named:
        if not Path(named).is_file():
            raise SimulationError(f"NGSPICE_LIBRARY names {named}, which does not exist")
        return named
    if Path(LIBRARY).is_file():
        return LIBRARY
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise SimulationError(f"libngspice is neither at {LIBRARY} nor on the library path (NGSPICE_LIBRARY is not set)")
    return found


# KIT HEADER

def kit_header(process="tt", vdd=1.2, temp=27, res="typ", cap="typ", seed=None, hbt="typ"):
    """Model lines of one corner, as the sign-off header writes them. A seed draws one mismatch sample."""
    if process not in PROCESSES:
        raise ValueError(f"process is one of {', '.join(PROCESSES)}, not {process!r}")
    for part, corner in (("res", res), ("cap", cap), ("hbt", hbt)):
        if corner not in PASSIVE_CORNERS:
            raise ValueError(f"{part} is one of {', '.join(PASSIVE_CORNERS)}, not {corner!r}")
    if seed is not None and (int(seed) != seed or seed < 1):
        raise ValueError(f"a seed is a whole number from 1, not {seed!r}")
    folder = _kit() / "libs.tech/ngspice/models"

    end = "" if seed is None else "_mismatch"
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}", "RES": f"res_{res}{end}",
                "CAP": f"cap_{cap}{end}", "HBT": f"hbt_{hbt}{end}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".include {folder}/sg13g2_bondpad.lib", f".option seed={seed or 1}", f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


def corner_header(**corner):
    """The sign-off header when a bench runs under sign-off, else kit_header(**corner)."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        if not Path(path).is_file():
            raise SimulationError(f"SIGNOFF_HEADER names {path}, which does not exist")
        return f'.include "{path}"\n'
    return kit_header(**corner)


def _kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's models can't be found")
    folder = Path(root, KIT)
    if not folder.is_dir():
        raise SimulationError(f"the kit {KIT} is not under PDK_ROOT ({root})")
    return folder


def _start_lines():
    osdi = sorted((_kit() / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError(f"no compiled OSDI models under {_kit() / 'libs.tech/ngspice/osdi'}")
    return ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *(f"osdi {path}" for path in osdi)]


# NODESETS
# A .nodeset line holds its node at the value given through ngspice's first Newton passes of every operating
# point (initjct and initfix), then lets it go, so it moves the start of the iteration and not the solution.

_NODE_NAME = re.compile(r"[a-z0-9_][\w.]*", re.I)


def is_node(name):
    """Whether a vector of an operating point is a node voltage, not a branch current or a device quantity."""
    return bool(_NODE_NAME.fullmatch(name)) and name.lower() != "time"


def with_nodesets(deck, voltages):
    """The deck with '.nodeset v(NODE)=VALUE' for each node of voltages, before its closing .end."""
    if not voltages:
        raise ValueError("no node voltages to start from")
    lines = []
    for name, value in voltages.items():
        if not is_node(name):
            raise ValueError(f"{name!r} is not a node name")
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"node {name} has the voltage {value}")
        lines.append(f".nodeset v({name})={value!r}\n")
    end = re.search(r"^\.end\s*\Z", deck, re.I | re.M)
    if not end:
        raise ValueError("the deck does not close with .end")
    return deck[:end.start()] + "".join(lines) + deck[end.start():]


# PIN SCHEDULES

class Schedule:
    """Piecewise-linear level of a pin, each change a ramp of its own edge time. Picklable, so it runs in the child."""

    def __init__(self, level=0.0, edge=1e-9):
        self.edge = float(edge)
        self.times = []
        self.levels = []
        self.initial = float(level)

    def set(self, time, level, edge=None):
        edge = self.edge if edge is None else float(edge)
        if not edge > 0:
            raise ValueError("an edge needs a rise time above zero")
        if self.times and time < self.times[-1]:
            raise ValueError(f"a change at {time:g} s starts before the previous edge ends at {self.times[-1]:g} s")
        start = self(time)
        self.times += [float(time), float(time) + edge]
        self.levels += [start, float(level)]
        return self

    def __call__(self, time):
        if not self.times or time <= self.times[0]:
            return self.levels[0] if self.times else self.initial
        if time >= self.times[-1]:
            return self.levels[-1]
        index = bisect.bisect_right(self.times, time)
        before, after = self.times[index - 1], self.times[index]
        return self.levels[index - 1] + (self.levels[index] - self.levels[index - 1]) * (time - before) / (after - before)

    def breakpoints(self):
        return list(self.times)


# SESSION

class Session:
    """One ngspice circuit in a child process of its own, so one mismatch sample.

    libngspice keeps its circuit, plots and random generator in global state, so every Session starts a
    fresh child. The mismatch draw is made when the deck is loaded and survives alter, alterparam and reset.
    """

    def __init__(self, deck, folder=None, name="deck"):
        if folder is None:
            folder = tempfile.mkdtemp(prefix="session-", dir=os.environ.get("SIGNOFF_DIR") or None)
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.deck_path = self.folder / f"{name}.sp"
        self.log_path = self.folder / f"{name}.log"
        self.lines = []
        self._remote = {}
        self._breakpoints = {}
        self._process = None
        self._paused = False
        self._stop = None
        self.library = library()

        self.deck_path.write_text(deck if deck.endswith("\n") else deck + "\n")
        self._log = open(self.log_path, "w")
        self._output_path = self.folder / f"{name}.out"
        self._output = open(self._output_path, "wb")
        self._output_seen = 0
        self._spawn()
        try:
            self._start()
            self.command(f"source {self.deck_path}")
        except BaseException:
            self.close()
            raise

    def _spawn(self):
        package = str(Path(__file__).resolve().parent.parent)
        environment = dict(os.environ)
        environment["PYTHONPATH"] = os.pathsep.join(filter(None, [package, environment.get("PYTHONPATH")]))

        # libgomp and OpenBLAS otherwise start a spinning thread per core before num_threads is read
        environment |= {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
        child_read, parent_write = os.pipe()
        parent_read, child_write = os.pipe()
        code = "import sys; from gerlna.ngspice import _serve; _serve(int(sys.argv[1]), int(sys.argv[2]))"
        self._process = subprocess.Popen(
            [sys.executable, "-c", code, str(child_read), str(child_write)], pass_fds=(child_read, child_write),
            cwd=self.folder, env=environment, stdin=subprocess.DEVNULL, stdout=self._output, stderr=subprocess.STDOUT)
        os.close(child_read)
        os.close(child_write)
        self._requests = Connection(parent_write, readable=False)
        self._replies = Connection(parent_read, writable=False)

    def _start(self):
        # Shared ngspice reads .spiceinit from its working folder alone, so the child starts in the right one
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if folder:
            if not Path(folder, ".spiceinit").is_file():
                raise SimulationError(f"SPICE_USERINIT_DIR is {folder}, which holds no .spiceinit")
        else:
            folder = self.folder / "init"
            folder.mkdir(exist_ok=True)
            (folder / ".spiceinit").write_text("\n".join(_start_lines()) + "\n")
        self._call("start", str(Path(folder).resolve()), self.library)

    # REQUESTS

    def _call(self, method, *args, allow_failed_measure=False):
        if self._process is None:
            raise SimulationError("the session is closed")
        try:
            self._requests.send((method, args))
            while True:
                message = self._replies.recv()
                if message[0] != "call":
                    break
                self._evaluate(*message[1:])
        except (EOFError, OSError, BrokenPipeError):
            self._take_output()
            code = self._process.poll()
            raise SimulationError(f"the ngspice process ended (exit code {code}); see {self.log_path}") from None

        kind, result, lines = message
        new = self._record(lines)
        if kind == "error":
            raise SimulationError(f"{result}; see {self.log_path}")
        self._check(new, allow_failed_measure)
        return result, new

    def _evaluate(self, name, time):
        try:
            value = float(self._remote[name](time))
            self._requests.send(("value", value))
        except Exception as error:
            self._requests.send(("fail", f"{type(error).__name__}: {error}"))

    def _record(self, lines):
        new = [line for text in lines for line in text.split("\n")] + self._take_output()
        self.lines += new
        if not self._log.closed:
            self._log.write("".join(line + "\n" for line in new))
            self._log.flush()
        return new

    def _take_output(self):
        self._output.flush()
        with open(self._output_path, "rb") as stream:
            stream.seek(self._output_seen)
            text = stream.read()
        self._output_seen += len(text)
        return text.decode(errors="replace").splitlines()

    def _check(self, lines, allow_failed_measure):
        failed = {(match[1] or match[2]).lower() for match in map(_FAILED_MEASURE.match, lines) if match}
        follow_on = {f"undefined parameter [{name}]" for name in failed}
        if failed and not allow_failed_measure:
            raise MeasureFailed(f"measure {', '.join(sorted(failed))} failed; see {self.log_path}")
        for index, line in enumerate(lines):
            if _ERROR.search(line) and not _FAILED_MEASURE.match(line) and line.strip().lower() not in follow_on:
                # ngspice gives the offending card and the reason on the two lines after this one
                shown = lines[index:index + 3] if line.startswith("Error on line") else [line]
                text = ": ".join(part.strip()[:200] for part in shown)
                raise SimulationError(f"{text}; see {self.log_path}")

    # COMMANDS

    def command(self, text, allow_failed_measure=False):
        """Run one ngspice command and return what it printed."""
        return self._call("command", text, allow_failed_measure=allow_failed_measure)[1]

    def measure(self, text, allow_failure=False):
        """Run 'meas TEXT' and return its value, or None when it failed and that is allowed."""
        words = text.split()
        if len(words) < 2:
            raise ValueError(f"a measure needs an analysis and a name: {text!r}")
        name = words[1].lower()
        lines = self.command(f"meas {text}", allow_failed_measure=allow_failure)
        for line in lines:
            match = _VALUE.match(line)
            if match and match[1].lower() == name:
                return float(match[2])
        if allow_failure:
            return None
        raise MeasureFailed(f"measure {name} printed no value; see {self.log_path}")

    def alter(self, device, value=None, **parameters):
        """alter('vtrim3', 1.2), alter('vtrim3', 'dc=1.2') or alter('vtrim3', dc=1.2)."""
        if value is not None:
            text = f"{device} {value}" if isinstance(value, str) else f"{device} = {value!r}"
            self.command(f"alter {text}")
        for parameter, setting in parameters.items():
            self.command(f"alter {device} {parameter} = {setting!r}")

    def alterparam(self, name, value):
        """Takes effect at the next reset."""
        self.command(f"alterparam {name} = {value!r}")

    def reset(self):
        """Reloads the circuit from the deck: alterparam takes effect and every alter is undone."""
        self._forget_transient()
        self.command("reset")

    def op(self):
        """Operating point as {vector: value}. An external source holds its DC value here."""
        self._forget_transient()
        self.command("op")
        return {name: float(np.real(self.vector(name))[0]) for name in self.vectors()}

    def node_voltages(self):
        """Node voltages of an operating point as {node: volts}, without branch currents."""
        self._forget_transient()
        self.command("op")
        return {name: float(np.real(self.vector(name))[0]) for name in self.vectors() if is_node(name)}

    def ac(self, start, stop, points=20, variation="dec"):
        self._forget_transient()
        self.command(f"ac {variation} {points} {start!r} {stop!r}")

    def noise(self, output, source, start, stop, points=20, variation="dec"):
        """Returns the name of the new plot that holds inoise_spectrum and onoise_spectrum."""
        self._forget_transient()
        before = set(self.plots())
        self.command(f"noise {output} {source} {variation} {points} {start!r} {stop!r}")
        for plot in self.plots():
            if plot not in before and "inoise_spectrum" in self.vectors(plot):
                return plot
        raise SimulationError(f"the noise analysis left no spectrum; see {self.log_path}")

    # TRANSIENTS

    def tran(self, step, stop, start=0.0, max_step=None, uic=False, until=None):
        """Transient to stop, or paused at until for run_until and resume."""
        self._forget_transient()
        text = f"tran {step!r} {stop!r} {start!r}"
        if max_step is not None:
            text += f" {max_step!r}"
        if uic:
            text += " uic"

        if until is None and not any(self._breakpoints.values()):
            self.command(text)
            return self.time()

        # Paused after the first step, where ngspice accepts breakpoints, before any edge or stop
        self._stop = float(stop)
        self.command("stop after 2")
        self.command(text)
        self._paused = True
        self.command("delete all")
        if until is None:
            return self.resume()
        return self.run_until(until)

    def run_until(self, time):
        """Continue a paused transient to exactly time, and pause there again."""
        if not self._paused:
            raise SimulationError("no transient is paused")
        now = self.time()
        if not now < time <= self._stop:
            raise ValueError(f"a transient paused at {now:g} s can't run until {time:g} s (it ends at {self._stop:g} s)")
        self.command(f"stop when time = {time!r}")
        self._resume()
        self.command("delete all")
        reached = self.time()
        if reached >= self._stop * (1 - 1e-12):
            self._paused = False
            if time < self._stop * (1 - 1e-12):
                raise SimulationError(f"the transient ran to its end without pausing at {time:g} s")
        elif abs(reached - time) > 1e-9 * max(abs(time), 1e-15):
            raise SimulationError(f"the transient paused at {reached!r} s, not at {time!r} s")
        return reached

    def resume(self):
        """Continue a paused transient to its end."""
        if not self._paused:
            raise SimulationError("no transient is paused")
        self.command("delete all")
        self._resume()
        self._paused = False
        reached = self.time()
        if reached < self._stop * (1 - 1e-9):
            raise SimulationError(f"the transient stopped at {reached:g} s before its end at {self._stop:g} s")
        return reached

    def _resume(self):
        now = self.time()
        times = sorted({time for times in self._breakpoints.values() for time in times if time > now * (1 + 1e-12)})
        refused = self._call("breakpoints", times)[0]
        if refused:
            raise SimulationError(f"ngspice refused breakpoints at {refused[:3]} s")
        self.command("resume")

    def _forget_transient(self):
        if self._paused:
            self.command("delete all")
        self._paused = False

    @property
    def paused(self):
        return self._paused

    def time(self):
        """Last time point of the current plot."""
        return float(self.vector("time")[-1])

    # EXTERNAL SOURCES

    def external(self, name, function, breakpoints=None):
        """Value of 'NAME n+ n- dc 0 external' at each time step, from function(time).

        A picklable callable (a Schedule, a module-level function) runs in the child; any other is called
        back over the pipe, which is slower. Breakpoints default to function.breakpoints() when it has one.
        """
        name = name.lower()
        if not callable(function):
            raise TypeError(f"the external source {name} needs a callable of time")
        try:
            payload = pickle.dumps(function)
        except Exception:
            payload = None
        where = self._call("external", name, payload)[0]
        if where == "remote":
            self._remote[name] = function
        else:
            self._remote.pop(name, None)
        if breakpoints is None:
            breakpoints = function.breakpoints() if hasattr(function, "breakpoints") else ()
        self._breakpoints[name] = [float(time) for time in breakpoints]
        return where

    # VECTORS

    def vector(self, name):
        return self._call("vector", name)[0]

    def vectors(self, plot=None):
        return self._call("vectors", plot)[0]

    def plot(self):
        return self._call("plot")[0]

    def plots(self):
        return self._call("plots")[0]

    @property
    def log(self):
        return "\n".join(self.lines)

    # LIFE CYCLE

    def close(self):
        process, self._process = self._process, None
        if process is not None:
            try:
                self._requests.send(("close", ()))
                self._record(self._replies.recv()[2])
            except (EOFError, OSError):
                pass
            for connection in (self._requests, self._replies):
                connection.close()
            if process.poll() is None:
                process.kill()
            process.wait()
            self._record([])
        for stream in (self._log, self._output):
            if not stream.closed:
                stream.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def __del__(self):
        if getattr(self, "_process", None) is not None and self._process.poll() is None:
            self._process.kill()
            self._process.wait()


# CHILD PROCESS

class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.POINTER(ctypes.c_double)),
                ("length", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_GetSourceData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double, ctypes.c_char_p,
                                  ctypes.c_int, ctypes.c_void_p)


class _Engine:
    def __init__(self, requests, replies):
        self.requests = requests
        self.replies = replies
        self.lines = []
        self.functions = {}
        self.fault = None
        self.exited = None
        self.library = None

    def take(self):
        lines, self.lines = self.lines, []
        return lines

    def start(self, init_folder, path):
        try:
            library = ctypes.CDLL(path)
        except OSError as error:
            raise RuntimeError(f"{path} can't be loaded as libngspice: {error}") from None
        library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngSpice_CurPlot.restype = ctypes.c_char_p
        library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        library.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
        library.ngSpice_SetBkpt.restype = ctypes.c_bool
        library.ngSpice_SetBkpt.argtypes = [ctypes.c_double]
        self.library = library

        # Kept on self so that ctypes does not free them while ngspice holds the pointers
        self.callbacks = (_SendChar(self._print), _SendStat(lambda *_: 0), _ControlledExit(self._exit),
                          _GetSourceData(self._source), _GetSourceData(self._source))
        self.ident = ctypes.c_int(0)
        here = os.getcwd()
        os.chdir(init_folder)
        try:
            library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None, None, None)
            library.ngSpice_Init_Sync(self.callbacks[3], self.callbacks[4], None, ctypes.byref(self.ident), None)
        finally:
            os.chdir(here)
        return path

    def _print(self, text, ident, user):
        text = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if text.startswith(prefix):
                text = text[len(prefix):]
                break
        self.lines.append(text)
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def _source(self, value, time, name, ident, user):
        key = name.decode(errors="replace").lower()
        result = 0.0
        try:
            if key not in self.functions:
                raise KeyError(f"no function was given for it")
            function = self.functions[key]
            if function is None:
                self.replies.send(("call", key, time))
                kind, answer = self.requests.recv()
                if kind != "value":
                    raise RuntimeError(answer)
                result = answer
            else:
                result = float(function(time))
            if not math.isfinite(result):
                raise ValueError(f"the function gave {result}")
        except BaseException as error:
            if self.fault is None:
                self.fault = f"external source {key} at {time:g} s: {error}"
            result = 0.0
        value[0] = result
        return 0

    def command(self, text):
        if self.exited is not None:
            raise RuntimeError(f"ngspice has exited with status {self.exited}")
        self.fault = None
        self.library.ngSpice_Command(text.encode())
        if self.fault:
            raise RuntimeError(self.fault)
        if self.exited is not None:
            raise RuntimeError(f"ngspice exited with status {self.exited} during '{text}'")

    def external(self, name, payload):
        try:
            self.functions[name] = pickle.loads(payload) if payload is not None else None
        except Exception:
            self.functions[name] = None
        return "remote" if self.functions[name] is None else "child"

    def breakpoints(self, times):
        return [time for time in times if not self.library.ngSpice_SetBkpt(time)]

    def vector(self, name):
        found = self.library.ngGet_Vec_Info(name.encode())
        if not found:
            match = re.fullmatch(r"\s*v\((\S+)\)\s*", name, re.I)
            if match and "," not in match[1]:
                found = self.library.ngGet_Vec_Info(match[1].encode())
        if not found or found.contents.length <= 0:
            raise RuntimeError(f"no such vector: {name}")
        info = found.contents
        if info.real:
            return np.ctypeslib.as_array(info.real, (info.length,)).copy()
        if info.complex:
            pairs = np.ctypeslib.as_array(info.complex, (info.length, 2))
            return pairs[:, 0] + 1j * pairs[:, 1]
        raise RuntimeError(f"vector {name} holds no data")

    def vectors(self, plot):
        plot = plot or self.plot()
        names = self.library.ngSpice_AllVecs(plot.encode())
        found = []
        while names and names[len(found)]:
            found.append(names[len(found)].decode())
        return found

    def plot(self):
        return self.library.ngSpice_CurPlot().decode()

    def plots(self):
        names = self.library.ngSpice_AllPlots()
        found = []
        while names and names[len(found)]:
            found.append(names[len(found)].decode())
        return found


def _serve(read_handle, write_handle):
    requests = Connection(read_handle, writable=False)
    replies = Connection(write_handle, readable=False)
    engine = _Engine(requests, replies)
    while True:
        try:
            method, args = requests.recv()
        except EOFError:
            break
        if method == "close":
            replies.send(("ok", None, engine.take()))
            break
        try:
            result = getattr(engine, method)(*args)
            replies.send(("ok", result, engine.take()))
        except Exception as error:
            replies.send(("error", f"{type(error).__name__}: {error}" if not isinstance(error, RuntimeError) else str(error),
                          engine.take()))
    os._exit(0)
