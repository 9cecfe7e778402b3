"""ngspice as a shared library: one circuit, many analyses, in one process.

A search that needs a decision between transients (the metastability benches) keeps its circuit loaded and its
mismatch sample drawn once, and changes only parameters between runs (alterparam, then reset).
"""
import ctypes
import ctypes.util
import os
import re
from pathlib import Path

from .run import FAILURE, KIT, SpiceError

LIBRARY = "libngspice.so.0"


class _Vector(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("realdata", ctypes.POINTER(ctypes.c_double)), ("compdata", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# A breakpoint that ends a transient on purpose is reported on stderr; it is not a failure.
STOPPED = re.compile(r"condition met: stop")


class Shared:
    """One ngspice instance. Every command's output is kept; a failure line or a non-zero exit raises."""

    def __init__(self, log_path=None):
        kit = Path(os.environ.get("PDK_ROOT", "")) / KIT
        self.init = kit / "libs.tech/ngspice/.spiceinit"
        if not self.init.is_file():
            raise SpiceError(f"no {self.init}; is PDK_ROOT set?")
        os.environ["PDK"] = KIT
        os.environ["OMP_NUM_THREADS"] = "1"
        try:
            self.lib = ctypes.CDLL(LIBRARY)
        except OSError as err:
            raise SpiceError(f"cannot load {LIBRARY}: {err}") from None
        self.lines, self.exited = [], None
        self.log = open(log_path, "w") if log_path else None
        # The callbacks must outlive the library's use of them.
        self._print = _PRINT(self._on_print)
        self._exit = _EXIT(self._on_exit)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Init(self._print, self._print, self._exit, None, None, None, None)
        self.command(f"source {self.init}")
        self.command("set num_threads=1")

    def _on_print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        start = len(self.lines)
        if self.log:
            self.log.write(f"> {text}\n")
        status = self.lib.ngSpice_Command(text.encode())
        new = self.lines[start:]
        errors = [line for line in new if FAILURE.search(line) and not STOPPED.search(line)]
        if status != 0 or errors or self.exited is not None:
            raise SpiceError(f"ngspice failed on {text!r}: {'; '.join(errors[:3]) or f'status {status}'}")
        return new

    def load(self, deck_path):
        self.command(f"source {Path(deck_path).resolve()}")

    def vector(self, name):
        found = self.lib.ngGet_Vec_Info(name.encode())
        if not found:
            raise SpiceError(f"ngspice has no vector {name}")
        vec = found.contents
        if not vec.realdata or vec.length < 1:
            raise SpiceError(f"vector {name} is empty or not real")
        return [vec.realdata[i] for i in range(vec.length)]

    def close(self):
        if self.log:
            self.log.close()
            self.log = None
