"""One ngspice session through the shared library."""

import ctypes
import ctypes.util
import os
from pathlib import Path

from spice import SimulationError, write_spiceinit

LIBRARY_NAMES = ["libngspice.so.0", "libngspice.so"]


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                        ctypes.c_void_p)


def load_library():
    for name in LIBRARY_NAMES + [ctypes.util.find_library("ngspice") or ""]:
        if not name:
            continue
        try:
            return ctypes.CDLL(name)
        except OSError:
            continue
    raise SimulationError("libngspice is not installed")


class Session:
    """Keeps one parsed circuit, so a mismatch sample survives alterparam and reset."""

    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder)
        self.log = []
        self.errors = []
        self._keep = (PRINT(self._on_print), STATUS(lambda *args: 0), EXIT(self._on_exit))
        # ngspice reads .spiceinit from the working folder when it starts
        here = os.getcwd()
        os.chdir(self.folder)
        try:
            self.library = load_library()
            self.library.ngSpice_Init(self._keep[0], self._keep[1], self._keep[2], None, None, None,
                                      None)
        finally:
            os.chdir(here)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]

    def _on_print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.append(line)
        body = line.split(" ", 1)[-1].strip()
        if line.startswith("stderr") and body.lower().startswith("error"):
            self.errors.append(body)
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        return 0

    def write_log(self):
        (self.folder / "session.log").write_text("\n".join(self.log) + "\n")

    def command(self, text):
        self.errors.clear()
        status = self.library.ngSpice_Command(text.encode())
        if status != 0 or self.errors:
            self.write_log()
            raise SimulationError(f"ngspice failed on '{text}': {'; '.join(self.errors) or status}")

    def load(self, deck):
        path = self.folder / "session.sp"
        path.write_text(deck)
        here = os.getcwd()
        os.chdir(self.folder)
        try:
            self.command(f"source {path}")
        finally:
            os.chdir(here)

    def value(self, vector):
        info = self.library.ngGet_Vec_Info(vector.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            self.write_log()
            raise SimulationError(f"vector {vector} has no value")
        return info.contents.real[info.contents.length - 1]

    def operating_point(self, vectors):
        self.command("op")
        return {name: self.value(name) for name in vectors}

    def vectors(self):
        """Return the names of the vectors in the current plot."""
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        names = self.library.ngSpice_AllVecs(self.library.ngSpice_CurPlot())
        found = []
        index = 0
        while names and names[index]:
            found.append(names[index].decode())
            index += 1
        return found

    def fell_back(self, since):
        """Tell whether an operating point after log line `since` became a transient one."""
        return any("Transient op started" in line for line in self.log[since:])
