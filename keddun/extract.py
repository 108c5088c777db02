"""Parasitic extraction of a cell layout with klayout-pex (kpex, 2.5D engine).

kpex needs Python 3.12, so it lives in its own venv (.venv-kpex, scripts/setup_kpex.sh)
and runs as a subprocess. Its netlist is rewritten for our ngspice benches:
  * devices in the kit's subckt-call form `X.. d g s b sg13_lv_nmos w= l= ng= m= as= ad= ps= pd=`
    with pre_layout=0: the PSP card (sg13g2_moslv_parm.lib) shortens lov/dlq when
    pre_layout=0 because the layout overlap capacitance is then in the netlist;
    leaving the default pre_layout=1 counts it twice (D->Q ~15 % slow);
  * net names mapped back to the schematic's through the LVS cross-reference, so a bench
    can probe I1..I7 / Q / QINT on the extracted cell as on the schematic;
  * every capacitance kept, signal-to-signal coupling included: charge sharing and
    the critical charge of a node pair depend on it. Parallel caps of a pair are summed.

kpex runs its own copy of the kit LVS deck, whose unnamed layout nets ($5 ...) are numbered
differently from the kit's run_lvs.py; so names are mapped with kpex's lvsdb, and the kit's
run_lvs.py gives the verdict (both must match the schematic, on the same set of nets).
"""
from __future__ import annotations

import os
import re
import shutil
import sys
import time
from pathlib import Path

from . import KeddunError
from .kit import atomic_write, kit_path, run_child, tool_env

REPO = Path(__file__).resolve().parent.parent
SUPPLIES = ("VDD", "VSS", "0", "GND", "VSUBS")
MOS_LV = ("sg13_lv_nmos", "sg13_lv_pmos")


def kpex_exe() -> Path:
    """kpex from $KPEX or the repo's .venv-kpex; a one-line error says how to get it."""
    exe = Path(os.environ.get("KPEX") or REPO / ".venv-kpex" / "bin" / "kpex")
    if not exe.exists():
        raise KeddunError(f"kpex not found at {exe}: run scripts/setup_kpex.sh")
    return exe


# ---------------------------------------------------------------- LVS cross-reference

def _xref(lvsdb):
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    if xref is None:
        raise KeddunError(f"{lvsdb}: no cross-reference (LVS compare did not run)")
    return kdb, lvs, xref     # lvs owns the netlists xref points into: keep it alive


def lvs_verdict(lvsdb) -> list[str]:
    """Problems in an lvsdb ([] = layout matches schematic). The kit's run_lvs.py exits 0
    on mismatch, so the lvsdb is where the verdict is read."""
    kdb, _lvs, xref = _xref(lvsdb)
    ok = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
    bad = []
    for cp in xref.each_circuit_pair():
        name = (cp.first() or cp.second()).name
        if cp.status() not in ok:
            bad.append(f"circuit {name}: {cp.status()}")
        for npair in xref.each_net_pair(cp):
            if npair.status() not in ok:
                a, b = npair.first(), npair.second()
                bad.append(f"{name}: net {a and a.expanded_name()} <-> {b and b.expanded_name()}"
                           f" {npair.status()}")
    return bad


def net_map(lvsdb, topcell: str | None = None, schematic_names=()) -> dict[str, str]:
    """layout net name -> schematic net name, from the LVS cross-reference.

    KLayout's CDL reader upper-cases names; `schematic_names` (as spelled in the
    schematic) restores their case. Only matched pairs are returned.
    """
    _, _lvs, xref = _xref(lvsdb)
    case = {n.upper(): n for n in schematic_names}
    out = {}
    for cp in xref.each_circuit_pair():
        lay, sch = cp.first(), cp.second()
        if lay is None or sch is None:
            continue
        if topcell and lay.name.lower() != topcell.lower():
            continue
        for npair in xref.each_net_pair(cp):
            a, b = npair.first(), npair.second()
            if a is not None and b is not None:
                s = b.expanded_name()
                out[a.expanded_name()] = case.get(s.upper(), s)
    return out


