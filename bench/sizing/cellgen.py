"""Writer of cells/*.sp: one file per topology, one .subckt per drive, flat M lines only.

Why a generator: the latches are 40-90 transistors each and the X2 variants differ only
at the output devices; writing them by hand invites a swapped gate. Every cell file is
self-contained (flat MOS lines, no X calls) so keddun.netlist can read each file alone
and KLayout LVS compares it against a flat layout without hierarchy alignment.

Device line style mirrors the kit CDL (sg13g2_stdcell.cdl): `Mname d g s b model w=.. l=..
ng=1 m=1`, bulk of every PMOS on VDD and every NMOS on VSS. Every device is one finger
(ng=1, m=1): where a device is "doubled" for X2 we write two parallel M lines (suffix
_a/_b) instead of ng=2, so the width per line is the width per gate stripe and
KLayout's parallel-device combination and keddun.netlist (w per finger) agree.

Sizes live in SIZES below; bench/sizing/run.py measures the reason for each number and
the comment written above each .subckt quotes the choice.

Run:  python3 bench/sizing/cellgen.py            (rewrites cells/*.sp)
      python3 bench/sizing/cellgen.py --check    (exit 1 if cells/*.sp differ)
"""
from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"
L = "0.13u"

# widths in um. At L=0.13 and FO4 load the kit's PMOS needs ~1.9-2x the NMOS width for
# equal rise/fall (bench/sizing/run.py inv/ce2 sweeps: inv 0.50/0.95 -> tplh/tphl 0.99,
# ce2 0.50/1.00 -> 1.02, cgce2 0.50/1.00 -> 1.00; 0.55/0.90 gave 1.11 / 1.22 / 1.46).
# Every element is kept P/N-balanced: a node storing 0 and a node storing 1 then resist a
# strike equally, which is what both stored values of the HRLD need.
SIZES = {
    "inv":   (0.50, 0.95),   # inv_1, output stage of buf_2, clock inverters in latches
    "buf_in": (0.35, 0.65),  # buf_2 first stage: drives only the output pair
    "tie":   (0.30, 0.30, 0.60),  # (feedback/diode devices N, P, output device)
    "ce":    (0.30, 0.60),   # latch-internal 2-stack CEs (HRLD CE1-3, RFC CE1-2): write-able
    "ce2":   (0.50, 1.00),   # ce2_x1 library cell (each device of the stack)
    "cgce":  (0.50, 1.00),   # 3-stack clock-gated C-element (clock device included)
    "sinv":  (0.30, 0.575),  # HRLD/RFC split or plain inverter: P on + N on -> 0.61 V (balanced)
    "tg":    (0.50, 0.95),   # transmission gates (N, P)
    "maj":   (0.50, 1.00),   # mirror-majority stacks (2-high)
    "setf":  (0.30, 0.55),   # clocked inverters of the SET filter, stage 1 (slow on purpose)
    "setf_out": 4,           # hrldf: filter stage 2 = this many parallel inv-sized C2MOS legs
    "dice":  (0.30, 0.55),   # DICE node devices: weaker than the write TGs
    "lat":   (0.30, 0.55),   # TMR plain latch forward/feedback inverters
    "din":   (0.40, 0.75),   # latch input stage IN1: the only gate on D (<= 3 fF with wiring)
    "dmid":  (0.50, 0.95),   # latch input stage IN2 (inverting stages only)
    "ddrv":  (0.50, 0.95, 3),  # latch input stage IN3 (N, P, fingers): drives the write TGs
    "qout":  (0.50, 0.95),   # latch output stage OUT (x2 fingers in X2)
}


def fmt(w: float) -> str:
    w = round(w, 3)
    assert w >= 0.15 and abs(w * 200 - round(w * 200)) < 1e-6, w   # 5 nm grid, >= wmin
    return f"{w:g}u"


