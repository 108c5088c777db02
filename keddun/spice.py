"""ngspice for the harness: corner decks, a run directory under build/, and one live session.

Kit MOS devices (sg13_lv_nmos/pmos) are subckts wrapping the PSP103 OSDI model, so every
`M` line of a cell netlist is written as an `X` line in a deck. ngspice only finds the
OSDI libraries through the kit's .spiceinit, which it reads from the working directory:
each run gets its own directory with that file copied beside the deck.

Two ways to run:
- `run_batch`: `ngspice -b deck` as a subprocess (one-off decks).
- `Session`: libngspice through ctypes, one simulator kept open so a caller can `alter`
  sources and re-run transients with data-dependent control (bisection) at ~0.2 s a run.
  libngspice is not re-entrant and chdirs matter, so a Session belongs in its own process.
"""
from __future__ import annotations

import ctypes
import os
import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import KeddunError
from . import kit
from .netlist import MOS_MODELS


@dataclass(frozen=True)
class Corner:
    name: str
    lib: str       # section of cornerMOSlv.lib
    vdd: float
    temp: float    # deg C


    @property
    def stem(self) -> str:
        """The kit's corner naming, as in sg13g2_stdcell_<stem>.lib: typ_1p20V_25C."""
        t = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.name}_{self.vdd:.2f}".replace(".", "p") + f"V_{t}C"


# the kit's three Liberty corners for the 1.2 V core cells:
# typ: nominal; slow: SS devices, -10 % supply, hot — the slowest, weakest-restoring case;
# fast: FF devices, +10 % supply, cold — the hold-critical case
CORNERS = {
    "typ": Corner("typ", "mos_tt", 1.2, 25.0),   # the kit's typ_1p20V_25C
    "slow": Corner("slow", "mos_ss", 1.08, 125.0),
    "fast": Corner("fast", "mos_ff", 1.32, -40.0),
}

MOS_LIB = "libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT = "libs.tech/ngspice/.spiceinit"


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise KeddunError(f"unknown corner '{name}' (have: {', '.join(CORNERS)})")
    return CORNERS[name]


def model_lines(c: Corner, pdk_root=None) -> str:
    lib = kit.kit_path(MOS_LIB, pdk_root)
    return f".lib {lib} {c.lib}\n.temp {c.temp:g}\n"


_MOS_LINE = re.compile(r"^(\s*)([mM]\S*)(\s)")


def clean_names(text: str) -> str:
    """Layout-extracted names made plain: `\\$3` (klayout's escaped net) -> `kdn3`, `X$1` -> `X_1`.

    A `$` after whitespace starts a CDL inline comment and is dropped with the rest of the line;
    our netlist reader and ngspice then see the same names.
    """
    out = []
    for line in text.splitlines():
        line = line.replace("\\$", "kdn")
        line = re.sub(r"(?<=\S)\$", "_", line)
        line = re.sub(r"(^|\s)\$.*$", "", line)
        out.append(line)
    return "\n".join(out) + "\n"


def deck_cell_text(text: str) -> str:
    """A cell netlist made fit for a deck: kit MOS become subckt calls, a stray `.end` dropped."""
    out = []
    for line in clean_names(text).splitlines():
        s = line.strip().lower()
        if s == ".end":
            continue
        # 'M1 d g s b sg13_lv_nmos ...' -> 'XM1 ...': the kit device is a subckt
        m = _MOS_LINE.match(line)
        if m:
            line = f"{m.group(1)}X{m.group(2)}{line[m.end(2):]}"
        out.append(line)
    return "\n".join(out) + "\n"


def node_ref(inst: str, flat_net: str, ports) -> str:
    """ngspice name of a cell net seen from the top level, for cell instance `inst`.

    Ports are wired to top-level nets of the same name; inner nets are `inst.net`,
    and nets inside nested instances (flatten names them 'XA/net') are `inst.xa.net`.
    """
    if flat_net.lower() in {p.lower() for p in ports}:
        return flat_net.lower()
    return f"{inst}.{flat_net.replace('/', '.')}".lower()


def spiceinit_text(pdk_root=None) -> str:
    """The kit's .spiceinit plus one thread per simulator: ngspice's OpenMP threads busy-wait,
    and two sessions on two cores then take minutes for a deck that needs a second."""
    return kit.kit_path(SPICEINIT, pdk_root).read_text() + "\nset num_threads=1\n"


def run_dir(build: Path, tag: str, pdk_root=None) -> Path:
    """A fresh directory under build/ with the kit's .spiceinit beside where the deck goes."""
    base = Path(build) / "spice"
    base.mkdir(parents=True, exist_ok=True)
    d = Path(tempfile.mkdtemp(prefix=f"{tag}-", dir=base))
    (d / ".spiceinit").write_text(spiceinit_text(pdk_root))
    return d


def meas_results(log: str) -> dict[str, float]:
    """The `.meas` results of an ngspice batch log, by name (lower case); a measurement that
    failed prints no number and is absent."""
    res = {}
    for line in log.splitlines():
        m = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line.strip())
        if m:
            res[m.group(1).lower()] = float(m.group(2))
    return res


def run_batch(deck: str, workdir: Path, name: str = "deck.cir", cpu_limit: float | None = None,
              pdk_root=None) -> str:
    """Run `ngspice -b` on a deck in workdir; return its output, or raise with the first error."""
    workdir = Path(workdir)
    (workdir / name).write_text(deck)
    if not shutil.which("ngspice"):
        raise KeddunError("ngspice not found on PATH")
    p = kit.run_tool(["ngspice", "-b", name], str(workdir / name), cpu_limit, cwd=workdir,
                     env=kit.tool_env(pdk_root))
    log = p.stdout + p.stderr
    (workdir / (name + ".log")).write_text(log)
    err = first_error(log)
    if p.returncode != 0 or err:
        raise KeddunError(f"ngspice failed on {workdir / name}: {err or f'exit {p.returncode}'}")
    return log


