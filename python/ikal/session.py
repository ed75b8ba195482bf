# ==============================================================================
#  session.py  --  one libngspice session through ctypes
# ==============================================================================

import ctypes
import ctypes.util
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LIBRARY_PATHS = (
    "/usr/local/lib/libngspice.so",
    "/usr/local/lib/libngspice.so.0",
    "/usr/lib/libngspice.so",
    "/usr/lib/libngspice.so.0",
    "/usr/lib/x86_64-linux-gnu/libngspice.so",
    "/usr/lib/x86_64-linux-gnu/libngspice.so.0",
)

INIT_FILE = ".spiceinit"

VF_COMPLEX = 2

TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")

# ngspice prints advisories with these prefixes on stderr. Every other stderr
# line, an advisory that mentions an error, and a stdout line that begins with
# one are taken as failures.
ADVISORY_PREFIXES = ("Note:", "Warning:")

# Printed once per process when a self-heating model hands a NaN temperature
# step to the limiter, which then takes a zero step and iterates on. A run
# that still fails to converge reports its own error.
ADVISORY_LINES = (
    "The temperature limiting function received NaN.",
    "Please check your power dissipation and improve your heat sink Rth!",
    "This message will be shown only once.",
)

# Analysis temperatures are printed with six decimals.
TEMPERATURE_TOLERANCE = 1e-5

_started = False


class NgspiceError(RuntimeError):
    """A failure reported by ngspice or found in its results."""


class AnalysisError(NgspiceError):
    """An analysis that did not run or did not finish."""


class VectorError(NgspiceError):
    """A vector that is missing, empty or not finite."""


@dataclass(frozen=True)
class Analysis:
    plot: str
    temperature: float


# ------------------------------------------------------------------------------
#  Library interface
# ------------------------------------------------------------------------------

class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name",     ctypes.c_char_p),
        ("v_type",     ctypes.c_int),
        ("v_flags",    ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.POINTER(_Complex)),
        ("v_length",   ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)


def find_library():
    """Path of libngspice, or NgspiceError when it is not installed."""
    candidates = []
    name = ctypes.util.find_library("ngspice")
    if name:
        candidates.append(name)
    candidates.extend(path for path in LIBRARY_PATHS if Path(path).exists())
    for candidate in candidates:
        try:
            ctypes.CDLL(candidate)
        except OSError:
            continue
        return candidate
    raise NgspiceError("libngspice not found (looked up 'ngspice' and " + ", ".join(LIBRARY_PATHS) + ")")


def _load_library(path):
    library = ctypes.CDLL(path)
    library.ngSpice_Init.argtypes = [_SendChar, _SendStat, _ControlledExit,
                                     ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p]
    library.ngSpice_Init.restype = ctypes.c_int
    library.ngSpice_Command.argtypes = [ctypes.c_char_p]
    library.ngSpice_Command.restype = ctypes.c_int
    library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
    library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
    library.ngSpice_CurPlot.argtypes = []
    library.ngSpice_CurPlot.restype = ctypes.c_char_p
    library.ngSpice_AllPlots.argtypes = []
    library.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
    return library