class Cell:
    def __init__(self, name, ports, doc):
        self.name, self.ports, self.doc, self.lines = name, ports, doc, []

    def m(self, name, kind, d, g, s, w, mult=1):
        """One MOS (or `mult` parallel single-finger copies)."""
        model, bulk = ("sg13_lv_pmos", "VDD") if kind == "p" else ("sg13_lv_nmos", "VSS")
        tags = [""] if mult == 1 else [f"_{c}" for c in "abcdefgh"[:mult]]
        for t in tags:
            self.lines.append(f"M{name}{t} {d} {g} {s} {bulk} {model} w={fmt(w)} l={L} ng=1 m=1")

    # --- building blocks (all flat) ---
    def inv(self, p, a, y, wn, wp, mult=1):
        self.m(f"N{p}", "n", y, a, "VSS", wn, mult)
        self.m(f"P{p}", "p", y, a, "VDD", wp, mult)

    def sinv(self, p, gp, gn, y, wn, wp):
        """Input-split inverter: PMOS gate gp, NMOS gate gn."""
        self.m(f"P{p}", "p", y, gp, "VDD", wp)
        self.m(f"N{p}", "n", y, gn, "VSS", wn)

    def ce(self, p, a, b, y, wn, wp, mult=1):
        """2-input C-element (paper Fig. 1a): A device at the rail, B device at Y."""
        self.m(f"P{p}A", "p", f"{p}_pm", a, "VDD", wp, mult)
        self.m(f"P{p}B", "p", y, b, f"{p}_pm", wp, mult)
        self.m(f"N{p}B", "n", y, b, f"{p}_nm", wn, mult)
        self.m(f"N{p}A", "n", f"{p}_nm", a, "VSS", wn, mult)

    def cgce(self, p, a, b, clk, nck, y, wn, wp, mult=1):
        """Clock-gated C-element (Fig. 1b): drives Y only while CLK=0 and NCK=1.
        Clock devices sit next to Y so a disabled CE isolates Y from its stack nodes."""
        self.m(f"P{p}A", "p", f"{p}_p1", a, "VDD", wp, mult)
        self.m(f"P{p}B", "p", f"{p}_p2", b, f"{p}_p1", wp, mult)
        self.m(f"P{p}C", "p", y, clk, f"{p}_p2", wp, mult)
        self.m(f"N{p}C", "n", y, nck, f"{p}_n2", wn, mult)
        self.m(f"N{p}B", "n", f"{p}_n2", b, f"{p}_n1", wn, mult)
        self.m(f"N{p}A", "n", f"{p}_n1", a, "VSS", wn, mult)

    def tg(self, p, a, y, on, onb, wn, wp, mult=1):
        """Transmission gate a<->y, conducting while on=1 (NMOS gate) / onb=0 (PMOS gate)."""
        self.m(f"N{p}", "n", y, on, a, wn, mult)
        self.m(f"P{p}", "p", y, onb, a, wp, mult)

    def cinv(self, p, a, y, en, enb, wn, wp, mult=1):
        """Clocked (C2MOS) inverter, drives y while en=1/enb=0."""
        self.m(f"P{p}A", "p", f"{p}_p", a, "VDD", wp, mult)
        self.m(f"P{p}E", "p", y, enb, f"{p}_p", wp, mult)
        self.m(f"N{p}E", "n", y, en, f"{p}_n", wn, mult)
        self.m(f"N{p}A", "n", f"{p}_n", a, "VSS", wn, mult)

    def maj_inv(self, p, a, b, c, y, wn, wp, mult=1):
        """Mirror majority: y = NOT MAJ(a,b,c). Pull-down (a&b) | ((a|b)&c), mirror up."""
        self.m(f"N{p}1", "n", f"{p}_n1", a, "VSS", wn, mult)
        self.m(f"N{p}2", "n", y, b, f"{p}_n1", wn, mult)
        self.m(f"N{p}3", "n", f"{p}_n2", a, "VSS", wn, mult)
        self.m(f"N{p}4", "n", f"{p}_n2", b, "VSS", wn, mult)
        self.m(f"N{p}5", "n", y, c, f"{p}_n2", wn, mult)
        self.m(f"P{p}1", "p", f"{p}_p1", a, "VDD", wp, mult)
        self.m(f"P{p}2", "p", y, b, f"{p}_p1", wp, mult)
        self.m(f"P{p}3", "p", f"{p}_p2", a, "VDD", wp, mult)
        self.m(f"P{p}4", "p", f"{p}_p2", b, "VDD", wp, mult)
        self.m(f"P{p}5", "p", y, c, f"{p}_p2", wp, mult)

    def clocks(self):
        """GATE -> NCK -> CLK: CLK follows GATE, so TGs conduct while GATE=1."""
        wn, wp = SIZES["inv"]
        self.inv("CK1", "GATE", "NCK", wn, wp)
        self.inv("CK2", "NCK", "CLK", wn, wp)

    def text(self):
        head = [f"* {d}" if d else "*" for d in self.doc]
        return "\n".join(head + [f".subckt {self.name} {' '.join(self.ports)}"]
                         + self.lines + [f".ends {self.name}", ""])


def banner(title, lines):
    bar = "*" * 78
    return "\n".join([bar, f"* {title}"] + [f"* {t}" if t else "*" for t in lines] + [bar, ""])


