"""ngspice in this process, through its shared library."""

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np

LIBRARY_PLACES = ("/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so.0",
                  "/usr/lib/x86_64-linux-gnu/libngspice.so", "/usr/lib/libngspice.so.0", "/usr/lib/libngspice.so")

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|\bignored\b|"
                   r"\bskipped\b|cannot recover|could not|couldn't|unable to|not found|unknown subckt|undefined|"
                   r"too (few|many) parameters|is not a valid|not available|no circuit loaded|circuit not parsed", re.I)


class NgspiceError(RuntimeError):
    """ngspice reported an error, or could not be run at all."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def library_path():
    found = ctypes.util.find_library("ngspice")
    if found:
        return found
    for place in LIBRARY_PLACES:
        if Path(place).exists():
            return place
    raise NgspiceError("libngspice is not installed: ctypes finds no ngspice library, nor do "
                       + ", ".join(LIBRARY_PLACES))


class _Library:
    """The one ngspice of this process. It keeps global state, so it is set up once."""

    def __init__(self):
        try:
            self.handle = ctypes.CDLL(library_path())
        except OSError as error:
            raise NgspiceError(f"libngspice can't be loaded: {error}") from None
        self.handle.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.handle.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lines = []
        self.exited = None
        self.issued = set()
        self.busy = False
        # ctypes must hold the callbacks for as long as ngspice may call them.
        self.callbacks = (_SEND_CHAR(self._print), _SEND_STATUS(lambda *_: 0), _EXIT(self._exit))
        if self.handle.ngSpice_Init(*self.callbacks, None, None, None, None) != 0:
            raise NgspiceError("ngSpice_Init failed")

    def _print(self, text, _ident, _user):
        self.lines.append(re.sub(r"^(stdout|stderr) ", "", text.decode(errors="replace")))
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.exited = status
        return 0

    def start_up(self):
        """Issue the lines of $SPICE_USERINIT_DIR/.spiceinit that this process has not issued yet."""
        # libngspice reads a .spiceinit from the current folder only and ignores SPICE_USERINIT_DIR, so
        # the sign-off tool's start-up file (its OSDI models above all) is fed in here, line by line.
        # Turning the library's own reading off crashes it before ngSpice_Init, so that is left alone.
        folder = os.environ.get("SPICE_USERINIT_DIR")
        path = Path(folder or ".", ".spiceinit")
        if folder and not path.is_file():
            raise NgspiceError(f"SPICE_USERINIT_DIR is {folder}, which holds no .spiceinit")
        lines = path.read_text().splitlines() if folder else []
        for line in map(str.strip, lines):
            if line and not line.startswith("*") and line not in self.issued:
                self.command(line)
                self.issued.add(line)
        self.command("set num_threads=1")

    def command(self, text):
        if self.exited is not None:
            raise NgspiceError(f"ngspice stopped with status {self.exited} after a fatal error and can't "
                               "be used again in this process")
        start = len(self.lines)
        status = self.handle.ngSpice_Command(text.encode())
        output = self.lines[start:]
        errors = [line for line in output if ERROR.search(line)]
        if status != 0 or errors or self.exited is not None:
            raise NgspiceError(f"'{text}' failed: " + ("; ".join(errors[:4]) or f"status {status}, exit {self.exited}"))
        return output


_library = None


def _shared():
    global _library
    if _library is None:
        _library = _Library()
    return _library


class Session:
    """One circuit loaded from deck text; close() removes it."""

    def __init__(self, deck):
        self.library = _shared()
        if self.library.busy:
            raise NgspiceError("another circuit is loaded in this process")
        self.library.busy = True
        self.start = len(self.library.lines)
        try:
            self.library.start_up()
            self._load(deck)
        except BaseException:
            self.library.busy = False
            raise

    def _load(self, deck):
        lines = deck.splitlines()
        if not any(line.strip().lower() == ".end" for line in lines):
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*(line.encode() for line in lines), None)
        start = len(self.library.lines)
        status = self.library.handle.ngSpice_Circ(array)
        errors = [line for line in self.library.lines[start:] if ERROR.search(line)]
        if status != 0 or errors or self.library.exited is not None:
            if self.library.exited is None:
                self.library.handle.ngSpice_Command(b"remcirc")
            raise NgspiceError("the circuit did not load: " + ("; ".join(errors[:4]) or f"status {status}"))

    @property
    def output(self):
        """Every line that ngspice printed since the session began."""
        return self.library.lines[self.start:]

    def command(self, text):
        """Run one command and return what it printed; raise on any error line."""
        return self.library.command(text)

    def analysis(self, text):
        """Run an analysis command, which must make a new plot."""
        before = self.library.handle.ngSpice_CurPlot()
        output = self.command(text)
        if self.library.handle.ngSpice_CurPlot() == before:
            raise NgspiceError(f"'{text}' made no new plot")
        return output

    def vector(self, name):
        """A real vector of the current plot as a numpy array (a copy)."""
        info = self.library.handle.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length <= 0:
            raise NgspiceError(f"ngspice has no real vector {name}")
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(info.contents.v_length,)).copy()

    def close(self):
        if not self.library.busy:
            return
        try:
            if self.library.exited is None:
                self.library.command("remcirc")
                self.library.command("destroy all")
        finally:
            self.library.busy = False

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()