def _init_folder():
    """Folder named by SPICE_USERINIT_DIR, or None when it is not set."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        return None
    folder = Path(folder).resolve()
    if not (folder / INIT_FILE).is_file():
        raise NgspiceError(f"SPICE_USERINIT_DIR is {folder}, which holds no {INIT_FILE}")
    return folder


def _default_init_file():
    """The file libngspice reads by itself: ./.spiceinit, else ~/.spiceinit."""
    for folder in (Path.cwd(), Path.home()):
        if (folder / INIT_FILE).is_file():
            return (folder / INIT_FILE).resolve()
    return None


def _is_error(stream, text):
    text = text.strip()
    if not text:
        return False
    if stream == "stderr":
        if text in ADVISORY_LINES:
            return False
        return "error" in text.lower() or not text.startswith(ADVISORY_PREFIXES)
    return stream == "stdout" and text.lower().startswith("error")


def _number(value):
    if isinstance(value, bool):
        raise ValueError(f"{value!r} is not a number")
    if isinstance(value, int):
        return str(value)
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{value!r} is not finite")
    return repr(number)


# ------------------------------------------------------------------------------
#  Session
# ------------------------------------------------------------------------------

class Session:
    """The one ngspice session of this process.

    libngspice keeps its state in globals and is not re-entrant, so a second
    Session in the same process is refused.
    """

    def __init__(self, library=None):
        global _started
        if _started:
            raise NgspiceError("libngspice allows one session per process, and one was started")

        self.lines = []
        self.init_file = None
        self._mark = 0
        self._exited = None
        self._temperature = None

        folder = _init_folder()
        self._library = _load_library(library or find_library())
        _started = True

        # ctypes frees a callback when its Python object goes, and ngspice keeps
        # the pointers for the life of the process, so they stay on the instance.
        self._callbacks = (_SendChar(self._on_char), _SendStat(self._on_stat),
                           _ControlledExit(self._on_exit))

        # libngspice ignores SPICE_USERINIT_DIR and reads ./.spiceinit at
        # initialisation (ngSpice_nospiceinit crashes on ngspice 45), so the
        # working folder is changed to that folder for the call and restored.
        here = os.getcwd()
        if folder is None:
            self.init_file = _default_init_file()
        else:
            os.chdir(folder)
            self.init_file = folder / INIT_FILE
        try:
            status = self._library.ngSpice_Init(*self._callbacks, None, None, None, None)
        finally:
            os.chdir(here)
        self._check("initialisation", status)

    # --------------------------------------------------------------------------
    #  Callbacks
    # --------------------------------------------------------------------------

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace") if text else ""
        stream, _, body = line.partition(" ")
        if stream not in ("stdout", "stderr"):
            stream, body = "stdout", line
        self.lines.append((stream, body))
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, immediate, quit_request, ident, user):
        self._exited = status
        return 0

    # --------------------------------------------------------------------------
    #  Commands
    # --------------------------------------------------------------------------

    def _new_lines(self):
        lines = self.lines[self._mark:]
        self._mark = len(self.lines)
        return lines

    def _check(self, what, status):
        lines = self._new_lines()
        errors = [text.strip() for stream, text in lines if _is_error(stream, text)]
        if errors:
            raise NgspiceError(f"{what}: {' / '.join(errors[:3])}")
        if self._exited is not None:
            raise NgspiceError(f"{what}: ngspice stopped with status {self._exited} and must be detached")
        if status != 0:
            raise NgspiceError(f"{what}: ngspice returned status {status}")
        return lines

    def command(self, text):
        """Send one command line; returns the (stream, text) lines it printed."""
        if self._exited is not None:
            raise NgspiceError(f"{text}: ngspice stopped earlier with status {self._exited}")
        if "\n" in text:
            raise ValueError("a command must be a single line")
        self.lines.append(("command", text))
        self._mark = len(self.lines)
        status = self._library.ngSpice_Command(text.encode())
        return self._check(text, status)

    def load(self, path, text=None):
        """Source a deck, first writing text to path when it is given."""
        path = Path(path).resolve()
        if text is not None:
            path.write_text(text)
        if not path.is_file():
            raise NgspiceError(f"{path}: no such deck")
        if re.search(r'\s|"', str(path)):
            raise NgspiceError(f"{path}: a deck path with spaces or quotes cannot be sourced")
        lines = self.command(f"source {path}")
        if not any(stream == "stdout" and body.startswith("Circuit:") for stream, body in lines):
            raise NgspiceError(f"{path}: ngspice loaded no circuit")

    def alter_parameter(self, name, value):
        """Change a .param of the deck; it takes effect at the next reset."""
        self.command(f"alterparam {name}={_number(value)}")

    def set_temperature(self, celsius):
        """Circuit temperature for the following analyses, kept over reset."""
        text = _number(celsius)
        self._temperature = float(text)
        self.command(f"option temp={text}")

    def reset(self):
        """Reload the circuit so that altered parameters take effect.

        reset restores the deck's own .temp, so the temperature last given to
        set_temperature is sent again after it.
        """
        self.command("reset")
        if self._temperature is not None:
            self.command(f"option temp={_number(self._temperature)}")

    def plots(self):
        names = self._library.ngSpice_AllPlots()
        found = []
        index = 0
        while names and names[index]:
            found.append(names[index].decode())
            index += 1
        return found

    def current_plot(self):
        name = self._library.ngSpice_CurPlot()
        return name.decode() if name else ""

    def run(self, analysis):
        """Run one analysis line (op, sp lin ..., ac ...) and check that it finished.

        Returns the new plot and the temperature ngspice reported for it, which
        must equal the temperature last set, when one was set.
        """
        before = set(self.plots())
        try:
            lines = self.command(analysis)
        except NgspiceError as error:
            raise AnalysisError(str(error)) from None

        plot = self.current_plot()
        if not plot or plot in before:
            raise AnalysisError(f"{analysis}: no new plot was made")

        temperatures = [float(match.group(1)) for _, text in lines
                        for match in [TEMPERATURE_LINE.search(text)] if match]
        if not temperatures:
            raise AnalysisError(f"{analysis}: ngspice reported no analysis temperature")
        temperature = temperatures[-1]
        if self._temperature is not None and abs(temperature - self._temperature) > TEMPERATURE_TOLERANCE:
            raise AnalysisError(f"{analysis}: ran at {temperature:g} C, "
                                f"but {self._temperature:g} C was set")
        return Analysis(plot, temperature)

    # --------------------------------------------------------------------------
    #  Vectors
    # --------------------------------------------------------------------------

    def vector(self, name, plot=None, real=False):
        """Copy of a vector from the current plot (or the named one).

        With real set, a complex vector must have a zero imaginary part and its
        real part is returned.
        """
        full = f"{plot}.{name}" if plot else name
        info = self._library.ngGet_Vec_Info(full.encode())
        where = f"vector {full!r} in plot {plot or self.current_plot()!r}"
        if not info:
            raise VectorError(f"{where} does not exist")
        info = info.contents
        length = info.v_length
        if length <= 0:
            raise VectorError(f"{where} is empty")

        if info.v_flags & VF_COMPLEX:
            if not info.v_compdata:
                raise VectorError(f"{where} is complex and holds no data")
            pairs = np.ctypeslib.as_array(ctypes.cast(info.v_compdata, ctypes.POINTER(ctypes.c_double)),
                                          shape=(2 * length,))
            values = pairs[0::2] + 1j * pairs[1::2]
        else:
            if not info.v_realdata:
                raise VectorError(f"{where} is real and holds no data")
            values = np.ctypeslib.as_array(info.v_realdata, shape=(length,)).copy()

        if not np.all(np.isfinite(values)):
            raise VectorError(f"{where} holds a value that is not finite")
        if real and np.iscomplexobj(values):
            if np.any(values.imag != 0):
                raise VectorError(f"{where} has an imaginary part")
            values = values.real.copy()
        return values

    # --------------------------------------------------------------------------
    #  Log
    # --------------------------------------------------------------------------

    def write_log(self, path):
        """Write the commands sent and everything ngspice printed."""
        with Path(path).open("w") as stream:
            for kind, text in self.lines:
                prefix = {"command": "> ", "stderr": "! "}.get(kind, "  ")
                stream.write(f"{prefix}{text}\n")
