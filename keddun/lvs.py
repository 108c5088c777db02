"""Run the kit's KLayout LVS (run_lvs.py) and read the verdict from its log.

run_lvs.py exits 0 on a mismatch too, so the verdict comes from the log text the deck writes
("Congratulations! Netlists match." / "ERROR : Netlists don't match"); a run that writes neither
is "unknown" (never a pass) when it left an LVS database, and an error when it did not.

The deck pairs the top cell's pins with the schematic's BY NAME, so a `.subckt` line with two
ports swapped passes it. With `ports` (the library's pin order: keddun.catalog, the order of the
Verilog model and of every instance a netlister writes), the schematic compared is the cell as
a positional instance with its pins in that order connects it (positional()), so a line in
another order joins the wrong nets and fails.

Device parameters: the kit's MOS class (rule_decks/custom_reader.lvs, create_mos: a plain
RBA::DeviceClassMOS4Transistor, no equal_parameters, no `tolerance` anywhere in sg13g2.lvs or
rule_decks/) keeps KLayout's default compare: its primary parameters W and L must agree within
a relative 1e-6 of their mean (KLayout's LVS Compare manual: "by default strict equivalence is
required"; the figure is dbDeviceClass.cc, default_relative_tolerance = 1e-6; AS/AD/PS/PD are
not primary and are not compared). tests/test_lvs.py shows the limit on both sides.
"""
from __future__ import annotations

import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import KeddunError, kit

DECK = "libs.tech/klayout/tech/lvs/run_lvs.py"
# KLayout's default relative tolerance on a MOS's W and L (see the module doc)
MOS_RELATIVE_TOLERANCE = 1e-6
# suffix of an inner net that shares its name with a pin it is not joined to (positional())
INNER = "__inner"
# one kit LVS run measured 3-5 CPU-s on these cells; the limit only stops a hung deck
CPU_LIMIT_S = 600


@dataclass
class LvsResult:
    verdict: str        # 'match' | 'mismatch' | 'unknown'
    seconds: float
    rundir: Path
    detail: str = ""
    ports: tuple[str, ...] = ()     # pin order of the positional instance (empty: by name only)

    @property
    def ok(self) -> bool:
        return self.verdict == "match"

    def report(self) -> str:
        s = f"LVS {self.verdict.upper()} ({self.seconds:.1f} s, kit run_lvs.py)\n"
        if self.ports:
            s += f"through a positional instance, pins in the library's order: {' '.join(self.ports)}\n"
        return s + (self.detail + "\n" if self.detail else "")


def deck(pdk_root=None) -> Path:
    return kit.kit_path(DECK, pdk_root)


def positional(netlist: Path, top: str, ports, rundir: Path) -> Path:
    """The schematic of `top` as a positional instance `X0 <ports> top` sees it: the cell's
    subckt as written, its i-th `.subckt` port joined to the net ports[i] (the name the layout's
    pin label gives that net), under a `.subckt top <ports>` line. Expanded here, not left to
    the deck as an X line: the deck's `align` flattens a subcircuit the layout lacks and names
    each inner net "0.NET", and the lvsdb's schematic names (read by keddun.inject, keddun.spacing
    and scripts/inject_latches.py) would change; expanded here, the lvsdb is the plain run's and
    one run covers every device and the pin order. Only MOS lines (D G S B) are expected inside
    (keddun.layout._spice_for_lvs writes nothing else); anything else is an error, not skipped.
    Written to rundir/top.pos.sp."""
    ports = list(ports)
    lines = Path(netlist).read_text().splitlines()
    start = next((i for i, l in enumerate(lines) if len(l.split()) > 1
                  and l.split()[0].lower() == ".subckt" and l.split()[1].lower() == top.lower()), None)
    if start is None:
        raise KeddunError(f"{netlist}: no .subckt {top}")
    line = lines[start].split()[2:]
    if len(line) != len(ports) or len({p.upper() for p in line}) != len(line):
        raise KeddunError(f"{netlist}: .subckt {top} {' '.join(line)}: not {len(ports)} distinct "
                          f"ports for the positional instance ({' '.join(ports)})")
    net = {p.upper(): q for p, q in zip(line, ports)}
    taken = {q.upper() for q in ports}
    out = lines[:start] + [
        f"* {top} as the positional instance X0 {' '.join(ports)} {top} (keddun.lvs.positional)",
        f"* of: {lines[start].strip()}", f".SUBCKT {top} {' '.join(ports)}"]
    for i, l in enumerate(lines[start + 1:], start + 1):
        tok = l.split()
        if not tok or tok[0].startswith("*") or tok[0].startswith("+"):
            out.append(l)
            continue
        if tok[0].lower() == ".ends":
            out += [".ENDS", *lines[i + 1:]]
            break
        if tok[0][0].upper() != "M" or len(tok) < 6:
            raise KeddunError(f"{netlist}: {top}: '{l.strip()}': only MOS lines can be "
                              f"instantiated by position here")
        # an inner net named like a pin it is not joined to stays apart from that pin
        nets = [net.get(n.upper(), n + INNER if n.upper() in taken else n) for n in tok[1:5]]
        out.append(" ".join([tok[0], *nets, *tok[5:]]))
    else:
        raise KeddunError(f"{netlist}: .subckt {top} has no .ends")
    path = rundir / f"{top}.pos.sp"
    path.write_text("\n".join(out) + "\n")
    return path


def verdict_of(text: str) -> str:
    if "Congratulations! Netlists match." in text:
        return "match"
    if "Netlists don't match" in text:
        return "mismatch"
    return "unknown"


def run_lvs(gds: Path, netlist: Path, top: str, rundir: Path, pdk_root=None,
            combine: bool = False, ports=None) -> LvsResult:
    """combine: let the deck merge parallel devices (for cells whose wide devices the
    generator drew as several fingers). ports: compare through a positional instance with the
    pins in this order (positional()); None: the deck's plain run, pins paired by name."""
    rundir = Path(rundir)
    if rundir.exists():
        shutil.rmtree(rundir)
    rundir.mkdir(parents=True)
    script = deck(pdk_root)
    if ports is not None:
        netlist = positional(Path(netlist), top, ports, rundir)
    cmd = [sys.executable, str(script),
           f"--layout={Path(gds).resolve()}", f"--netlist={Path(netlist).resolve()}",
           f"--topcell={top}", f"--run_dir={rundir.resolve()}"]
    if combine:
        cmd.append("--combine_devices")
    t0 = time.time()
    p = kit.run_tool(cmd, f"LVS {top}", CPU_LIMIT_S, cwd=rundir, env=kit.tool_env(pdk_root))
    dt = time.time() - t0
    (rundir / "run_lvs.out").write_text(p.stdout + p.stderr)
    text = ""
    for log in sorted(rundir.glob("*.log")):
        text += log.read_text(errors="replace")
    text += p.stdout + p.stderr
    verdict = verdict_of(text)
    if verdict == "unknown" and not any(rundir.glob("*.lvsdb")):
        raise KeddunError(f"kit LVS produced no result (exit {p.returncode}); see {rundir}/run_lvs.out")
    detail = ""
    if verdict != "match":
        detail = "\n".join(l for l in text.splitlines()
                           if "ERROR" in l or "WARN" in l or "mismatch" in l.lower())[:3000]
        if verdict == "unknown":
            detail = (f"no verdict in the deck's log (exit {p.returncode}): not a pass\n" + detail).strip()
    return LvsResult(verdict, dt, rundir, detail, tuple(ports or ()))