# ---------------------------------------------------------------- support cells
def inv_cells():
    wn, wp = SIZES["inv"]
    out = []
    for drive, mult in ((1, 1), (2, 2)):
        c = Cell(f"inv_{drive}", ["A", "Y", "VDD", "VSS"], [
            f"inv_{drive}: Y = NOT A.  N {wn} / P {wp} um" + (" x2 parallel fingers" if mult > 1 else ""),
            "sizing: P/N = 1.9 gives tplh ~= tphl at FO4, L=0.13 (bench/sizing/run.py inv:",
            "ratio 0.99; the kit's sg13g2_inv_1, 0.74/1.12 = 1.51, measures 1.21 on the same",
            "bench). Slightly smaller than the kit's inv_1 (latch-internal use). X2 doubles both."])
        c.inv("0", "A", "Y", wn, wp, mult)
        out.append(c)
    return out


def buf_cells():
    wi, pi = SIZES["buf_in"]
    wn, wp = SIZES["inv"]
    c = Cell("buf_2", ["A", "Y", "VDD", "VSS"], [
        f"buf_2: Y = A. stage 1 N {wi}/P {pi} (internal net n1), stage 2 = inv_2 devices",
        "sizing: stage 1 at ~0.7x of one output finger pair keeps its fan-out ~2.9",
        "(output gate is 2 x (0.50 + 0.95) um); P/N ~1.9 balance as inv."])
    c.inv("1", "A", "n1", wi, pi)
    c.inv("2", "n1", "Y", wn, wp, 2)
    return [c]


def tie_cells():
    dn, dp, wo = SIZES["tie"]
    hi = Cell("tiehi", ["L_HI", "VDD", "VSS"], [
        "tiehi: L_HI = 1 with no gate tied directly to a rail (ESD/antenna-safe tie).",
        "MND diode-connected NMOS drains n1 to ~0; MNF (gate L_HI) then holds n1 hard at 0;",
        f"MPO (gate n1) is the output pull-up, {wo} um. Feedback/diode devices {dn} um."])
    hi.m("ND", "n", "n1", "n1", "VSS", dn)
    hi.m("NF", "n", "n1", "L_HI", "VSS", dn)
    hi.m("PO", "p", "L_HI", "n1", "VDD", wo)
    lo = Cell("tielo", ["L_LO", "VDD", "VSS"], [
        "tielo: L_LO = 0, mirror of tiehi: MPD diode-connected PMOS lifts n1 to ~VDD; MPF",
        f"(gate L_LO) then holds n1 at VDD; MNO (gate n1) is the output pull-down, {wo} um."])
    lo.m("PD", "p", "n1", "n1", "VDD", dp)
    lo.m("PF", "p", "n1", "L_LO", "VDD", dp)
    lo.m("NO", "n", "L_LO", "n1", "VSS", wo)
    return [hi, lo]


def ce2_cells():
    wn, wp = SIZES["ce2"]
    out = []
    for d in (1, 2):
        c = Cell(f"ce2_x{d}", ["A", "B", "Y", "VDD", "VSS"], [
            f"ce2_x{d}: 2-input C-element (HRLD Fig. 1a). Y = NOT A when A = B, else Y holds.",
            f"stack PA(A)-PB(B)-Y-NB(B)-NA(A); each device N {wn} / P {wp} um"
            + (", x2 parallel" if d == 2 else "") + ".",
            "sizing: P/N = 2.0 so the CE pulls up and down equally hard (bench ce2: FO4",
            "tplh/tphl 1.02); a 2-stack drives ~half an inv_1. X2 doubles every device",
            "(all four are output devices)."])
        c.ce("C", "A", "B", "Y", wn, wp, d)
        out.append(c)
    return out


def cgce2_cells():
    wn, wp = SIZES["cgce"]
    out = []
    for d in (1, 2):
        c = Cell(f"cgce2_x{d}", ["A", "B", "CLK", "NCK", "Y", "VDD", "VSS"], [
            f"cgce2_x{d}: clock-gated 2-input C-element (HRLD Fig. 1b). Drives Y = NOT A",
            "when A = B only while CLK=0 and NCK=1 (the latch hold phase); Y floats otherwise.",
            f"stack PA(A)-PB(B)-PC(CLK)-Y-NC(NCK)-NB(B)-NA(A); N {wn} / P {wp} um"
            + (", x2 parallel" if d == 2 else "") + ".",
            "sizing: same devices as ce2 (P/N 2.0, bench ce2: FO4 tplh/tphl 1.00 with the",
            "clock devices on; 0.70/1.00 gave 1.46). The paper widens only the CG CE's NMOS",
            "(80 vs 40 nm), which in SG13G2 would unbalance it. X2 doubles every device."])
        c.cgce("G", "A", "B", "CLK", "NCK", "Y", wn, wp, d)
        out.append(c)
    return out


