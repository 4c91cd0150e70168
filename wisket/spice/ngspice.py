"""libngspice through ctypes.

One process holds one ngspice instance, because the shared library keeps
global state and is not reentrant. A Session loads each deck once and then
moves between points by altering its sources and loads in place, so the
model library is read once per deck and no point re-parses it.
"""

import ctypes
import ctypes.util
import math
import os
import re

import numpy as np


class SpiceError(RuntimeError):
    """ngspice failed; the point is void."""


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
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_GET_SYNC = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_double, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                             ctypes.c_int, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
# dctran calls the sync callback before each step at 0 and after it, with the next step proposed, at 1
_AFTER_STEP = 1
# ngspice ends a run within 100 units in the last place of its final time
_END_ULPS = 50

# Every line that ngspice writes to stderr voids the run, but for these notes,
# which it prints on a gmin stepping that succeeded.
_HARMLESS = re.compile(r"^stderr Note: (Starting dynamic gmin stepping|Dynamic gmin stepping completed)")
_ERROR = re.compile(r"^stderr |\berror\b|\bfatal\b|cannot recover|timestep too small|aborted", re.IGNORECASE)


def _troubles(lines):
    return [line for line in lines if _ERROR.search(line) and not _HARMLESS.search(line)]


def exact(value):
    """A number as ngspice must read it, to the last bit of the double, so it simulates the times we computed."""
    return f"{float(value):.17g}"


def _library_path():
    return ctypes.util.find_library("ngspice") or "libngspice.so.0"