_ERR = re.compile(r"(^|\s)(error|fatal)\b", re.I)


def first_error(log: str) -> str | None:
    for line in log.splitlines():
        if _ERR.search(line) and "no error" not in line.lower():
            return line.strip().removeprefix("stderr ").strip()
    return None


class _VecInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)


LOG_KEEP = 400      # lines of ngspice output a Session keeps


class Session:
    """One libngspice simulator, opened in `workdir` (which holds .spiceinit).

    Changes the process's cwd and environment (PDK): run it in a worker process.
    """

    def __init__(self, workdir: Path, pdk_root=None, libname: str = "libngspice.so"):
        os.environ.update(kit.tool_env(pdk_root))
        os.chdir(workdir)
        try:
            self._lib = ctypes.CDLL(libname)
        except OSError as e:
            raise KeddunError(f"cannot load {libname}: {e}") from None
        self.log: list[str] = []     # the last LOG_KEEP lines
        self.lines = 0               # every line printed so far: marks count these, not the window
        self._lifted = False         # `set nostepsizelimit` in force (Session.tran's quiet intervals)
        self._exited = False
        # keep the callbacks referenced: ngspice calls them for the session's whole life
        self._cb_print = _PRINT(self._on_print)
        self._cb_exit = _EXIT(self._on_exit)
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VecInfo)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        if self._lib.ngSpice_Init(self._cb_print, self._cb_print, self._cb_exit, None, None, None,
                                  None) != 0:
            raise KeddunError("libngspice failed to initialise")
        err = self.errors()
        if err:   # .spiceinit could not load the OSDI models: nothing would simulate
            raise KeddunError(f"ngspice init in {workdir}: {err}")

    def _on_print(self, s, _id, _user):
        self.log.append(s.decode(errors="replace"))
        self.lines += 1
        del self.log[:-LOG_KEEP]
        return 0

    def _on_exit(self, status, _unload, _quit, _id, _user):
        self._exited = True
        return 0

    def errors(self, since: int = 0) -> str | None:
        """the first error among the lines printed since the mark `since` (a count of self.lines):
        once the window is full a mark is still a position in the whole output, so a run's own
        messages are read, never none (a window-length mark saw nothing after 400 lines)."""
        first = since - (self.lines - len(self.log))
        return first_error("\n".join(self.log[max(0, first):]))

    def cmd(self, text: str) -> None:
        mark = self.lines
        self._lib.ngSpice_Command(text.encode())
        if self._exited:
            raise KeddunError(f"ngspice exited on '{text}': {self.errors(mark) or 'no message'}")

    def load(self, deck_path: Path) -> None:
        mark = self.lines
        self.cmd(f"source {deck_path}")
        err = self.errors(mark)
        if err:
            raise KeddunError(f"ngspice cannot load {deck_path}: {err}")

    def vec(self, name: str) -> np.ndarray:
        p = self._lib.ngGet_Vec_Info(name.encode())
        if not p:
            raise KeddunError(f"ngspice has no vector '{name}'")
        v = p.contents
        # the struct is static inside ngspice: copy before the next call overwrites it
        return np.ctypeslib.as_array(v.v_realdata, shape=(v.v_length,)).copy()

    def vector_names(self) -> list[str]:
        """names of every vector of the current plot (ngspice's own list)."""
        names = self._lib.ngSpice_AllVecs(self._lib.ngSpice_CurPlot())
        out, i = [], 0
        while names and names[i]:
            out.append(names[i].decode())
            i += 1
        return out

    def tran(self, step: str, stop: str, vectors: list[str], quiet=()) -> dict[str, np.ndarray]:
        """Run one transient and return the named vectors (plus 'time'), then drop the plot.

        The largest time step is `step` (ngspice's tstep limit), except inside the `quiet`
        intervals [(t0, t1)] (s), where no input moves and the circuit only settles: there it
        is tstop/50 (`set nostepsizelimit`) and the truncation-error control alone sets it, so a
        settled cell is not walked through at the step its edges need. ngspice's TRANinit
        reads the limit again on every resume: the run stops on `stop when time > t` at each
        interval's end points and resumes with the limit switched. An interval must end before
        the next input edge starts (a PWL corner is a breakpoint, so the stop fires at the
        latest there)."""
        mark = self.lines
        switches = [(t, lift) for a, b in sorted(quiet) for t, lift in ((a, True), (b, False))
                    if t < float(stop)] if quiet else []
        lift = bool(switches) and switches[0][0] <= 0
        if lift:
            switches.pop(0)
        self._step_limit(lift)
        go = f"tran {step} {stop}"
        for t, lift in switches:      # run (or resume) to just past t, then switch the limit
            self.cmd(f"stop when time > {t:.6e}")
            self.cmd(go)
            self.cmd("delete all")
            self._step_limit(lift)
            go = "resume"
        self.cmd(go)
        self._step_limit(False)
        err = self.errors(mark)
        if err:
            raise KeddunError(f"ngspice transient failed: {err}")
        out = {"time": self.vec("time")}
        for n in vectors:
            out[n] = self.vec(n)
        self.cmd("destroy all")   # a plot per run would grow memory over a thousand runs
        return out

    def _step_limit(self, lift: bool) -> None:
        if lift != self._lifted:
            self.cmd("set nostepsizelimit" if lift else "unset nostepsizelimit")
            self._lifted = lift


def is_mos_model(name: str) -> bool:
    return name.lower() in MOS_MODELS