def maj3_cells():
    wn, wp = SIZES["maj"]
    on, op = SIZES["inv"]
    out = []
    for d in (1, 2):
        c = Cell(f"maj3_x{d}", ["A", "B", "C", "Y", "VDD", "VSS"], [
            f"maj3_x{d}: Y = MAJ(A, B, C) (non-inverting). Mirror majority to YB, then inverter.",
            f"mirror stacks N {wn} / P {wp} um (2-high), output inverter N {on} / P {op}"
            + (" x2" if d == 2 else "") + ". X2 doubles the output inverter only."])
        c.maj_inv("M", "A", "B", "C", "YB", wn, wp)
        c.inv("O", "YB", "Y", on, op, d)
        out.append(c)
    return out


def setf_cells():
    wn, wp = SIZES["setf"]
    on, op = SIZES["inv"]
    out = []
    for d in (1, 2):
        c = Cell(f"setf_x{d}", ["A", "CLK", "NCK", "Y", "VDD", "VSS"], [
            f"setf_x{d}: SET filter of seed 001: two clock-gated inverters A -> X1 -> Y, both",
            "enabled while CLK=1 / NCK=0 (latch transparent), Y = A. An input glitch shorter",
            "than the two stages' delay dies at X1/Y. Stage 1 small (N {} / P {} um) to make".format(wn, wp),
            f"the delay; stage 2 N {on} / P {op} um" + (" x2" if d == 2 else "")
            + " because it drives the latch's TGs (and their contention)."])
        c.cinv("F1", "A", "X1", "CLK", "NCK", wn, wp)
        for t in range(d):
            s = "" if d == 1 else "abcd"[t]
            c.cinv(f"F2{s}", "X1", "Y", "CLK", "NCK", on, op)
        out.append(c)
    return out


# ---------------------------------------------------------------- latches
LATCH_PORTS = ["D", "GATE", "Q", "VDD", "VSS"]
CLOCK_DOC = ("clock: GATE -> inv -> NCK -> inv -> CLK inside the cell; transparent while GATE=1 "
             "(CLK=1, NCK=0).")

# HRLD ring, paper section 3.1: <INV1, CE1, INV2, CE2, INV3, CE3, INV4, CE4>, outputs
# I1 I2 I3 I4 I5 I6 I7 Q. "the output of any inverter (or CE) ... is fed to one input of
# the next CE (or inverter) and one input of the triply posterior CE (or inverter)".
RING = ["INV1", "CE1", "INV2", "CE2", "INV3", "CE3", "INV4", "CE4"]
# The paper's node Q is QI here: the pin Q is the output stage (OUT, fed from I7).
RING_OUT = ["I1", "I2", "I3", "I4", "I5", "I6", "I7", "QI"]


def hrld_table():
    """element -> (first input, second input). First = output of the previous element,
    second = output of the element three places before ("the output (I1) of INV1 is fed
    to ... the first input of the next CE (CE1) and ... the second input of ... CE2").
    For the split inverters the first input is the PMOS gate and the second the NMOS gate
    (fixed by the walk-throughs, see the comment in cells/hrld.sp)."""
    n = len(RING)
    return {RING[k]: (RING_OUT[(k - 1) % n], RING_OUT[(k - 3) % n]) for k in range(n)}


