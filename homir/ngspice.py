import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    """ngspice could not load or run a deck, or reported an error while doing so."""


# Lines that void a run. Failed measures are not among them: decks here use none.
_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                    r"Unable to open input file|could not find a valid modelname|IC on non-existent node|"
                    r"Too (few|many) parameters for subcircuit")


def error_lines(lines):
    """The lines of an ngspice log that void its run."""
    return [line for line in lines if _ERROR.search(line)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """One shared-library ngspice in this process: load a deck, run it, read its vectors.

    The whole solution of a transient stays in memory, so that every node's voltage
    can be read at any instant, which a shooting search needs for its initial conditions.
    """

    def __init__(self, log):
        path = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
        if not path:
            raise SimulationError("libngspice is not installed")
        self.library = ctypes.CDLL(path)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.log = Path(log)
        self.lines = []
        self.exited = False
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit), _RUNNING(lambda *_: 0))
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None,
                                  self._callbacks[3], None)

    def _print(self, text, identity, user):
        line = text.decode(errors="replace")
        self.lines.append(re.sub(r"^(stdout|stderr) ", "", line))
        return 0

    def _exit(self, status, unload, quit, identity, user):
        self.exited = True
        return 0

    def command(self, text):
        """Run one ngspice command and raise on any error line that it printed."""
        start = len(self.lines)
        self.library.ngSpice_Command(text.encode())
        printed = self.lines[start:]
        with self.log.open("a") as log:
            log.write(f"> {text}\n" + "".join(line + "\n" for line in printed))
        errors = error_lines(printed)
        if errors or self.exited:
            raise SimulationError(f"ngspice '{text}': {errors[0] if errors else 'exited'} (see {self.log})")

    def run(self, deck):
        """Load a deck file and run its analyses."""
        self.command("destroy all")
        self.command("remcirc")
        self.command(f"source {Path(deck).resolve()}")
        self.command("run")

    def names(self):
        plot = self.library.ngSpice_CurPlot()
        listed = self.library.ngSpice_AllVecs(plot)
        names, index = [], 0
        while listed[index]:
            names.append(listed[index].decode())
            index += 1
        return names

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SimulationError(f"ngspice has no real vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()