def schematic_ports(schematic, topcell) -> list[str]:
    """`topcell`'s ports in its schematic's .subckt line order ([] when it has no such line)."""
    for line in Path(schematic).read_text(errors="replace").splitlines():
        tok = line.split()
        if len(tok) > 1 and tok[0].lower() == ".subckt" and tok[1].lower() == topcell.lower():
            return [t for t in tok[2:] if "=" not in t]
    return []


def schematic_net_names(schematic, topcell) -> list[str]:
    """Every node name in `topcell`'s .subckt block, spelled as in the file."""
    names, inside = [], False
    for line in Path(schematic).read_text(errors="replace").splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].lower()
        if head == ".subckt":
            inside = len(tok) > 1 and tok[1].lower() == topcell.lower()
            if inside:
                names += [t for t in tok[2:] if "=" not in t]
        elif head == ".ends":
            inside = False
        elif inside:
            names += [t for t in tok[1:] if "=" not in t]
    return names


def kit_lvs(gds, topcell, schematic, rundir) -> Path:
    """Run the kit's run_lvs.py; the lvsdb path (verdict via lvs_verdict)."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    script = kit_path("libs.tech/klayout/tech/lvs/run_lvs.py")
    cmd = [sys.executable, str(script), f"--layout={Path(gds).resolve()}",
           f"--netlist={Path(schematic).resolve()}", f"--topcell={topcell}",
           f"--run_dir={rundir.resolve()}"]
    for old in rundir.glob("*.lvsdb"):
        old.unlink()      # a stale report must not pass for this run's verdict
    r = run_child(cmd, "kit LVS", env=tool_env())
    dbs = sorted(rundir.glob("*.lvsdb"))
    if not dbs:
        tail = (r.stdout + r.stderr).strip().splitlines()[-3:]
        raise KeddunError(f"kit LVS wrote no lvsdb for {topcell}: {' | '.join(tail)}")
    return dbs[0]


# ---------------------------------------------------------------- netlist rewrite

_SAFE = re.compile(r"[^A-Za-z0-9_]")


def _node(tok: str, names: dict[str, str]) -> str:
    """kpex node -> ours. RC nodes are 'net.sub.layer'; the net part is mapped, the rest kept."""
    tok = tok.replace("\\", "")
    base, dot, rest = tok.partition(".")
    if base in names:
        new = names[base]
    elif base.startswith("$"):
        new = "n" + base[1:]          # unmatched internal net: still a legal, unique name
    else:
        new = base
    if dot:
        new += "__" + _SAFE.sub("_", rest)
    return new


def _logical(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip():
            lines.append(raw.strip())
    return lines


def rewrite(kpex_netlist: str, names: dict[str, str], source: str = "", ports=()) -> str:
    """kpex SPICE -> ngspice subckt in the kit's device form, schematic names, pre_layout=0.

    The text is the same for the same layout whatever order kpex lists things in: two kpex
    runs on one hrld_x1 GDS gave three orders of its devices and two of its ports in three
    runs, and the order of a netlist's elements moves ngspice's results in their last digits.
    So the ports follow `ports` (the schematic's order) where they are the same set, else
    sorted; devices are sorted by what they are (nets, model, sizes) and numbered in that
    order; couplings are summed per net pair and sorted."""
    out = [f"* extracted by klayout-pex (2.5D) {source}".rstrip(),
           "* rewritten by keddun.extract: schematic net names; devices say the layout overlap C is in the netlist"]
    caps: dict[tuple[str, str], float] = {}
    body, devs, res = [], [], []
    head = None
    from .netlist import spice_number
    for line in _logical(kpex_netlist):
        tok = line.split()
        key = tok[0].lower()
        if key.startswith("*"):
            continue
        if key == ".subckt":
            pins = [_node(t, names) for t in tok[2:]]
            want = [p for p in ports if p.upper() in {q.upper() for q in pins}]
            if len(want) == len(pins):
                by = {q.upper(): q for q in pins}
                pins = [by[p.upper()] for p in want]
            else:
                pins = sorted(pins)
            head = f".subckt {tok[1]} " + " ".join(pins)
        elif key == ".ends":
            pass
        elif key.startswith("x"):
            nets = [t for t in tok[1:] if "=" not in t]
            params = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
            *terms, model = nets
            if model.lower() not in MOS_LV or len(terms) != 4:
                raise KeddunError(f"extracted device not handled: {line[:80]}")
            p = {k.lower(): v for k, v in params.items()}
            p.setdefault("ng", "1")
            p.setdefault("m", "1")
            p["pre_layout"] = "0"
            order = ["w", "l", "ng", "m", "as", "ad", "ps", "pd"]
            keys = order + [k for k in p if k not in order]
            devs.append(" ".join(_node(t, names) for t in terms) + f" {model.lower()} "
                        + " ".join(f"{k}={p[k]}" for k in keys if k in p))
        elif key.startswith("c"):
            a, b = sorted((_node(tok[1], names), _node(tok[2], names)))
            if a != b:
                caps[(a, b)] = caps.get((a, b), 0.0) + spice_number(tok[3])
        elif key.startswith("r"):
            res.append(f"{_node(tok[1], names)} {_node(tok[2], names)} {tok[3]}")
        else:
            raise KeddunError(f"extracted netlist line not understood: {line[:80]}")
    if head is None or not devs:
        raise KeddunError("kpex netlist has no .subckt or no devices")
    body += [f"XM{i} {d}" for i, d in enumerate(sorted(devs), 1)]
    body += [f"R{i} {r}" for i, r in enumerate(sorted(res), 1)]
    body += [f"C{i} {a} {b} {c:.6g}" for i, ((a, b), c) in enumerate(sorted(caps.items()), 1)]
    return "\n".join(out + [head] + body + [".ends", ""])


def check_extracted(text: str, supplies=SUPPLIES) -> list[str]:
    """Problems of a rewritten extracted netlist ([] = fine): every sg13_lv device must
    carry pre_layout=0, and at least one C must couple two signal nets."""
    bad, ndev, coupling = [], 0, 0
    sup = {s.upper() for s in supplies}
    for line in _logical(text):
        tok = line.split()
        if tok[0].startswith("*"):
            continue
        low = [t.lower() for t in tok]
        if any(m in low for m in MOS_LV):
            ndev += 1
            if "pre_layout=0" not in low:
                bad.append(f"{tok[0]}: no pre_layout=0")
        elif tok[0][0] in "cC" and len(tok) >= 4:
            nets = [t.split("__")[0].upper() for t in tok[1:3]]
            if not (set(nets) & sup) and nets[0] != nets[1]:
                coupling += 1
    if ndev == 0:
        bad.append("no sg13_lv devices")
    if coupling == 0:
        bad.append("no capacitance between two signal nets (coupling lost)")
    return bad


# ---------------------------------------------------------------- driver

def extract(gds, topcell, outdir, mode="CC", schematic=None, verify_lvs=True) -> Path:
    """Extract `topcell` of `gds` into outdir/<topcell>.pex.spice and return that path.

    With a schematic, internal nets get schematic names and LVS must match (kpex's own
    LVS for the names, the kit's run_lvs.py for the verdict when verify_lvs).
    """
    gds, outdir = Path(gds), Path(outdir)
    if not gds.exists():
        raise KeddunError(f"no such layout: {gds}")
    if mode not in ("CC", "RC"):
        raise KeddunError(f"mode must be CC or RC, not {mode}")
    outdir.mkdir(parents=True, exist_ok=True)
    run = outdir / "kpex"
    cmd = [str(kpex_exe()), "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--mode", mode,
           "--gds", str(gds.resolve()), "--cell", topcell, "--out-dir", str(run.resolve())]
    if schematic:
        cmd += ["--schematic", str(Path(schematic).resolve())]
    env = tool_env()
    env.setdefault("KPEX_KLAYOUT_EXE", shutil.which("klayout") or "klayout")
    for old in run.glob("*/*_k25d_pex_netlist.spice"):
        old.unlink()
    nsteps = 3 if (schematic and verify_lvs) else 2
    print(f"extract {topcell}: 1/{nsteps} kpex 2.5D {mode}", file=sys.stderr)
    r = run_child(cmd, "kpex", env=env)
    found = sorted(run.glob(f"*/{topcell}_k25d_pex_netlist.spice"))
    if r.returncode != 0 or not found:
        tail = [l for l in (r.stdout + r.stderr).splitlines() if l.strip()][-3:]
        raise KeddunError(f"kpex failed on {topcell} (rc {r.returncode}): {' | '.join(tail)}")
    raw = found[0]
    names, note = {}, ""
    if schematic:
        lvsdb = raw.parent / f"{topcell}.lvsdb.gz"
        kpex_bad = lvs_verdict(lvsdb)
        if kpex_bad and not verify_lvs:
            raise KeddunError(f"kpex LVS of {topcell} does not match: {kpex_bad[0]} (+{len(kpex_bad) - 1})")
        if not kpex_bad:
            names = net_map(lvsdb, topcell, schematic_net_names(schematic, topcell))
        if verify_lvs:
            print(f"extract {topcell}: 2/{nsteps} kit LVS verdict", file=sys.stderr)
            # own folder: build/cells/NAME/lvs belongs to `keddun cell`
            kdb_ = kit_lvs(gds, topcell, schematic, outdir / "extract_lvs")
            bad = lvs_verdict(kdb_)
            if bad:
                raise KeddunError(f"kit LVS of {topcell} does not match: {bad[0]} (+{len(bad) - 1})")
            if kpex_bad:
                # kpex keeps the fingers of a folded transistor apart where the kit deck combines
                # them, so only its compare fails: pair its nets with the kit's by device position
                from .spacing import names_by_devices
                case = {n.upper(): n for n in schematic_net_names(schematic, topcell)}
                names = {k: case.get(v.upper(), v) for k, v in names_by_devices(lvsdb, kdb_, topcell).items()}
                note = "net names: kpex LVS did not match (fingers kept apart); paired with the kit LVS by device position"
            kit_nets = {v.upper() for v in net_map(kdb_, topcell).values()}
            if kit_nets != {v.upper() for v in names.values()}:
                raise KeddunError(f"kpex and kit LVS disagree on the nets of {topcell}")
    print(f"extract {topcell}: {nsteps}/{nsteps} rewrite for ngspice", file=sys.stderr)
    text = rewrite(raw.read_text(), names, f"mode={mode} from {gds.name}:{topcell}",
                   schematic_ports(schematic, topcell) if schematic else ())
    if note:
        text = text.replace("\n", f"\n* {note}\n", 1)
    bad = check_extracted(text)
    if bad:
        raise KeddunError(f"extracted netlist of {topcell}: {bad[0]}")
    out = outdir / f"{topcell}.pex.spice"
    atomic_write(out, text)
    return out


# ---------------------------------------------------------------- D->Q bench (proof)

def cdl_to_ngspice(cdl, topcell) -> str:
    """The schematic subckt with M lines turned into the kit's X-call form (pre_layout=1)."""
    from .netlist import parse_text, subckt_block
    sub = parse_text(subckt_block(cdl, topcell), cdl).get(topcell)
    lines = [f".subckt {sub.name} " + " ".join(sub.ports)]
    for t in sub.mos:
        lines.append(f"X{t.name} {t.d} {t.g} {t.s} {t.b} {t.model} w={t.w:.4g} l={t.l:.4g} "
                     f"ng={t.ng} m={t.m}")
    return "\n".join(lines + [".ends", ""])


def dq_delay(subckt_text, cell, workdir, load="1f", slew="31p", ports=("Q", "D", "GATE", "VDD", "VSS"),
             vdd=1.2) -> dict:
    """D->Q delay (50 %->50 %) of a transparent D latch at typ, 25 C; seconds, rise and fall.

    `slew` is the 0-100 % ramp of D (31 ps ~ the 18.6 ps 20-80 % first liberty index).
    """
    work = Path(workdir)
    work.mkdir(parents=True, exist_ok=True)
    from .spice import spiceinit_text
    (work / ".spiceinit").write_text(spiceinit_text())
    atomic_write(work / "dut.spice", subckt_text)
    conn = {"Q": "q", "D": "d", "GATE": "gate", "VDD": "vdd", "VSS": "0"}
    deck = f"""* D->Q delay of {cell}
.lib cornerMOSlv.lib mos_tt
.include dut.spice
.temp 25
.option method=gear
Vdd vdd 0 {vdd}
Vg gate 0 {vdd}
Vd d 0 pwl(0 0 1n 0 '1n+{slew}' {vdd} 3n {vdd} '3n+{slew}' 0)
Cl q 0 {load}
Xdut {' '.join(conn[p] for p in ports)} {cell}
.tran 1p 5n
.measure tran tr trig v(d) val={vdd / 2} rise=1 targ v(q) val={vdd / 2} rise=1
.measure tran tf trig v(d) val={vdd / 2} fall=1 targ v(q) val={vdd / 2} fall=1
.end
"""
    atomic_write(work / "bench.spice", deck)
    r = run_child(["ngspice", "-b", "bench.spice"], f"D->Q bench of {cell}", cwd=work, env=tool_env())
    res = {}
    for k in ("tr", "tf"):
        m = re.search(rf"^{k}\s*=\s*([-+0-9.eE]+)", r.stdout, re.M)
        if not m:
            raise KeddunError(f"ngspice D->Q bench of {cell} gave no {k} (see {work}/bench.spice)")
        res[k] = float(m.group(1))
    return res


def add_arguments(ap) -> None:
    ap.add_argument("gds")
    ap.add_argument("topcell")
    ap.add_argument("outdir")
    ap.add_argument("--mode", choices=("CC", "RC"), default="CC")
    ap.add_argument("--schematic", help="schematic SPICE/CDL: names internal nets, LVS must match")
    ap.add_argument("--no-kit-lvs", action="store_true", help="skip the kit run_lvs.py verdict")
    ap.add_argument("--bench", action="store_true",
                    help="also run the D->Q delay bench on extracted and schematic (D latch pins)")


def run(a) -> int:
    t0 = time.time()
    out = extract(a.gds, a.topcell, a.outdir, a.mode, a.schematic, not a.no_kit_lvs)
    print(f"{out}  ({time.time() - t0:.1f} s)")
    if a.bench:
        if not a.schematic:
            raise KeddunError("--bench needs --schematic")
        dut = Path(a.outdir)
        pex = dq_delay(out.read_text(), a.topcell, dut / "bench_pex")
        sch = dq_delay(cdl_to_ngspice(a.schematic, a.topcell), a.topcell, dut / "bench_sch")
        for tag, d in (("extracted", pex), ("schematic", sch)):
            print(f"D->Q {tag:9s}: rise {d['tr'] * 1e12:.1f} ps  fall {d['tf'] * 1e12:.1f} ps")
    return 0


def _main(argv=None) -> int:
    """`python -m keddun.extract ...` = `keddun extract ...` (one parser, one error path)."""
    from . import cli
    return cli.main(["extract", *(sys.argv[1:] if argv is None else argv)])

if __name__ == "__main__":
    sys.exit(_main())