HRLD_WHY = """\
HRLD connection table (derived from the section 3.1 rule by bench/sizing/cellgen.py
hrld_table(); tests/test_cells.py re-derives it and compares with the transistors).
Ring <INV1, CE1, INV2, CE2, INV3, CE3, INV4, CE4> drives <I1, I2, I3, I4, I5, I6, I7, Q>;
the paper's Q is net QI in this netlist (the pin Q is the output stage).
Rule (3.1): "the output of any inverter (or CE) in the ordered and circulated list ... is
fed to one input of the next CE (or inverter) and one input of the triply posterior CE
(or inverter). For example, the output (I1) of INV1 is fed to one input (the first input)
of the next/adjacent CE (CE1) and one input (the second input) of ... CE2."
So every element's FIRST input = output of the element before it, SECOND input = output of
the element three before it.
  element  out  first input (from k-1)      second input (from k-3)
  INV1     I1   QI -> PMOS gate             I6 -> NMOS gate
  CE1      I2   I1 -> A (rail devices)      I7 -> B (devices at output)
  INV2     I3   I2 -> PMOS gate             QI -> NMOS gate
  CE2      I4   I3 -> A                     I1 -> B
  INV3     I5   I4 -> PMOS gate             I2 -> NMOS gate
  CE3      I6   I5 -> A                     I3 -> B
  INV4     I7   I6 -> PMOS gate             I4 -> NMOS gate
  CE4 (CG) QI   I7 -> A                     I5 -> B      (+ CLK on PMOS, NCK on NMOS)
Split-inverter PMOS/NMOS choice: the first input is the PMOS gate. Sentences that fix it
(walk-throughs, stored I1=0: I2=I4=I6=Q=1, I1=I3=I5=I7=0):
  INV1 P=Q : <I1,I2> "Since Q=1, the PMOS in INV1 is still OFF"; N=I6: "the NMOS in INV1
             is still ON" with only I6 still at 1 among its inputs.
  INV2 P=I2: <I1,I2> "The value of I2 temporarily changes to 0, causing the PMOS in INV2
             to temporarily ON"; N=Q: <I1,I4> "Q is still correct so that I3 can output
             the correct value 0" and <I1,I3> "CE4 outputs ... 1 at Q. Thus ... the NMOS
             in INV2 is still ON".
  INV3 N=I2: <I1,I2> "The value of I2 temporarily changes to 0, thus the NMOS in INV3 is
             temporarily OFF. However, the value of I4 is still 1" and <I1,I3> "CE1 still
             outputs ... 1 at I2. Therefore, the NMOS in INV3 is still ON";
       P=I4: <I1,I3> "CE2 outputs the wrong value 0 at I4, causing that the PMOS in INV3
             becomes temporarily ON"; <I1,I4> same.
  INV4 N=I4: <I1,I4> "The value of I4 temporarily changes to 0, so that the NMOS in INV4
             is temporarily OFF. The value of I6 ... is still 1, thus I7 still remains";
       P=I6: "the PMOS in INV4 is still OFF" while I6=1 (<I1,I3>, <I1,I4>). (The <I1,I3>
             text says "I4 temporarily changes to 1"; from its own previous sentence I4
             went to 0, and "PMOS and NMOS in INV4 are both OFF" then needs N=I4, P=I6.)
  <I1,I5>: all four CEs see one wrong input each and hold, INV1/INV3 restore: consistent.
CE input naming: A = the device pair at the rails, B = the pair at the output (Fig. 1a
does not fix it; the logic is symmetric)."""


def din_stage(c, invert=True):
    """Input stage of a latch: the D pin sees one small gate (IN1); the last stage drives
    the write TGs from net DI (it fights the storage nodes through them).
    invert: D -> IN1 -> DN -> IN2 -> DM -> IN3 -> DI = NOT D (tapered 1 : 1.3 : 3.8), so
    the TG-written node (HRLD/RFC QI, DICE X1) holds NOT D and one output inverter on it
    gives Q = D. Otherwise D -> IN1 -> DN -> IN3 -> DI = D (TMR: its voter inverts)."""
    n1, p1 = SIZES["din"]
    n3, p3, m3 = SIZES["ddrv"]
    c.inv("IN1", "D", "DN", n1, p1)
    if invert:
        n2, p2 = SIZES["dmid"]
        c.inv("IN2", "DN", "DM", n2, p2)
        c.inv("IN3", "DM", "DI", n3, p3, m3)
    else:
        c.inv("IN3", "DN", "DI", n3, p3, m3)


def qout_stage(c, src, d):
    """Output stage: Q = NOT src (src holds NOT D). X2 doubles it."""
    on, op = SIZES["qout"]
    c.inv("OUT", src, "Q", on, op, d)


def stage_doc(src, d, invert=True):
    n1, p1 = SIZES["din"]
    n2, p2 = SIZES["dmid"]
    n3, p3, m3 = SIZES["ddrv"]
    on, op = SIZES["qout"]
    x2 = " x2" if d == 2 else ""
    mid = f"-> IN2 (N {n2}/P {p2}) -> DM " if invert else ""
    return [f"stages: input D -> IN1 (N {n1}/P {p1}, the only gate on D) -> DN {mid}-> IN3",
            f"  (N {n3}/P {p3} x{m3}) -> DI = {'NOT D' if invert else 'D'}; output {src} -> OUT "
            f"(N {on}/P {op}{x2}) -> Q.",
            "  Reasons (bench/sizing/run.py 'stages'): the storage nodes fight a write through",
            "  the TGs, so the cell drives its own TGs from IN3 (the D pin stays one small gate,",
            "  2.3 fF, and the write no longer depends on the user's driver: the old hrld_x1",
            "  from an inv_1 on D needed 0.36-0.77 ns of GATE); Q is an inverter output, so its",
            "  load and routing never hang on a storage node, and it drives no gate inside",
            "  (a buffer's middle net would count as a node driven from state only)."]


