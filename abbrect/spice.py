"""ngspice as a shared library, for transient runs that stop, change the circuit and go on."""

import contextlib
import ctypes
import ctypes.util
import os
from pathlib import Path

import numpy as np

from abbrect.power import NotSettled, PowerError


class SpiceError(PowerError):
    """ngspice refused a command, reported an error or gave no data."""


class _Vector(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int,
                              ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

@contextlib.contextmanager
def _inside(folder):
    cwd = Path.cwd()
    os.chdir(folder)
    try:
        yield
    finally:
        os.chdir(cwd)


# ngspice keeps one circuit a process, so a second session in the same process is refused.
_OPEN = []


class Session:
    """One transient run that is stopped at chosen times.

    Every line that ngspice prints goes to the log. A line that reports an error fails the
    command that printed it.
    """

    def __init__(self, log_path):
        self._folder = Path(log_path).parent
        if _OPEN:
            raise SpiceError("one ngspice session a process")
        _OPEN.append(self)
        name = ctypes.util.find_library("ngspice")
        if name is None:
            raise SpiceError("no ngspice shared library")
        self._lib = ctypes.CDLL(name)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        self._log = open(log_path, "w")
        self._errors = []
        self._exited = False
        self._started = False
        # the callbacks must outlive every call into the library
        self._callbacks = (_SEND_CHAR(self._print), _SEND_STAT(self._status), _EXIT(self._exit),
                           _SEND_DATA(0), _SEND_INIT(0), _BACKGROUND(0))
        # ngspice reads the run folder's .spiceinit at start, as the batch program does
        with _inside(self._folder):
            self._lib.ngSpice_Init(*self._callbacks, None)
        # the shared library skips the init file that the batch program reads from here
        folder = os.environ.get("SPICE_USERINIT_DIR")
        init = Path(folder) / ".spiceinit" if folder else None
        if init and init.is_file():
            for line in init.read_text().splitlines():
                if line.strip() and not line.lstrip().startswith("*"):
                    self.command(line.strip())
        self.command("set num_threads=1")

    def _print(self, text, _ident, _user):
        line = text.decode(errors="replace")
        self._log.write(line + "\n")
        body = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
        if body.lower().startswith(("error", "fatal")) or "timestep too small" in body.lower():
            self._errors.append(body)
        return 0

    def _status(self, text, _ident, _user):
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self._exited = True
        self._errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        self._log.write(f"> {text}\n")
        failed = self._lib.ngSpice_Command(text.encode())
        self._log.flush()
        if failed or self._errors or self._exited:
            raise SpiceError(f"ngspice: {text}: {'; '.join(self._errors) or 'refused'}")

    def load(self, deck_path):
        deck_path = Path(deck_path)
        with _inside(deck_path.parent):
            self.command(f"source {deck_path.name}")

    def run_to(self, stop_s):
        """Run or resume the transient until the first time point past stop_s."""
        self.command("delete all")
        self.command(f"stop when time > {stop_s:.12e}")
        self.command("resume" if self._started else "run")
        self._started = True
        time = self.vector("time")
        if time[-1] <= stop_s:
            raise SpiceError(f"the run ended at {time[-1]:.4e} s, before {stop_s:.4e} s")

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 2:
            raise SpiceError(f"no data for {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def traces(self, names, since_s=0.0):
        """The time axis and the named vectors from since_s on, keyed as in a raw file."""
        time = self.vector("time")
        first = int(np.searchsorted(time, since_s))
        traces = {"time": time[first:]}
        for name in names:
            key = name[2:-1] + "#branch" if name.startswith("i(") else name[2:-1]
            values = self.vector(key)
            if len(values) != len(time):
                raise SpiceError(f"{name} has {len(values)} of {len(time)} points")
            traces[name] = values[first:]
        return traces

    def close(self):
        self._log.close()


def settle(session, start_s, first_s, chunk_s, chunks, names, judge):
    """Run on from start_s until judge accepts the record since start_s.

    The first look is at start_s + first_s and each later one a chunk further, at most chunks
    more. judge takes the traces and raises NotSettled while the rail still moves. Returns
    judge's result and the traces it accepted.
    """
    stop_s = start_s + first_s
    for _ in range(chunks + 1):
        session.run_to(stop_s)
        traces = session.traces(names, since_s=start_s)
        try:
            return judge(traces), traces
        except NotSettled as error:
            refused = error
            stop_s += chunk_s
    raise PowerError(f"not settled {(stop_s - chunk_s - start_s) * 1e6:.2f} us after "
                     f"{start_s * 1e6:.2f} us: {refused}")
