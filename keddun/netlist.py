"""Reader for our SPICE/CDL cell netlists (cells/*.sp) and for foreign latch netlists.

Only what a cell netlist needs: .subckt/.ends, M lines with kit MOS models, X lines
that call other subckts, '*' comments, '+' continuations. Anything else is an error
with file and line, so a malformed netlist never gets half-understood.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import KeddunError

# kit device name -> channel type; PSP models of sg13g2 (libs.tech/ngspice/models)
MOS_MODELS = {
    "sg13_lv_nmos": "n", "sg13_lv_pmos": "p",
    "sg13_hv_nmos": "n", "sg13_hv_pmos": "p",
}

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class NetlistError(KeddunError):
    pass


def spice_number(text: str) -> float:
    m = _NUM.match(text.strip())
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * _SCALE.get((m.group(2) or "").lower(), 1.0)


@dataclass
class Mos:
    name: str
    kind: str          # 'n' or 'p'
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float           # metres, per finger
    l: float
    ng: int = 1
    m: int = 1
    line: int = 0

    @property
    def total_w(self) -> float:
        return self.w * self.ng * self.m


@dataclass
class Inst:
    name: str
    nets: list[str]
    cell: str
    line: int = 0


@dataclass
class Subckt:
    name: str
    ports: list[str]
    mos: list[Mos] = field(default_factory=list)
    insts: list[Inst] = field(default_factory=list)
    comment: list[str] = field(default_factory=list)   # '*' lines just above .subckt
    line: int = 0


@dataclass
class Library:
    path: Path
    subckts: dict[str, Subckt]

    def get(self, name: str) -> Subckt:
        key = name.lower()
        if key not in self.subckts:
            raise NetlistError(f"{self.path}: unknown subckt '{name}' "
                               f"(has: {', '.join(sorted(self.subckts)) or 'none'})")
        return self.subckts[key]

    def flatten(self, name: str) -> Subckt:
        """The cell with every X instance expanded; inner nets become 'inst/net'."""
        top = self.get(name)
        flat = Subckt(top.name, list(top.ports), line=top.line, comment=top.comment)
        self._expand(top, {p: p for p in top.ports}, "", flat, [top.name.lower()])
        return flat

    def _expand(self, sub, netmap, prefix, flat, stack):
        def net(n):
            if n not in netmap:
                netmap[n] = prefix + n
            return netmap[n]
        for t in sub.mos:
            flat.mos.append(Mos(prefix + t.name, t.kind, net(t.d), net(t.g), net(t.s),
                                net(t.b), t.model, t.w, t.l, t.ng, t.m, t.line))
        for x in sub.insts:
            child = self.subckts.get(x.cell.lower())
            if child is None:
                raise NetlistError(f"{self.path}:{x.line}: unknown subckt '{x.cell}'")
            if x.cell.lower() in stack:
                raise NetlistError(f"{self.path}:{x.line}: recursive subckt '{x.cell}'")
            if len(x.nets) != len(child.ports):
                raise NetlistError(f"{self.path}:{x.line}: {x.name} has {len(x.nets)} nets, "
                                   f"{child.name} has {len(child.ports)} ports")
            inner = {p: net(n) for p, n in zip(child.ports, x.nets)}
            # global supplies stay global through hierarchy
            self._expand(child, inner, prefix + x.name + "/", flat, stack + [x.cell.lower()])


def _logical_lines(text: str):
    """Yield (line_no, text) with '+' continuations joined and comments kept apart."""
    cur, cur_no = None, 0
    for no, raw in enumerate(text.splitlines(), 1):
        s = raw.split("$", 1)[0].rstrip()       # '$' starts an inline comment in CDL
        if not s.strip():
            continue
        if s.lstrip().startswith("+"):
            if cur is None:
                raise NetlistError(f"line {no}: continuation '+' with nothing to continue")
            cur += " " + s.lstrip()[1:]
            continue
        if cur is not None:
            yield cur_no, cur
        cur, cur_no = s.strip(), no
    if cur is not None:
        yield cur_no, cur


def parse_text(text: str, path: str | Path = "<netlist>") -> Library:
    path = Path(path)
    subckts: dict[str, Subckt] = {}
    cur: Subckt | None = None
    pending_comment: list[str] = []

    def err(no, msg):
        return NetlistError(f"{path}:{no}: {msg}")

    for no, line in _logical_lines(text):
        if line.startswith("*"):
            pending_comment.append(line[1:].strip())
            continue
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            if cur is not None:
                raise err(no, f"nested .subckt inside {cur.name} (missing .ends?)")
            if len(tok) < 2:
                raise err(no, ".subckt without a name")
            ports = [t for t in tok[2:] if "=" not in t]
            cur = Subckt(tok[1], ports, line=no, comment=pending_comment)
            if tok[1].lower() in subckts:
                raise err(no, f"subckt '{tok[1]}' defined twice")
        elif head == ".ends":
            if cur is None:
                raise err(no, ".ends without .subckt")
            subckts[cur.name.lower()] = cur
            cur = None
        elif head in (".global", ".param", ".include", ".lib", ".end", ".option", ".options"):
            pass  # harmless in a cell file; the benches bring their own models
        elif head.startswith("."):
            raise err(no, f"unsupported card '{tok[0]}'")
        elif head[0] == "m":
            if cur is None:
                raise err(no, f"device {tok[0]} outside a .subckt")
            if any(t.name.lower() == head for t in cur.mos) or any(x.name.lower() == head for x in cur.insts):
                raise err(no, f"{tok[0]} named twice in {cur.name}")
            cur.mos.append(_parse_mos(tok, no, err))
        elif head[0] == "x":
            if cur is None:
                raise err(no, f"instance {tok[0]} outside a .subckt")
            if any(x.name.lower() == head for x in cur.insts):
                raise err(no, f"{tok[0]} named twice in {cur.name}")
            nets = [t for t in tok[1:] if "=" not in t]
            if len(nets) < 2:
                raise err(no, f"instance {tok[0]} names no subckt")
            cur.insts.append(Inst(tok[0], nets[:-1], nets[-1], no))
        else:
            raise err(no, f"unknown device '{tok[0]}' (only M and X lines belong in a cell)")
        pending_comment = []     # comments only attach to the .subckt right below them
    if cur is not None:
        raise err(cur.line, f"subckt '{cur.name}' has no .ends")
    return Library(path, subckts)


def _parse_mos(tok, no, err) -> Mos:
    if len(tok) < 6:
        raise err(no, f"MOS {tok[0]} needs 'd g s b model'")
    model = tok[5]
    kind = MOS_MODELS.get(model.lower())
    if kind is None:
        raise err(no, f"unknown device model '{model}' (expected one of {', '.join(MOS_MODELS)})")
    params = {}
    for t in tok[6:]:
        if "=" not in t:
            raise err(no, f"MOS {tok[0]}: unexpected token '{t}'")
        k, v = t.split("=", 1)
        try:
            params[k.lower()] = spice_number(v)
        except ValueError:
            raise err(no, f"MOS {tok[0]}: bad value {k}={v}") from None
    for k in ("w", "l"):
        if k not in params:
            raise err(no, f"MOS {tok[0]}: missing {k}=")
        if not math.isfinite(params[k]):
            raise err(no, f"MOS {tok[0]}: {k}={params[k]} is not a finite size")
    if "nf" in params:      # the kit's PSP cards count fingers in ng; nf would be dropped unread
        raise err(no, f"MOS {tok[0]}: nf= is not a kit parameter (fingers are ng=)")
    counts = {}
    for k in ("ng", "m"):
        v = params.get(k, 1)
        if not math.isfinite(v) or v != int(v) or v < 1:
            raise err(no, f"MOS {tok[0]}: {k}={v:g} is not a positive whole number")
        counts[k] = int(v)
    return Mos(tok[0], kind, tok[1], tok[2], tok[3], tok[4], model, params["w"], params["l"],
               counts["ng"], counts["m"], no)


def parse_file(path: str | Path) -> Library:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise NetlistError(f"{path}: cannot read ({e.strerror})") from None
    except UnicodeDecodeError as e:
        raise NetlistError(f"{path}: not a text netlist (byte {e.start}: {e.reason})") from None
    return parse_text(text, path)


def subckt_block(path, cell: str) -> str:
    """The text of one `.subckt cell ... .ends` block of a netlist file (e.g. the kit's CDL,
    read at run time, never copied); a one-line error when the file has no such subckt."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b.*?$", Path(path).read_text(),
                  re.I | re.M | re.S)
    if not m:
        raise KeddunError(f"{path}: no subckt {cell}")
    return m.group(0)


def union_find():
    """(parent, find) of an empty union-find over hashable names: join a and b with
    parent[find(a)] = find(b). Channel-connected groups (inject) and conducting groups
    (logic) are both built on it."""
    parent: dict = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a
    return parent, find