def hrld_core(c, data, tn, tp):
    """TGs from `data` into I2/QI/I4/I6 and the 8-element ring wired by hrld_table()."""
    wn, wp = SIZES["sinv"]
    cn, cp = SIZES["ce"]
    gn, gp = SIZES["cgce"]
    t = hrld_table()
    for k, node in ((1, "I2"), (2, "QI"), (3, "I4"), (4, "I6")):
        c.tg(f"TG{k}", data, node, "CLK", "NCK", tn, tp)
    for k, el in enumerate(RING):
        a, b = t[el]
        y = RING_OUT[k]
        if el.startswith("INV"):
            c.sinv(el, a, b, y, wn, wp)
        elif el == "CE4":
            c.cgce(el, a, b, "CLK", "NCK", y, gn, gp)
        else:
            c.ce(el, a, b, y, cn, cp)


def hrld_cells():
    wn, wp = SIZES["sinv"]
    cn, cp = SIZES["ce"]
    gn, gp = SIZES["cgce"]
    tn, tp = SIZES["tg"]
    out = []
    for d in (1, 2):
        doc = [f"hrld_x{d}: HRLD latch (seed 000, Fig. 2). {CLOCK_DOC}",
               "TG1 DI->I2, TG2 DI->QI, TG3 DI->I4, TG4 DI->I6 (DI = NOT D). QI is the paper's Q (renamed:",
               "the pin Q is the output stage). Ring 34 transistors + 4 clock + 10 input + "
               + ("4" if d == 2 else "2") + " output.",
               *stage_doc("QI", d),
               f"sizing: split inverters N {wn}/P {wp}; CE1-3 stacks N {cn}/P {cp}; CE4 (CG, 3-high)",
               f"N {gn}/P {gp}; TGs N {tn}/P {tp}. Reasons (bench/sizing/run.py, tt, 1.2 V):",
               "- split inverter P/N set so that with its P and N both ON (the DNU fights of the",
               "  walk-throughs) the output sits at 0.61 V ~ VDD/2: stored-0 recovery needs that",
               "  level above the next CE's NMOS threshold, stored-1 recovery needs it below its",
               "  PMOS threshold (opposite wishes); 0.55 -> 0.57 V, 0.65 -> 0.71 V, so P 0.575.",
               "- CE1-3 are deliberately weak (0.30/0.60): while D is written they still drive the",
               "  old value into I2/I4/I6 against the TGs until the ring releases them (QI -> INV2",
               "  -> CE2/CE3 -> I6 -> INV1 -> CE1). With 0.50/1.00 CEs a write from an inv_2",
               "  driver took ~550 ps to settle; 0.30/0.60 takes ~300 ps. That driver is now IN3.",
               "- CE4 = cgce2 devices (P/N 2.0, balanced with its clock devices on).",
               "- OUT hangs on QI, the node TG2 writes directly (DI = NOT D, so QI = NOT D, Q = D).",
               "  Tried: DI = D with OUT on I7 (Q waits for I4 and I6 to flip INV4: D->Q 349 ps)",
               "  or on I3 (286/305 ps); on QI 246/256 ps (bench 'hrld': D from inv_1, Q FO4).",
               "- strike bench: SNU on all 8 nodes and the paper's 8 DNU pairs, 30 fC per node,",
               "  both stored values, all recovered within the 12 ns window (bench 'strike').",
               ("X2: OUT doubled (the device that drives Q); ring, TGs and stages as X1." if d == 2 else
                "X1: single finger everywhere except IN3."), ""] + HRLD_WHY.splitlines()
        c = Cell(f"hrld_x{d}", LATCH_PORTS, doc)
        c.clocks()
        din_stage(c)
        hrld_core(c, "DI", tn, tp)
        qout_stage(c, "QI", d)
        out.append(c)
    return out


def hrldf_cells():
    sn, sp = SIZES["setf"]
    on, op = SIZES["inv"]
    tn, tp = SIZES["tg"]
    out = []
    for d in (1, 2):
        c = Cell(f"hrldf_x{d}", LATCH_PORTS, [
            f"hrldf_x{d}: setf (seed 001 SET filter) in front of the hrld_x{d} ring: D -> IN1 -> DN ->",
            "F1 -> X1 -> F2 -> DF = NOT D; DF feeds the four HRLD TGs. Filter stages are clocked by",
            "the latch's own CLK/NCK, so they drive DF only while the latch is transparent (and DF",
            f"cannot disturb it in hold). IN1 (N {SIZES['din'][0]}/P {SIZES['din'][1]}) is the input stage "
            "as in hrld (the only gate on D);",
            f"filter stage 1 N {sn}/P {sp}, stage 2 N {on}/P {op} x{SIZES['setf_out']} legs drives the 4 TGs",
            f"(IN3's job in hrld). Output stage as hrld: QI -> OUT (x{d}) -> Q. Device names of the HRLD",
            f"part are those of hrld_x{d} (same table, see cells/hrld.sp)."])
        c.clocks()
        n1, p1 = SIZES["din"]
        c.inv("IN1", "D", "DN", n1, p1)
        c.cinv("F1", "DN", "X1", "CLK", "NCK", sn, sp)
        c.cinv("F2", "X1", "DF", "CLK", "NCK", on, op, SIZES["setf_out"])
        hrld_core(c, "DF", tn, tp)
        qout_stage(c, "QI", d)
        out.append(c)
    return out


