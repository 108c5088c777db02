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
    "gate_in": (0.30, 0.57), # first stage of and2/or2/xor2/xnor2/mux2: drives its output stage only
    "clk_in": (0.50, 0.95),  # clkbuf_4 stage 1 = inv_1: fan-out 4 into the output stage
    "clk_out": (0.50, 0.85), # clkbuf_4 output stage fingers (x4): P/N 1.7 for equal rise/fall delay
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


# cgce2 keeper on Y: (sense inverter N, P; feedback N, P; feedback NMOS stack height,
# PMOS stack height). Same devices in X1 and X2 (see cgce2_cells).
CGCE2_KEEPER = (0.3, 0.3, 0.3, 0.3, 5, 3)


def keeper(c, p, y, sn, sp, fn, fp, hn, hp):
    """Weak keeper on a dynamic node y: sense inverter y -> {p}_yb, feedback y <- {p}_yb
    through hn NMOS / hp PMOS in series (a stack is the weak device at fixed L)."""
    c.inv(f"{p}S", y, f"{p}_yb", sn, sp)
    for kind, h, w, rail in (("n", hn, fn, "VSS"), ("p", hp, fp, "VDD")):
        nodes = [y] + [f"{p}_{kind}{k}" for k in range(1, h)] + [rail]
        for k in range(h):
            c.m(f"{kind.upper()}{p}F{k + 1}", kind, nodes[k], f"{p}_yb", nodes[k + 1], w)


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
            "(80 vs 40 nm), which in SG13G2 would unbalance it. X2 doubles every device.",
            "keeper on Y (same in X1 and X2): sense inverter KS 0.30/0.30 Y -> K_yb, feedback",
            "K_yb -> Y through 5 NMOS / 3 PMOS of 0.30 in series. Why: Y floats whenever the",
            "CE is off or A != B; at fast (mos_ff 1.32 V -40 C) clock feedthrough and charge",
            "sharing with G_n2/G_p2 moved the un-kept Y by 0.23 VDD (x1) / 0.24 VDD (x2)",
            "(bench cgce2 hold; walk step 13 of cgce2_x2: 1.48 -> 1.05 V). Kept: <= 0.001 VDD.",
            "Stacks, not L or width, make it weak (L fixed, 0.30 um = contacted Activ minimum):",
            "at slow (mos_ss 1.08 V 125 C) FO4 x1 tphl/tplh 242/228 -> 331/342 ps, x2 177/161",
            "-> 205/197 ps; x1 cost 3N/2P 1.56/1.91x, 4N/3P 1.37/1.63x, 5N/3P 1.37/1.50x",
            "(bench cgce2, limit 1.6x)."])
        c.cgce("G", "A", "B", "CLK", "NCK", "Y", wn, wp, d)
        keeper(c, "K", "Y", *CGCE2_KEEPER)
        out.append(c)
    return out


