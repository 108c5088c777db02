"""Bad input and interrupts (issue 38, part C), through the real CLI in a subprocess: a netlist the
generator cannot draw, or that does not parse, is refused before any layout with one line on
stderr and exit 2, and leaves nothing in the output folder; so is an output path that cannot be
written; SIGINT/SIGTERM end every process a stage started (the kit DRC's klayout included) and
leave no GDS or LEF without its verdict; a good run leaves no scratch folder behind. Every wait
here is a count of polls, never a wall-clock limit."""
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from keddun import KeddunError, kit, layout
from keddun.netlist import Mos, parse_text

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bad_input"
POLLS = 6000          # polls 50 ms apart while waiting for a child to appear or keddun to end


def keddun(*args, module="keddun") -> subprocess.CompletedProcess:
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2",
               PYTHONHASHSEED="0")
    return subprocess.run([sys.executable, "-m", module, *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def one_line_error(p, stage: str, *words):
    lines = p.stderr.strip().splitlines()
    assert p.returncode == 2, (p.returncode, p.stderr[-2000:])
    assert "Traceback" not in p.stderr and len(lines) == 1, p.stderr[-2000:]
    assert lines[0].startswith(f"keddun {stage}: error: "), lines[0]
    for w in words:
        assert w in lines[0], (w, lines[0])


# case file -> words the one line must hold (the device, its value, the limit)
REFUSED = {
    "w_negative": ("MN0", "W=-500 nm", "below 300 nm"),
    "w_zero": ("MN0", "W=0 nm", "below 300 nm"),
    "w_below_min": ("MN0", "W=295 nm", "below 300 nm"),
    "w_above_row": ("MN0", "W=1125 nm", "above 1120 nm"),
    "w_absurd": ("MN0", "W=1000000000 nm", "above 1120 nm"),
    "w_off_grid": ("MN0", "W=502 nm", "off the 5 nm grid"),
    "w_infinite": ("MN0", "w=inf", "not a finite size"),
    "l_long": ("MN0", "L=500 nm", "only L=130 nm"),
    "l_negative": ("MN0", "L=-130 nm", "only L=130 nm"),
    "ng_zero": ("MN0", "ng=0", "not a positive whole number"),
    "m_negative": ("MN0", "m=-1", "not a positive whole number"),
    "ng_fraction": ("MN0", "ng=1.5", "not a positive whole number"),
    "ng_above_max": ("MN0", "ng=257", "above 256"),
    "m_absurd": ("MN0", "m=1000000000", "above 256"),
    "big_fingers": ("257 fingers", "above 256"),
    "nf_given": ("MN0", "nf=", "ng="),
    "short_line": ("short_line.sp:3", "MN0", "needs 'd g s b model'"),
    "unknown_device": ("unknown_device.sp:5", "R1"),
    "unknown_model": ("unknown_model.sp:3", "nfet_01v8"),
    "no_ends": ("no_ends.sp", "no .ends"),
    "other_subckt": ("unknown subckt 'inv_1'", "inv_9"),
    "no_devices": ("inv_1", "no devices"),
    "named_twice": ("named_twice.sp:4", "MN0 named twice"),
    "not_text": ("not_text.sp", "not a text netlist"),
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_bad_netlist_is_one_line_and_leaves_nothing(tmp_path, case):
    out = tmp_path / "out"
    out.mkdir()
    p = keddun("cell", "inv_1", "--netlist", str(CASES / f"{case}.sp"), "--out", str(out))
    one_line_error(p, "cell", *REFUSED[case])
    assert sorted(out.iterdir()) == []


def test_narrowest_contacted_device_lays_out(tmp_path):
    """Just inside the W limit (0.30 um, Cnt.a + 2 x Cnt.c): drawn, GDS and LEF written."""
    p = keddun("cell", "inv_1", "--netlist", str(CASES / "w_min.sp"), "--out", str(tmp_path), "--no-check")
    assert p.returncode == 0, p.stderr[-2000:]
    assert (tmp_path / "inv_1" / "inv_1.gds").is_file() and (tmp_path / "inv_1" / "inv_1.lef").is_file()


def _sub(wn, wp, ng=1):
    return parse_text(f""".subckt c A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w={wn}n l=0.13u ng={ng}
MP0 Y A VDD VDD sg13_lv_pmos w={wp}n l=0.13u
.ends
""").flatten("c")


def test_size_limits_at_their_edges():
    """The widest device a row holds passes the check, 5 nm more does not, for both templates;
    256 fingers pass, 257 do not."""
    from keddun.gen.rules import template
    R = layout.Rules(layout.load_rules())
    T = template(R)
    for rows in (layout.rows_of(R), {"n": T.n_ymax - T.n_y0, "p": T.p_y1 - T.p_ymin}):
        layout.check_devices(_sub(rows["n"], rows["p"]), R, rows)
        for wn, wp in ((rows["n"] + 5, rows["p"]), (rows["n"], rows["p"] + 5)):
            with pytest.raises(KeddunError, match="the widest [NP]MOS"):
                layout.check_devices(_sub(wn, wp), R, rows)
    layout.check_fingers(_sub(500, 950, ng=255))                 # 255 + 1 = 256
    with pytest.raises(KeddunError, match="257 fingers"):
        layout.check_fingers(_sub(500, 950, ng=256))


def test_generator_row_search_stops_by_count():
    """A device narrower than a contact, given to the small-cell generator past the check (the
    user's W=-0.5u once searched its row for ever): the row search tries each grid offset once
    and refuses."""
    from keddun.gen import cell
    R = layout.Rules(layout.load_rules())
    s = _sub(250, 950)
    with pytest.raises(KeddunError, match="no Cont node fits its narrowest diffusion"):
        cell.build("c", s.ports, s.mos, R)


def test_folding_an_off_grid_width_stops_at_one_finger():
    R = layout.Rules(layout.load_rules())
    m = Mos("MN0", "n", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", 603e-9, 130e-9)
    ns, _ = layout._devices([m], R, layout.FOLD)
    assert [d.w for d in ns] == [603]


# ---------------------------------------------------------------- output paths

@pytest.fixture
def a_file(tmp_path):
    f = tmp_path / "plain_file"
    f.write_text("not a folder\n")
    return f


def test_cell_out_that_cannot_be_written(a_file):
    """--out under a regular file, --out naming a file, and a folder that takes no file whoever
    runs the test (procfs: root ignores permission bits, not this): one line each, the file
    untouched."""
    for out, words in ((a_file / "sub", ("--out", "cannot write there")),
                       (a_file, ("--out", "not a folder")),
                       (Path("/proc"), ("--out /proc", "cannot write there"))):
        p = keddun("cell", "inv_1", "--out", str(out))
        one_line_error(p, "cell", *words)
    assert a_file.read_text() == "not a folder\n"


def test_extract_outdir_that_cannot_be_written(a_file):
    p = keddun("extract", str(ROOT / "no_such.gds"), "inv_1", str(a_file / "sub"))
    one_line_error(p, "extract", "outdir", "cannot write there")


def test_table_outputs_that_cannot_be_written(a_file, tmp_path):
    for args, words in ((("--out", str(a_file / "t.md")), ("--out", "not a folder")),
                        (("--json", str(a_file / "t.json")), ("--json", "not a folder")),
                        (("--json", str(a_file / "sub" / "t.json")), ("--json", "cannot write there")),
                        (("--out", str(tmp_path)), ("--out", "is a folder"))):
        p = keddun("table", "--corners", "typ", "--gates-only", *args)
        one_line_error(p, "table", *words)
    assert a_file.read_text() == "not a folder\n"


@pytest.mark.parametrize("stage, args, flag", [
    ("lib", ["--cells", "inv_1", "--corner", "typ", "--out"], "--out"),
    ("logic", ["--all", "--report"], "--report"),
    ("inject", ["hrld_x1", "--out"], "--out"),
    ("flow", ["shiftreg16", "--report"], "--report"),
])
def test_other_stages_check_their_outputs_first(a_file, stage, args, flag):
    """The CLI checks each stage's output paths before the stage starts (the Liberty files are
    otherwise written after every simulation has run)."""
    p = keddun(stage, *args, str(a_file / "sub" / "x"))
    one_line_error(p, stage, flag, "cannot write there")


def test_library_drc_out_that_cannot_be_written(a_file):
    p = keddun("--out", str(a_file / "sub" / "drc_lib"), "--cells", "inv_1", module="keddun.drc")
    one_line_error(p, "drc", "--out", "cannot write there")


def test_a_rerun_leaves_no_stale_verdict(tmp_path):
    """A verdict from an earlier run does not stay beside a layout drawn without checks."""
    old = tmp_path / "inv_1"
    old.mkdir()
    (old / "drc.txt").write_text("DRC CLEAN: 0 errors (stale)\n")
    (old / "lvs.txt").write_text("LVS MATCH (stale)\n")
    (old / "keep.me").write_text("not keddun cell's\n")
    p = keddun("cell", "inv_1", "--out", str(tmp_path), "--no-check")
    assert p.returncode == 0, p.stderr[-2000:]
    assert sorted(f.name for f in old.iterdir()) == ["inv_1.gds", "inv_1.lef", "keep.me",
                                                      "layout.cpu", "layout.path"]
    assert [f.name for f in tmp_path.iterdir()] == ["inv_1"]      # no staging folder left


# ---------------------------------------------------------------- interrupts

def _stat(pid: int):
    try:
        s = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    f = s.rsplit(")", 1)[1].split()
    return f[0], int(f[1]), int(f[19])          # state, ppid, start time


def _tree(root: int) -> dict[int, int]:
    """pid -> start time of root and every live descendant."""
    procs = {}
    for d in os.listdir("/proc"):
        if d.isdigit() and (st := _stat(int(d))) and st[0] not in "ZX":
            procs[int(d)] = st
    out = {root: procs[root][2]} if root in procs else {}
    grew = True
    while grew:
        grew = False
        for pid, (_, ppid, start) in procs.items():
            if ppid in out and pid not in out:
                out[pid] = start
                grew = True
    return out


def _runs(tool: str):
    def test(pid: int) -> bool:
        try:
            argv0 = Path(f"/proc/{pid}/cmdline").read_bytes().split(b"\0")[0]
        except OSError:
            return False
        return Path(argv0.decode(errors="replace")).name.startswith(tool)
    return test


def _interrupt_at(args, sig, tool="klayout") -> tuple[subprocess.Popen, dict, str]:
    """Start keddun ARGS, wait (by count) until a `tool` under it runs, send sig; return the
    process (ended), every pid of its tree seen, and its stderr."""
    env = dict(os.environ, PDK="ihp-sg13g2", PYTHONHASHSEED="0")
    p = subprocess.Popen([sys.executable, "-m", "keddun", *args], cwd=ROOT, env=env, text=True,
                         stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, stdin=subprocess.DEVNULL)
    seen: dict = {}
    try:
        for _ in range(POLLS):
            t = _tree(p.pid)
            seen.update(t)
            if any(_runs(tool)(q) for q in t if q != p.pid):
                break
            assert p.poll() is None, f"keddun ended before {tool} started: {p.stderr.read()[-2000:]}"
            time.sleep(0.05)
        else:
            pytest.fail(f"no {tool} under keddun after {POLLS} polls")
        p.send_signal(sig)
        for _ in range(POLLS):
            if p.poll() is not None:
                break
            time.sleep(0.05)
        else:
            pytest.fail(f"keddun still running {POLLS} polls after {sig.name}")
    finally:
        if p.poll() is None:
            p.kill()
            p.wait()
    return p, seen, p.stderr.read()


def _survivors(seen: dict) -> list:
    out = []
    for pid, start in seen.items():
        st = _stat(pid)
        if st and st[2] == start and st[0] not in "ZX":
            out.append((pid, Path(f"/proc/{pid}/cmdline").read_bytes()[:120]))
    return out


@pytest.mark.parametrize("sig", [signal.SIGINT, signal.SIGTERM])
def test_interrupt_during_kit_drc_ends_klayout_and_leaves_no_unchecked_layout(tmp_path, sig):
    p, seen, err = _interrupt_at(["cell", "inv_1", "--out", str(tmp_path)], sig)
    assert p.returncode == 128 + sig, (p.returncode, err[-2000:])
    assert f"stopped by {sig.name}" in err.strip().splitlines()[-1] and "Traceback" not in err, err
    assert len(seen) >= 3, seen           # keddun, the kit's run_drc.py, klayout
    assert _survivors(seen) == []
    assert sorted(tmp_path.rglob("*")) == []       # no GDS, no LEF, no staging folder


def test_interrupt_during_extraction_ends_kpex_and_klayout(tmp_path):
    p = keddun("cell", "inv_1", "--out", str(tmp_path / "cells"), "--no-check")
    assert p.returncode == 0, p.stderr[-2000:]
    gds = tmp_path / "cells" / "inv_1" / "inv_1.gds"
    out = tmp_path / "pex"
    p, seen, err = _interrupt_at(["extract", str(gds), "inv_1", str(out), "--schematic",
                                          str(ROOT / "cells" / "inv.sp")], signal.SIGINT)
    assert p.returncode == 128 + signal.SIGINT, (p.returncode, err[-2000:])
    assert "Traceback" not in err, err
    assert len(seen) >= 3, seen           # keddun, kpex (or the kit's run_lvs.py), klayout
    assert _survivors(seen) == []
    assert not (out / "inv_1.pex.spice").exists()


def test_interrupt_during_table_benches_ends_ngspice_and_its_scratch(tmp_path):
    """The benches run in a process pool, ngspice under each worker: SIGTERM to keddun alone
    (not to its process group, as a terminal's Ctrl-C would) ends the workers and their
    simulators, and this run's scratch folder goes."""
    build = tmp_path / "build"
    p, seen, err = _interrupt_at(["table", "--cells", "rfc_x1", "--corners", "typ", "--build",
                                  str(build), "--out", str(tmp_path / "t.md")], signal.SIGTERM,
                                 tool="ngspice")
    assert p.returncode == 128 + signal.SIGTERM, (p.returncode, err[-2000:])
    assert "Traceback" not in err, err
    assert len(seen) >= 3, seen           # keddun, a pool worker, ngspice
    assert _survivors(seen) == []
    assert sorted((build / "spice").iterdir()) == [] and not (tmp_path / "t.md").exists()


# ---------------------------------------------------------------- scratch folders

def test_table_leaves_no_scratch_folder(tmp_path):
    """`keddun table` on one latch at one corner: its benches' decks live in a folder of this
    run's own under BUILD/spice, gone when the run ends well."""
    build = tmp_path / "build"
    p = keddun("table", "--cells", "rfc_x1", "--corners", "typ", "--build", str(build),
               "--out", str(tmp_path / "t.md"), "--json", str(tmp_path / "t.json"))
    assert p.returncode == 0, p.stderr[-2000:]
    assert (tmp_path / "t.md").is_file()
    assert sorted((build / "spice").iterdir()) == []


def test_scratch_is_kept_and_named_on_failure_only(tmp_path):
    with kit.scratch(tmp_path, "t") as d:
        (d / "deck.cir").write_text("* a deck\n")
    assert sorted(tmp_path.iterdir()) == []
    with pytest.raises(KeddunError, match=r"bench failed \(this run's scratch is kept in .*t-"):
        with kit.scratch(tmp_path, "t") as d:
            (d / "deck.cir").write_text("* a deck\n")
            raise KeddunError("bench failed")
    assert [f.name for f in d.iterdir()] == ["deck.cir"]
    d.joinpath("deck.cir").unlink()
    d.rmdir()
    with pytest.raises(KeyboardInterrupt):
        with kit.scratch(tmp_path, "t") as d:
            (d / "deck.cir").write_text("* a deck\n")
            raise KeyboardInterrupt
    assert sorted(tmp_path.iterdir()) == []


def test_staged_outputs_replace_the_last_run_only_at_the_end(tmp_path):
    final = tmp_path / "c"
    final.mkdir()
    (final / "c.gds").write_text("last run\n")
    (final / "drc.txt").write_text("last run's verdict\n")
    with pytest.raises(KeddunError, match=r"DRC tool failed \(this run's partial outputs are kept in .*\.c\..*\.partial"):
        with kit.staged(final, ("c.gds", "drc.txt")) as out:
            (out / "c.gds").write_text("this run\n")
            raise KeddunError("DRC tool failed")
    assert (final / "c.gds").read_text() == "last run\n"            # the last complete set stands
    for d in tmp_path.glob(".c.*.partial"):
        (d / "c.gds").unlink()
        d.rmdir()
    with pytest.raises(KeyboardInterrupt):
        with kit.staged(final, ("c.gds", "drc.txt")) as out:
            (out / "c.gds").write_text("this run\n")
            raise KeyboardInterrupt
    assert sorted(f.name for f in tmp_path.iterdir()) == ["c"]      # the interrupted run's folder gone
    with kit.staged(final, ("c.gds", "drc.txt")) as out:
        (out / "c.gds").write_text("this run\n")
    assert sorted(f.name for f in final.iterdir()) == ["c.gds"] and (final / "c.gds").read_text() == "this run\n"