def rfc_cells():
    cn, cp = SIZES["ce"]
    gn, gp = SIZES["cgce"]
    tn, tp = SIZES["tg"]
    wn, wp = SIZES["sinv"]
    out = []
    for d in (1, 2):
        c = Cell(f"rfc_x{d}", LATCH_PORTS, [
            f"rfc_x{d}: RFC-style SNU-recoverable latch (three mutually feeding CEs). {CLOCK_DOC}",
            "The RFC paper (HRLD ref [9]) is not among our seeds; this is a reconstruction that",
            "matches HRLD section 2.2: SNU self-recoverable, a DNU on two CE outputs is kept.",
            "TGs DI->N1, DI->N2, DI->QI; inverters N1->M1, N2->M2, QI->M3;",
            "CE1(M2,M3)->N1, CE2(M1,M3)->N2, CG-CE3(M1,M2)->QI (drives QI only in hold).",
            *stage_doc("QI", d),
            f"sizing as HRLD: inverters N {wn}/P {wp}, CE N {cn}/P {cp}, CG-CE N {gn}/P {gp},",
            f"TG N {tn}/P {tp}. X2: OUT doubled, the rest as X1."])
        c.clocks()
        din_stage(c)
        for node in ("N1", "N2", "QI"):
            c.tg(f"TG{node}", "DI", node, "CLK", "NCK", tn, tp)
        c.inv("I1", "N1", "M1", wn, wp)
        c.inv("I2", "N2", "M2", wn, wp)
        c.inv("I3", "QI", "M3", wn, wp)
        c.ce("CE1", "M2", "M3", "N1", cn, cp)
        c.ce("CE2", "M1", "M3", "N2", cn, cp)
        c.cgce("CE3", "M1", "M2", "CLK", "NCK", "QI", gn, gp)
        qout_stage(c, "QI", d)
        out.append(c)
    return out


def dice_cells():
    dn, dp = SIZES["dice"]
    tn, tp = SIZES["tg"]
    out = []
    for d in (1, 2):
        c = Cell(f"dice_x{d}", LATCH_PORTS, [
            f"dice_x{d}: DICE latch. {CLOCK_DOC}",
            "TGs DI->X1, DI->X3 (DI = NOT D from the input stage). Node Xi: PMOS gate X(i-1), NMOS",
            "gate X(i+1) (cyclic), so X1=X3=NOT D, X2=X4=D. OUT on X1 (TG-written; on X2 Q waited",
            "  for the weak DICE devices: D->Q 367-379 ps, bench 'latches').",
            *stage_doc("X1", d),
            "  Written through X1 and X3 only: they are both gates of X2 and of X4 (X2: P X1,",
            "  N X3; X4: P X3, N X1), so X2/X4 follow. A second TG pair for X2/X4 would need a",
            "  NOT-D net that drives no gate (else that stage net sits on a loop through the",
            "  TGs and counts as storage): two more inverters for nothing.",
            f"sizing: DICE devices N {dn}/P {dp} are deliberately weaker than the TGs (N {tn}/P {tp})",
            "so a write overpowers the always-on cell (bench: dice write). X2: OUT doubled."])
        c.clocks()
        din_stage(c)
        for k in (1, 3):
            c.tg(f"TG{k}", "DI", f"X{k}", "CLK", "NCK", tn, tp)
        for k in range(1, 5):
            prv, nxt = (k + 2) % 4 + 1, k % 4 + 1
            c.sinv(f"X{k}", f"X{prv}", f"X{nxt}", f"X{k}", dn, dp)
        qout_stage(c, "X1", d)
        out.append(c)
    return out