class Session:
    """One ngspice instance in this process."""

    _instance = None

    def __init__(self, library=None):
        if Session._instance is not None:
            raise SpiceError("one ngspice session per process")
        self.lines = []
        self._lib = ctypes.CDLL(library or os.environ.get("WISKET_NGSPICE", _library_path()))
        self._callbacks = (
            _SEND_CHAR(self._on_char),
            _SEND_STAT(lambda *a: 0),
            _EXIT(self._on_exit),
            _SEND_DATA(lambda *a: 0),
            _SEND_INIT(lambda *a: 0),
            _BG_RUNNING(lambda *a: 0),
        )
        self._exited = False
        lib = self._lib
        lib.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _EXIT, _SEND_DATA, _SEND_INIT, _BG_RUNNING, ctypes.c_void_p]
        lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        lib.ngSpice_Init(*self._callbacks, None)
        self._windows, self._fine, self._stop = (), None, None
        self._sync = _GET_SYNC(self._on_sync)
        lib.ngSpice_Init_Sync.argtypes = [ctypes.c_void_p, ctypes.c_void_p, _GET_SYNC,
                                          ctypes.POINTER(ctypes.c_int), ctypes.c_void_p]
        self._ident = ctypes.c_int(0)
        lib.ngSpice_Init_Sync(None, None, self._sync, ctypes.byref(self._ident), None)
        Session._instance = self
        self.current = None
        self.devices = set()
        self.loads = 0
        self.command("set num_threads=1")

    def _on_char(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit, ident, user):
        self._exited = True
        return 0

    def _on_sync(self, time, delta, old_delta, redo, ident, location, user):
        """Cap the next step of a transient: the fine step inside a window, and up to the next window outside.

        With a sync callback, ngspice cuts a step proposed past the final time
        to 1.1 delmin short of it, and then cannot converge on that last
        sliver. So after each step we end a step that would pass the final
        time 50 units in the last place short of it, where ngspice counts
        the run as done.
        """
        step = delta[0]
        for start, end in self._windows:
            if time >= end:
                continue
            step = min(step, self._fine if time >= start else start - time + self._fine)
            break
        if location == _AFTER_STEP and self._stop is not None:
            last = self._stop - _END_ULPS * math.ulp(self._stop)
            if time < last < time + step:
                step = last - time
        delta[0] = step
        return 0

    def _take_lines(self):
        lines, self.lines = self.lines, []
        return lines

    def command(self, text):
        """Run one control command and return what ngspice printed."""
        if self._exited:
            raise SpiceError(f"'{text}' refused: ngspice stopped after an earlier error")
        if text.split()[:1] == ["tran"] and self._stop is None:
            # the step callback must know the stop, or the last step is cut to a sliver
            raise SpiceError(f"'{text}' refused: a transient runs through Session.transient")
        self._take_lines()
        status = self._lib.ngSpice_Command(text.encode())
        lines = self._take_lines()
        errors = _troubles(lines)
        if any("cannot recover" in line for line in lines):
            self._exited = True
        if status != 0 or errors or self._exited:
            raise SpiceError(f"'{text}' failed: " + " | ".join(errors or lines[-5:]))
        return lines

    def load(self, key, deck_lines):
        """Load a deck under a key, unless it is the one loaded already.

        alterparam reaches only the deck loaded last, so a session holds one
        circuit and another deck replaces it.
        """
        if key == self.current:
            return
        if self.current is not None:
            self.command("remcirc")
            self.current, self.devices = None, set()
        self._take_lines()
        lines = [line.encode() for line in deck_lines] + [b".end", None]
        array = (ctypes.c_char_p * len(lines))(*lines)
        status = self._lib.ngSpice_Circ(array)
        printed = self._take_lines()
        errors = _troubles(printed)
        if status != 0 or errors:
            raise SpiceError(f"deck {key} did not load: " + " | ".join(errors or printed[-5:]))
        self.current = key
        # devices of the deck itself, those that alter may reach
        self.devices = {line.split()[0].lower() for line in deck_lines
                        if line.split() and line.split()[0][0].isalpha()}
        self.loads += 1

    def alterparam(self, params):
        """Set deck parameters; the reset that makes them take re-parses the whole deck."""
        for name, value in params.items():
            self.command(f"alterparam {name}={exact(value)}")
        self.command("reset")

    def alter(self, devices):
        """Change devices of the loaded circuit in place, with no reset.

        A value that is a sequence sets the PWL corners of a source named
        @vNAME[pwl], a number sets the value of a device such as a capacitor.
        Every change is checked before the first is made, so a refused one
        leaves the circuit as it was.
        """
        if self.current is None:
            raise SpiceError("nothing to alter: no deck is loaded")
        commands = []
        for name, value in devices.items():
            if isinstance(value, (list, tuple)):
                if not value or len(value) % 2:
                    raise SpiceError(f"{name}: {len(value)} numbers are no list of PWL corners")
                commands.append(f"alter {name} = [ {' '.join(exact(v) for v in value)} ]")
            else:
                commands.append(f"alter {name} = {exact(value)}")
        for name in devices:
            device = name[1:].split("[", 1)[0] if name.startswith("@") else name
            if device.lower() not in self.devices:
                raise SpiceError(f"the deck {self.current} has no device {device}")
        for text in commands:
            self.command(text)

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"vector {name} is missing")
        info = info.contents
        if info.v_length <= 0:
            raise SpiceError(f"vector {name} is empty")
        if info.v_realdata:
            return np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()
        if info.v_compdata:
            pairs = ctypes.cast(info.v_compdata, ctypes.POINTER(ctypes.c_double))
            data = np.ctypeslib.as_array(pairs, shape=(2 * info.v_length,))
            return data[0::2] + 1j * data[1::2]
        raise SpiceError(f"vector {name} holds no data")

    def transient(self, step, stop, max_step, vectors, windows=(), fine=None):
        """Run a transient and return time and the named vectors.

        windows are (start, end) stretches in which no step exceeds fine;
        outside them the steps go up to max_step.
        """
        windows = tuple(sorted(windows))
        if windows and not (fine and 0 < fine <= max_step):
            raise SpiceError(f"a fine step of {fine!r} s inside windows, against a largest step of {max_step!r} s")
        self._windows, self._fine, self._stop = windows, fine, float(stop)
        try:
            self.command(f"tran {exact(step)} {exact(stop)} 0 {exact(max_step)}")
        finally:
            self._windows, self._fine, self._stop = (), None, None
        time = self.vector("time")
        if time[-1] < stop * (1 - 1e-9):
            raise SpiceError(f"transient stopped at {time[-1]:.4g} s of {stop:.4g} s")
        waves = {name: self.vector(name) for name in vectors}
        self.command("destroy all")
        return time, waves
