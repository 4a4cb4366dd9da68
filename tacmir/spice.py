"""ngspice shared library session"""

import ctypes
import ctypes.util
import os
import sys


class SpiceError(RuntimeError):
    pass


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.POINTER(_Complex)),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# Messages that mean the last command did not do its job
_FATAL = ("error", "singular matrix", "timestep too small", "no convergence", "could not find", "aborted", "not found")
_HARMLESS = ("warning", "note:", "no error", "no errors")
MAX_COMMAND = 1023


def _library_path():
    explicit = os.environ.get("TACMIR_LIBNGSPICE")
    if explicit:
        return explicit
    for candidate in ("/usr/local/lib/libngspice.so", ctypes.util.find_library("ngspice")):
        if candidate and (os.path.isabs(candidate) is False or os.path.exists(candidate)):
            return candidate
    raise SpiceError("libngspice not found; set TACMIR_LIBNGSPICE")


class Session:
    """One ngspice instance per process; the library keeps global state."""

    _library = None

    def __init__(self, log_path=None):
        if Session._library is not None:
            raise SpiceError("only one ngspice session can exist in a process")
        self.library = ctypes.CDLL(_library_path())
        Session._library = self.library
        self.log = open(log_path, "w") if log_path else None
        self.lines = []
        self.exited = None

        # Keep the callbacks referenced for the library's lifetime
        self._callbacks = (
            _SEND_CHAR(self._on_char),
            _SEND_STAT(lambda text, ident, user: 0),
            _EXIT(self._on_exit),
            _SEND_DATA(lambda data, count, ident, user: 0),
            _SEND_INIT(lambda data, ident, user: 0),
            _BG_RUNNING(lambda running, ident, user: 0),
        )
        self.library.ngSpice_Init(*self._callbacks, None)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        for setting in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set noaskquit"):
            self.command(setting)

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def command(self, text, check=True):
        # ngspice copies a command into a 1024-byte buffer without room for its end:
        # a longer command runs cut, which turns 6.13e-06 into 6.13, and one of exactly
        # 1024 characters runs with whatever follows the buffer in memory
        # (strncpy in runc of the ngspice shared library)
        if len(text) > MAX_COMMAND:
            raise SpiceError(f"ngspice command of {len(text)} characters is longer than {MAX_COMMAND}: '{text[:60]} ...'")
        start = len(self.lines)
        status = self.library.ngSpice_Command(text.encode())
        output = self.lines[start:]
        if check:
            problems = [line for line in output
                        if any(word in line.lower() for word in _FATAL)
                        and not any(word in line.lower() for word in _HARMLESS)]
            if status != 0 or problems or self.exited is not None:
                raise SpiceError(f"ngspice command '{text}' failed: " + " | ".join(problems or output[-5:]))
        return output

    def load(self, netlist):
        """Load a netlist given as text; the title line comes first."""
        lines = netlist.splitlines()
        if not lines or lines[-1].strip().lower() != ".end":
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))()
        array[:-1] = [line.encode() for line in lines]
        array[-1] = None
        start = len(self.lines)
        status = self.library.ngSpice_Circ(array)
        output = self.lines[start:]
        problems = [line for line in output if "error" in line.lower() and "no error" not in line.lower()]
        if status != 0 or problems:
            raise SpiceError("netlist not accepted: " + " | ".join(problems or output[-5:]))

    def _info(self, name, kind):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name}")
        length = info.contents.length
        data = getattr(info.contents, kind)
        if length < 1 or not data:
            raise SpiceError(f"vector {name} holds no {kind} data")
        return data, length

    def vector(self, name):
        data, length = self._info(name, "real")
        return [data[i] for i in range(length)]

    def complex_vector(self, name):
        data, length = self._info(name, "complex")
        return [complex(data[i].real, data[i].imag) for i in range(length)]

    def value(self, name):
        """Last value of a vector: the operating point after op."""
        return self.vector(name)[-1]

    def plots(self):
        """Names of the result plots, newest first."""
        self.library.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
        names = self.library.ngSpice_AllPlots()
        found = []
        index = 0
        while names[index]:
            found.append(names[index].decode())
            index += 1
        return found

    def op(self):
        self.command("op")

    def close(self):
        if self.log:
            self.log.close()
            self.log = None


def progress(message):
    """Report progress on stderr, where the sign-off tool does not look for figures."""
    print(message, file=sys.stderr, flush=True)


def report(figures):
    """Print figures as the sign-off tool reads them, one "name = value" a line."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