def tmr_cells(voter_c="S3"):
    ln, lp = SIZES["lat"]
    tn, tp = SIZES["tg"]
    mn, mp = SIZES["maj"]
    out = []
    for d in (1, 2):
        c = Cell(f"tmr_x{d}", LATCH_PORTS, [
            f"tmr_x{d}: three plain latches + maj3 voter. {CLOCK_DOC}",
            "latch i: TG(CLK) DI->Si, inv Si->Bi, inv Bi->Fi, TG(NCK) Fi->Si (hold loop).",
            "voter = maj3 (mirror majority to QB, inverter OUT to Q): Q = MAJ(S1, S2, S3).",
            *stage_doc("QB", d, invert=False),
            f"sizing: latch inverters N {ln}/P {lp} (weak keeper, TG N {tn}/P {tp} writes it),",
            f"voter stacks N {mn}/P {mp}. X2: OUT doubled."])
        c.clocks()
        din_stage(c, invert=False)
        for i in (1, 2, 3):
            c.tg(f"TGD{i}", "DI", f"S{i}", "CLK", "NCK", tn, tp)
            c.inv(f"L{i}F", f"S{i}", f"B{i}", ln, lp)
            c.inv(f"L{i}B", f"B{i}", f"F{i}", ln, lp)
            c.tg(f"TGH{i}", f"F{i}", f"S{i}", "NCK", "CLK", tn, tp)
        c.maj_inv("V", "S1", "S2", voter_c, "QB", mn, mp)
        qout_stage(c, "QB", d)
        out.append(c)
    return out


# ---------------------------------------------------------------- files
FILES = {
    "inv.sp": ("Inverters", inv_cells),
    "buf.sp": ("Buffer", buf_cells),
    "tie.sp": ("Tie-high / tie-low", tie_cells),
    "ce2.sp": ("2-input C-element", ce2_cells),
    "cgce2.sp": ("Clock-gated 2-input C-element", cgce2_cells),
    "maj3.sp": ("3-input majority", maj3_cells),
    "setf.sp": ("Clock-gated two-inverter SET filter", setf_cells),
    "hrld.sp": ("HRLD latch", hrld_cells),
    "hrldf.sp": ("HRLD latch with SET filter", hrldf_cells),
    "rfc.sp": ("RFC-style latch", rfc_cells),
    "dice.sp": ("DICE latch", dice_cells),
    "tmr.sp": ("TMR latch", tmr_cells),
}

HEADER = [
    "Keddun cell netlist (schematic truth + CDL for KLayout LVS of sg13g2).",
    "Generated by bench/sizing/cellgen.py; edit SIZES/topology there, not here.",
    "Ports: combinational = inputs..., output, VDD, VSS; latches = D GATE Q VDD VSS.",
    "Devices: kit sg13_lv_nmos/sg13_lv_pmos, L=0.13u, ng=1 m=1 (X2 = parallel M lines).",
]


def render(fname):
    title, fn = FILES[fname]
    return banner(title, HEADER) + "\n" + "\n".join(c.text() for c in fn())


def damaged_hrld():
    """hrld_x1 with the I1 feed into CE2's second input (B, devices PCE2B/NCE2B) cut:
    both gates go to a new net I1_CUT that nothing drives (floating gate)."""
    c = hrld_cells()[0]
    c.lines = [" ".join(t[:2] + ["I1_CUT"] + t[3:]) if t[0] in ("MPCE2B", "MNCE2B") else " ".join(t)
               for t in (ln.split() for ln in c.lines)]
    assert sum("I1_CUT" in ln for ln in c.lines) == 2
    c.doc = ["DAMAGED COPY (test case, not a cell): hrld_x1 with CE2's second input (B gates,",
             "MPCE2B and MNCE2B) moved from I1 to a new net I1_CUT that nothing drives.",
             "The connection-table test must flag CE2; LVS fails too: the layout (intact",
             "hrld_x1) has those gates on I1, here they are on an extra floating net."]
    return banner("damaged hrld", HEADER[:1]) + "\n" + c.text()


def damaged_tmr():
    c = tmr_cells(voter_c="VDD")[0]
    c.doc = ["DAMAGED COPY (test case, not a cell): tmr_x1 with voter input C (MNV5/MPV5 gates)",
             "tied to VDD instead of S3: Q = S1 | S2, latch 3 is ignored."]
    return banner("damaged tmr", HEADER[:1]) + "\n" + c.text()


def main(argv):
    check = "--check" in argv
    targets = {CELLS / f: render(f) for f in FILES}
    targets[ROOT / "tests/cases/hrld_cut_i1_ce2.sp"] = damaged_hrld()
    targets[ROOT / "tests/cases/tmr_maj3_vdd.sp"] = damaged_tmr()
    bad = 0
    for path, text in targets.items():
        if check:
            if not path.exists() or path.read_text() != text:
                print(f"out of date: {path.relative_to(ROOT)}")
                bad = 1
        else:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    return bad


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