def maj3_cells():
    wn, wp = SIZES["maj"]
    wp = min(wp, P_ROW_MAX)
    on, op = SIZES["inv"][0], min(SIZES["inv"][1], P_ROW_MAX)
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
            f"setf_x{d}: SET filter of the QNU-tolerant latch paper (Proposed D-Latch, Fig. 2(a)): two",
            "clock-gated inverters A -> X1 -> Y, both",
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
        doc = [f"hrld_x{d}: HRLD latch (the HRLD paper, Fig. 2). {CLOCK_DOC}",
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
            f"hrldf_x{d}: setf (the SET filter of the QNU-tolerant latch paper, Fig. 2(a)) in front of the",
            f"hrld_x{d} ring: D -> IN1 -> DN ->",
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


# ---------------------------------------------------------------- logic gates (issue 15)
# Pin names are the kit's (libs.ref/sg13g2_stdcell/lib: sg13g2_nand2_1 A B, sg13g2_a21oi_1
# A1 A2 B1, sg13g2_a22oi_1 A1 A2 B1 B2, sg13g2_mux2_1 A0 A1 S); the output is Y in every
# cell (the kit calls a non-inverting output X; ours are all Y, as buf_2 and maj3 already are).
# Sizing rule: one unit = a P/N 1.9 inverter (SIZES["inv"] for output stages, SIZES["gate_in"]
# for the first stage of two-stage gates); a device in a k-high series stack is k units wide,
# so the worst single path pulls as hard as the unit inverter in both directions. A device
# wider than 1.0 um is written as equal parallel fingers (no finger above 1.0 um).
FINGER_MAX = 1.0
# keddun/gen puts a gate's poly contact between its device row and the ring's mid bar. Under a
# PMOS row up to 0.94 um wide two rows of poly contacts fit there (routing grid 0.17 um, Cnt.e
# 0.14 um from the Activ, Gat.d 0.07 um from the ntap mid bar), at 0.95 um one: with one row a
# gate's contact walls the row's outputs in (measured: nor2_1 3.36 um wide with 0.94 um
# fingers, 4.32 um with 0.95 um). The gates' P unit is capped there; 1 % off the unit inverter.
P_ROW_MAX = 0.94
AOI21_N = 0.95          # aoi21_1's NMOS stack (see its comment)


def wide(c, name, kind, d, g, s, w, mult=1):
    """One logical device of total width w*mult, as the fewest equal fingers <= FINGER_MAX."""
    total = w * mult
    n = 1
    while round(total / n / 0.005) * 0.005 > FINGER_MAX + 1e-9:
        n += 1
    c.m(name, kind, d, g, s, round(total / n / 0.005) * 0.005, n)


def series(c, p, kind, top, gates, bottom, w, mult=1):
    """gates[0] at `top` (the output side), gates[-1] at `bottom` (the rail side)."""
    nets = [top] + [f"{kind}{p}_{k}" for k in range(1, len(gates))] + [bottom]
    for k, g in enumerate(gates):
        wide(c, f"{kind.upper()}{p}{g}", kind, nets[k], g, nets[k + 1], w, mult)


def parallel(c, p, kind, top, gates, bottom, w, mult=1):
    for g in gates:
        wide(c, f"{kind.upper()}{p}{g}", kind, top, g, bottom, w, mult)


def g_nand(c, p, ins, y, unit, mult=1):
    wn, wp = unit
    series(c, p, "n", y, ins, "VSS", wn * len(ins), mult)
    parallel(c, p, "p", y, ins, "VDD", wp, mult)


def g_nor(c, p, ins, y, unit, mult=1):
    wn, wp = unit
    parallel(c, p, "n", y, ins, "VSS", wn, mult)
    series(c, p, "p", y, ins, "VDD", wp * len(ins), mult)


def g_aoi(c, p, groups, y, unit, mult=1, n_stack=None):
    """Y = NOT OR of ANDs. groups: e.g. [("A1", "A2"), ("B1",)] (an AND group per stack).
    Pull-up: one parallel bank per group, the banks in series (first bank at VDD).
    n_stack overrides the width of the devices of a 2-high or taller NMOS stack."""
    wn, wp = unit
    for k, grp in enumerate(groups):
        w = n_stack if n_stack and len(grp) > 1 else wn * len(grp)
        series(c, f"{p}{k}", "n", y, list(grp), "VSS", w, mult)
    nets = ["VDD"] + [f"p{p}_b{k}" for k in range(1, len(groups))] + [y]
    for k, grp in enumerate(groups):
        parallel(c, p, "p", nets[k + 1], list(grp), nets[k], wp * len(groups), mult)


def g_oai(c, p, groups, y, unit, mult=1):
    """Y = NOT AND of ORs, the dual of g_aoi: pull-down banks in series (last at VSS)."""
    wn, wp = unit
    for k, grp in enumerate(groups):
        series(c, f"{p}{k}", "p", y, list(grp), "VDD", wp * len(grp), mult)
    nets = [y] + [f"n{p}_b{k}" for k in range(1, len(groups))] + ["VSS"]
    for k, grp in enumerate(groups):
        parallel(c, p, "n", nets[k], list(grp), nets[k + 1], wn * len(groups), mult)


GATE_WHY = ["sizing: unit = inv_1 (N {0} / P {1} um, P/N 1.9, bench/sizing/run.py inv: FO4",
            "tplh/tphl 0.99); a device in a k-high stack is k units wide (worst path = one unit)."]
STAGE1_WHY = ["first stage on SIZES gate_in (N {0} / P {1} um, P/N 1.9): it drives only the",
              "output stage. N 0.30 is the narrowest Activ that holds a contact in our generator."]


def _why(doc):
    return doc + [t.format(*SIZES["inv"]) for t in GATE_WHY] + [
        f"The unit's P capped at {P_ROW_MAX:g} um (cellgen P_ROW_MAX: two poly-contact rows in keddun/gen)."]


def _s1():
    return [t.format(*SIZES["gate_in"]) for t in STAGE1_WHY]


def gate_cells():
    """The combinational gates a synthesis tool maps onto (issue 15)."""
    u, s1 = (SIZES["inv"][0], min(SIZES["inv"][1], P_ROW_MAX)), SIZES["gate_in"]
    out = []

    def cell(name, ports, doc):
        c = Cell(name, ports + ["Y", "VDD", "VSS"], doc)
        out.append(c)
        return c

    for d in (1, 2):
        c = cell(f"nand2_{d}", ["A", "B"], _why([
            f"nand2_{d}: Y = NOT (A AND B). N stack A (at Y) - B, {2 * u[0]:g} um each; P parallel"
            f" {u[1]:g} um.", *(["X2: every device doubled (parallel fingers)."] if d == 2 else [])]))
        g_nand(c, "0", ["A", "B"], "Y", u, d)
        if d == 1:
            # device lines in reverse: keddun/layout.py places columns in netlist order, and the
            # N-first order jogs Y's Metal2 into a 55 nm notch (kit M2.b); reversed it is clean
            c.doc.insert(1, "Devices listed P first (layout generator column order, see cellgen).")
            c.lines.reverse()
    c = cell("nand3_1", ["A", "B", "C"], _why([
        f"nand3_1: Y = NOT (A AND B AND C). N stack A (at Y) - B - C, {3 * u[0]:g} um each (two",
        f"fingers), P parallel {u[1]:g} um."]))
    g_nand(c, "0", ["A", "B", "C"], "Y", u)
    for d in (1, 2):
        c = cell(f"nor2_{d}", ["A", "B"], _why([
            f"nor2_{d}: Y = NOT (A OR B). N parallel {u[0]:g} um; P stack A (at Y) - B, {2 * u[1]:g} um",
            "each (two fingers)." + (" X2: every device doubled." if d == 2 else "")]))
        g_nor(c, "0", ["A", "B"], "Y", u, d)
    c = cell("nor3_1", ["A", "B", "C"], _why([
        f"nor3_1: Y = NOT (A OR B OR C). N parallel {u[0]:g} um; P stack A (at Y) - B - C,",
        f"{3 * u[1]:g} um each (three fingers): the widest gate here, the price of a balanced 3-high P."]))
    g_nor(c, "0", ["A", "B", "C"], "Y", u)
    for base, fn, stage in (("and2", "AND", g_nand), ("or2", "OR", g_nor)):
        for d in (1, 2):
            c = cell(f"{base}_{d}", ["A", "B"], _why([
                f"{base}_{d}: Y = A {fn} B. n{base[:-1]}2 stage -> YB, then an inverter"
                + (" doubled (X2)." if d == 2 else " (inv_1 devices)."),
                *_s1()]))
            stage(c, "1", ["A", "B"], "YB", s1)
            c.inv("O", "YB", "Y", *u, d)
    c = cell("aoi21_1", ["A1", "A2", "B1"], _why([
        "aoi21_1: Y = NOT ((A1 AND A2) OR B1) (kit sg13g2_a21oi_1 function and pins).",
        f"N: A1 (at Y) - A2 stack {AOI21_N:g} um, B1 {u[0]:g} um; P: A1 | A2 bank at VDD, B1 at Y,",
        f"{2 * u[1]:g} um each (two fingers: every pull-up path is 2-high). The N stack is {AOI21_N:g}",
        "(1.9 units), not 1.0: at 1.0 keddun/layout.py leaves a Metal1 notch (kit M1.b)."]))
    g_aoi(c, "0", [("A1", "A2"), ("B1",)], "Y", u, n_stack=AOI21_N)
    c = cell("oai21_1", ["A1", "A2", "B1"], _why([
        "oai21_1: Y = NOT ((A1 OR A2) AND B1) (kit sg13g2_o21ai_1).",
        f"P: A1 (at Y) - A2 stack {2 * u[1]:g} um (two fingers), B1 {u[1]:g} um; N: A1 | A2 bank",
        f"at Y, B1 at VSS, {2 * u[0]:g} um each."]))
    g_oai(c, "0", [("A1", "A2"), ("B1",)], "Y", u)
    c = cell("aoi22_1", ["A1", "A2", "B1", "B2"], _why([
        "aoi22_1: Y = NOT ((A1 AND A2) OR (B1 AND B2)) (kit sg13g2_a22oi_1).",
        f"N: two 2-high stacks, {2 * u[0]:g} um each; P: A1 | A2 bank at VDD, B1 | B2 bank at Y,",
        f"{2 * u[1]:g} um each (two fingers)."]))
    g_aoi(c, "0", [("A1", "A2"), ("B1", "B2")], "Y", u)
    c = cell("xor2_1", ["A", "B"], _why([
        "xor2_1: Y = A XOR B, all static CMOS: NR = NOR(A, B), Y = NOT ((A AND B) OR NR)",
        "(an AOI21 whose B1 input is NR: Y = 0 when both are 1 or both are 0).",
        *_s1(), "AOI21 as aoi21_1."]))
    g_nor(c, "1", ["A", "B"], "NR", s1)
    g_aoi(c, "0", [("A", "B"), ("NR",)], "Y", u)
    c = cell("xnor2_1", ["A", "B"], _why([
        "xnor2_1: Y = NOT (A XOR B), the dual of xor2_1: ND = NAND(A, B),",
        "Y = NOT ((A OR B) AND ND) (an OAI21 whose B1 input is ND).",
        *_s1(), "OAI21 as oai21_1."]))
    g_nand(c, "1", ["A", "B"], "ND", s1)
    g_oai(c, "0", [("A", "B"), ("ND",)], "Y", u)
    c = cell("mux2_1", ["A0", "A1", "S"], _why([
        "mux2_1: Y = S ? A1 : A0 (kit sg13g2_mux2_1 pins). SB = NOT S; YB = AOI22(A0, SB; A1, S);",
        "Y = NOT YB (inv_1 devices), so Y is driven by an inverter whatever the select.",
        "SB inverter and AOI22 on SIZES gate_in: they drive only the next stage (small A0/A1/S",
        "load). No mux2_2: a buf_2/buf_4 after it does the same and abc picks mux2 for area."]))
    c.inv("S", "S", "SB", *s1)
    g_aoi(c, "1", [("A0", "SB"), ("A1", "S")], "YB", s1)
    c.inv("O", "YB", "Y", *u)
    c = cell("inv_4", ["A"], _why(["inv_4: Y = NOT A, four inv_1 fingers in parallel."]))
    c.inv("0", "A", "Y", *u, 4)
    bn, bp = SIZES["buf_in"]
    c = cell("buf_4", ["A"], _why([
        f"buf_4: Y = A. stage 1 N {bn}/P {bp} (as buf_2's, net n1), stage 2 = inv_4 devices.",
        "stage 1 kept small (input load 1.0 um of gate, fan-out 5.8): a data buffer is there",
        "for its drive, and a light input keeps the net before it fast."]))
    c.inv("1", "A", "n1", bn, bp)
    c.inv("2", "n1", "Y", *u, 4)
    cn, cp = SIZES["clk_in"]
    on, op = SIZES["clk_out"]
    c = cell("clkbuf_4", ["A"], _why([
        f"clkbuf_4: Y = A, the clock-tree buffer. stage 1 N {cn}/P {cp} (net n1), stage 2 four",
        f"fingers of N {on}/P {op}. What makes it a clock buffer (against buf_4): equal rise and",
        "fall delay through the whole buffer, so a tree of them keeps the duty cycle: the output",
        f"stage's P/N is {op / on:.1f}, not 1.9 (bench/sizing/run.py gates, FO16, sweep of stage 1",
        "0.40-0.50/0.95-1.0 and stage 2 P 0.85-0.95: |tplh-tphl|/delay 4.7 % with inv_1/inv_4",
        "devices, 0.0 % with P 0.85; buf_4 5.8 %); and stage 1 at a quarter of stage 2 (fan-out",
        "4, not buf_4's 5.8) so the internal edge is as sharp as the output edge."]))
    c.inv("1", "A", "n1", cn, cp)
    c.inv("2", "n1", "Y", on, op, 4)
    return out


# ---------------------------------------------------------------- flip-flops (issue 14)
FF_PORTS = ["D", "CLK", "RESET_B", "Q", "VDD", "VSS"]
# widths in um, kept apart from SIZES so the flop's numbers move without touching a latch
FF_SIZES = {
    "nand_in": (0.50, 0.50),   # D/RESET_B NAND2 (N each of the 2-stack, P each): the D pin load
    "drive":   (0.50, 0.95),   # x FF_DRIVE_FINGERS: D driver into the master TGs, master->slave inverter
    "clk":     (0.50, 0.95),   # x2 fingers: CLK -> CKB -> CKI (16 TG gates + 2 CG-CE clocks)
    "rst_inv": (0.50, 0.95),   # RESET_B -> RST -> RBI: the pin sees one inverter
    "rst_n":   0.50,           # reset NMOS on a node that resets to 0 (gate RST)
    "rst_p":   (0.65, 2),      # reset PMOS on a node that resets to 1 (gate RBI): 2 x 0.65 um
    "out":     (0.50, 0.95),   # output inverter SQ -> Q, x1 / x2 fingers
}

# Which ring nodes carry their own reset device. Even nodes (I2 I4 I6 Q: TG + CE outputs)
# always. Odd nodes (I1 I3 I5 I7: split-inverter outputs) only when FF_RESET_ODD: HRLD's
# split inverters take BOTH gates from even nodes (hrld_table: INV1 <- Q, I6; INV2 <- I2, Q;
# INV3 <- I4, I2; INV4 <- I6, I4), so once the even nodes are forced each odd node is driven
# to its reset value by an inverter whose two inputs are forced - no fight, no node carried
# around the ring. The 8 odd-node devices (2 x 0.65 um PMOS each in the master) put one more
# net (RBIM / RST) into the ring's layout pieces: 12 nets over the densest piece against the
# template's 11 over-the-cell Metal4 tracks, and keddun/layout.py stops ("Metal4 tracks
# exhausted"; the best of 20 x 20000 piece orders searched offline also needs 12). Without
# them it needs 11 and routes. True = the 16-device reset, for a generator with more tracks.
FF_RESET_ODD = False

# inv_4-class: the DM/SD driver with its 4 TGs must pull a node that CE1-3 still drive the
# old way below VDD/3 (switch-level write in keddun/logic.py: with 2 fingers DM sits at
# 0.28 VDD and MI2 at 0.38 VDD - no write; with 4, MI2 at ~0.27 VDD)
FF_DRIVE_FINGERS = 4


def ff_ring(pre, data, en, enb, reset_to, rbi):
    """One HRLD latch of the flop as device blocks, one per storage node (node -> M lines):
    an even node (I2 I4 I6 Q) = its TG from `data` (conducting while en=1/enb=0) + the CE
    that drives it + its reset device; an odd node = its split inverter + its reset device.
    The ring is wired by hrld_table() exactly as hrld_x1 (element E -> pre+E, node N ->
    pre+N). reset_to = the value the latch's own Q node (pre+'Q') takes under reset; every
    node is forced to the value it holds in that state (even nodes = Q, odd nodes = NOT Q),
    so no element of the ring fights another when RESET_B rises again."""
    wn, wp = SIZES["sinv"]
    cn, cp = SIZES["ce"]
    gn, gp = SIZES["cgce"]
    tn, tp = SIZES["tg"]
    rn = FF_SIZES["rst_n"]
    rp, rmult = FF_SIZES["rst_p"]
    # the latch calls its gate-written node QI (its pin Q is an output stage); in the flop
    # each ring's node keeps the paper's name Q (MQ, SQ): the flop's own output stage is Q
    ring_out = ["Q" if n == "QI" else n for n in RING_OUT]
    node = {n: pre + n for n in ring_out}
    tg_of = {"I2": 1, "Q": 2, "I4": 3, "I6": 4}
    t = {el: tuple("Q" if x == "QI" else x for x in ins) for el, ins in hrld_table().items()}
    blocks = {}
    for k, el in enumerate(RING):
        out = ring_out[k]
        c = Cell("", [], [])
        a, b = (node[x] for x in t[el])
        y = node[out]
        if out in tg_of:
            c.tg(f"{pre}TG{tg_of[out]}", data, y, en, enb, tn, tp)
        if el.startswith("INV"):
            c.sinv(pre + el, a, b, y, wn, wp)
        elif el == "CE4":
            c.cgce(pre + el, a, b, en, enb, y, gn, gp)
        else:
            c.ce(pre + el, a, b, y, cn, cp)
        v = reset_to if out in tg_of else 1 - reset_to
        if out not in tg_of and not FF_RESET_ODD:
            pass
        elif v:
            c.m(f"PR{y}", "p", y, rbi, "VDD", rp, rmult)
        else:
            c.m(f"NR{y}", "n", y, "RST", "VSS", rn)
        blocks[out] = c.lines
    return blocks


# Device order in the subckt = left-to-right start order of keddun/layout.py's pieces (its
# groups are sorted by device index, and its piece-order search only accepts orders that are
# no worse). From the natural order that search ended at 12 nets over one cut - one more than
# the template's 11 over-the-cell Metal4 tracks ("Metal4 tracks exhausted"); this order
# (found by a longer search over the same pieces, see the report of issue 14) has 11.
# Master: odd-node blocks, then the TG/CE blocks; the clock buffer between the rings; the
# slave mirrored.
FF_ORDER_M = ("I1", "I5", "I7", "I3", "I2", "I6", "I4", "Q")
FF_ORDER_S = ("I5", "I7", "Q", "I6", "I4", "I2", "I3", "I1")


FF_WHY = """\
Structure (124 devices X1, 126 X2):
  CLK -> inv (3 x 0.50/0.95) -> CKB -> inv (4 x 0.50/0.95) -> CKI (one pair for both)
  D, RBIM -> NAND2 -> DN -> inv_4-class -> DM = D & RESET_B   (D pin: one NAND input)
  master HRLD (nodes MI1..MI7, MQ): TGs DM -> MI2 MQ MI4 MI6 on while CLK=0 (en CKB,
    enb CKI); CG-CE MCE4 drives MQ while CLK=1. Stores MQ = D.
  MQ -> inv_4-class -> SD; slave HRLD (SI1..SI7, SQ): TGs SD -> SI2 SQ SI4 SI6 on while
    CLK=1 (en CKI, enb CKB); SCE4 drives SQ while CLK=0. Stores SQ = NOT D.
  SQ -> inv -> Q (output stage; Q is never a storage node). No Q_N: it would hang a
    second load on the slave ring or need another buffer, and the brief allows it only
    at no cost in robustness.
  RESET_B -> inv (x2) -> RST -> inv -> RBIM (master, NAND) and -> inv -> RBIS (slave).
Both rings are wired by the section 3.1 rule exactly as hrld_x1 (hrld_table(), table in
cells/hrld.sp), with hrld_x1's ring and TG widths; only the clock phase differs.
Reset state (Q=0): master MI2 MI4 MI6 MQ = 0, MI1 MI3 MI5 MI7 = 1; slave SI2 SI4 SI6 SQ
= 1, SI1 SI3 SI5 SI7 = 0. Every even node (the 8 TG nodes) has its own reset device:
master NMOS 0.50 um gate RST, slave PMOS 2 x 0.65 um gate RBIS. Every odd node is the
output of a split inverter whose BOTH gates are even nodes (INV1 <- Q,I6; INV2 <- I2,Q;
INV3 <- I4,I2; INV4 <- I6,I4), so it is driven to its reset value by an element with
both inputs forced: the whole ring is at the reset state, nothing fights, nothing is
carried around the ring. (Own devices on the odd nodes too, FF_RESET_ODD, need one
more over-the-cell track than keddun/layout.py has; see FF_RESET_ODD.)
Why reset wins against CLK in either phase:
  - the holding latch has its TGs off, so a reset device only fights the CE that drives
    its node: CE1-3 are 2-stacks of N 0.30 / P 0.60 (~0.15 / 0.30 um alone), CE4 a
    3-stack of N 0.50 / P 1.00 (~0.17 / 0.33): reset NMOS 0.50 (= 1.0 um PMOS-equivalent,
    K_N/K_P = 2) wins >= 3x, reset PMOS 1.30 um against 0.3-0.33 um NMOS-equivalent x2
    wins >= 1.9x;
  - the transparent latch is written the reset value through its own TGs: the master's
    data is DM = D & RESET_B (its TGs never fight the reset devices), the slave's is
    NOT MQ, and MQ is itself being reset to 0.
  bench/sizing/run.py 'dffr': reset in both CLK phases, D=1, pins from inv_1: every
  storage node at its reset value; 50 uA pulled on each even node moves none of the 16
  by more than 0.06 V (limit 0.15); the damaged copy without MNRMI4 gives way by 0.43 V
  (CLK=1). Reset reaches the slowest node 0.23 ns after RESET_B.
Sizes: D NAND2 N 2 x 0.50 stack / P 0.50 (D pin 2.05 fF; kit dfrbp_1 1.55 fF). DM
driver and master->slave inverter are 4 x 0.50/0.95 (inv_4-class): see FF_DRIVE_FINGERS.
Clock inverters: see the comment at CK1/CK2 (CLK pin 5.8 fF with x2, ~8.7 with x3).
Output inverter X1 0.50/0.95, X2 2 x 0.50/0.95. bench 'dffr' (typ, every pin from inv_1,
FO4, D 0.45 ns before the edge): writes at 1 GHz, CLK->Q 207 / 212 ps rise / fall (X2
200 / 209; the kit's sg13g2_dfrbp_1 on the same bench 212 / 187). On the extracted
dffr_x1 (95.52 um long: CKB/CKI/DM/SD wires over the whole cell) 384 / 417 ps against
the extracted dfrbp_1's 185 / 174."""


def dffr_cells():
    fn, fp = FF_SIZES["nand_in"]
    dn, dp = FF_SIZES["drive"]
    kn, kp = FF_SIZES["clk"]
    rn, rp = FF_SIZES["rst_inv"]
    on, op = FF_SIZES["out"]
    out = []
    for d in (1, 2):
        c = Cell(f"dffr_x{d}", FF_PORTS, [
            f"dffr_x{d}: positive-edge D flip-flop, active-low asynchronous reset (RESET_B=0 -> Q=0),",
            "master-slave of two HRLD latches (the HRLD paper, Fig. 2). Ports as the kit's sg13g2_dfrbp_1",
            "(no Q_N).",
            ("X2: output inverter doubled; the rings are X1's (so X2's DNU ceiling is X1's)."
             if d == 2 else "X1: output inverter 0.50/0.95."), ""] + FF_WHY.splitlines())
        # NAND2(D, RBIM): D device at the output so its gate sees the least Miller charge
        c.inv("DM", "DN", "DM", dn, dp, FF_DRIVE_FINGERS)
        c.m("NDN1", "n", "DN", "D", "DN_n", fn)
        c.m("NDN2", "n", "DN_n", "RBIM", "VSS", fn)
        c.m("PDN1", "p", "DN", "D", "VDD", fp)
        c.m("PDN2", "p", "DN", "RBIM", "VDD", fp)
        # one RBI inverter per ring (RBIM, RBIS) from the shared RST: a net used by both
        # rings runs over the whole cell on its own Metal4 track
        c.inv("RSM", "RST", "RBIM", rn, rp)
        master = ff_ring("M", "DM", "CKB", "CKI", 0, "RBIM")
        for n in FF_ORDER_M:
            c.lines += master[n]
        # CLK -> CKB (x3) -> CKI (x4): CKB and CKI each run over the whole cell on Metal4
        # (~30 fF of wire and coupling on the extracted dffr_x1 besides ~13 / 7 um of
        # gates); with 2 x 2 fingers CKB fell in ~170 ps there. A third, x1 stage in front
        # (CLK pin 2.9 instead of 8.7 fF) did not route in 10 min of keddun/layout.py.
        c.inv("CK1", "CLK", "CKB", kn, kp, 3)
        c.inv("CK2", "CKB", "CKI", kn, kp, 4)
        c.inv("SD", "MQ", "SD", dn, dp, FF_DRIVE_FINGERS)
        c.inv("RSS", "RST", "RBIS", rn, rp)
        slave = ff_ring("S", "SD", "CKI", "CKB", 1, "RBIS")
        for n in FF_ORDER_S:
            c.lines += slave[n]
        c.inv("RS1", "RESET_B", "RST", rn, rp, 2)   # RST: 8 reset NMOS + 2 inverters
        c.inv("Q", "SQ", "Q", on, op, d)
        out.append(c)
    return out


def damaged_dffr():
    """dffr_x1 without the reset device of master node MI4 (MNRMI4): the master ring is
    then only partly forced while it holds (CLK=1) - a half-reset ring."""
    c = dffr_cells()[0]
    n = len(c.lines)
    c.lines = [ln for ln in c.lines if not ln.startswith("MNRMI4 ")]
    assert len(c.lines) == n - 1
    c.doc = ["DAMAGED COPY (test case, not a cell): dffr_x1 with the reset NMOS of master node",
             "MI4 (MNRMI4) removed. LVS against the intact dffr_x1 layout must fail (one device",
             "fewer) and the reset simulation must fail (CLK=1: master holds, MI4 is not forced)."]
    return banner("damaged dffr", HEADER[:1]) + "\n" + c.text()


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
    "gates.sp": ("Logic gates for synthesis (issue 15)", gate_cells),
    "dffr.sp": ("HRLD master-slave flip-flop with asynchronous reset", dffr_cells),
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


def damaged_nand2():
    """nand2_1 whose NMOS stack is a parallel pair (B's device from Y to VSS): a nor2's pull-down
    under a nand2's pull-up, so A != B joins Y to both rails."""
    c = next(g for g in gate_cells() if g.name == "nand2_1")
    c.lines = [ln.replace("MN0B n0_1 B VSS", "MN0B Y B VSS").replace("MN0A Y A n0_1", "MN0A Y A VSS")
               for ln in c.lines]
    assert not any("n0_1" in ln for ln in c.lines)
    c.doc = ["DAMAGED COPY (test case, not a cell): nand2_1 with its NMOS stack turned into a",
             "parallel pair (the pull-down of a nor2); tests/test_gates.py must see a fight."]
    return banner("damaged nand2", HEADER[:1]) + "\n" + c.text()


def main(argv):
    check = "--check" in argv
    targets = {CELLS / f: render(f) for f in FILES}
    targets[ROOT / "tests/cases/hrld_cut_i1_ce2.sp"] = damaged_hrld()
    targets[ROOT / "tests/cases/tmr_maj3_vdd.sp"] = damaged_tmr()
    targets[ROOT / "tests/cases/gates_nand2_pdn_parallel.sp"] = damaged_nand2()
    targets[ROOT / "tests/cases/dffr_no_reset_mi4.sp"] = damaged_dffr()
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
