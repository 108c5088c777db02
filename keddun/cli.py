"""`keddun` command line: one subcommand per stage, each a module with add_arguments/run."""
import argparse
import importlib
import importlib.util
import signal
import sys

from . import KeddunError, __version__, kit

# subcommand -> (module, one-line help)
STAGES = {
    "tech": ("tech", "write the lclayout tech file, LEF SITE and tracks from the kit's DRC deck"),
    "cell": ("gen.cli", "lay out one cell from cells/*.sp, run the kit's DRC and LVS, write LEF"),
    "logic": ("logic", "switch-level SNU/DNU flip enumeration on latch netlists"),
    "lib": ("characterize", "characterise cells with ngspice and write Liberty (typ, slow, fast)"),
    "extract": ("extract", "parasitic extraction of a cell with klayout-pex into an ngspice subckt"),
    "inject": ("inject", "double-exponential charge injection, critical charge per node and pair"),
    "flow": ("flow", "OpenROAD place and route of a block on our platform, with kit DRC/LVS sign-off"),
    "table": ("table", "delay, area, power and DAPP comparison of every latch"),
}

# the output paths each stage takes (argument -> folder or file), checked before the stage's work
# starts (kit.out_dir, kit.out_file): a path it cannot write is one line then, not a failure at
# the end of minutes of work (the Liberty files are written after every simulation has run)
OUTPUTS = {"cell": {"out": "dir"}, "extract": {"outdir": "dir"}, "lib": {"out": "dir"},
           "inject": {"out": "dir"}, "flow": {"out": "dir", "report": "file"},
           "table": {"out": "file", "json": "file"}, "logic": {"json": "file", "report": "file"},
           "tech": {"out": "file"}}


def _check_outputs(args) -> None:
    for name, kind in OUTPUTS.get(args.cmd, {}).items():
        path = getattr(args, name, None)
        if path:
            flag = name if name == "outdir" else f"--{name}"
            (kit.out_dir if kind == "dir" else kit.out_file)(path, flag)


def _not_built(name):
    def run(args):
        raise KeddunError(f"'keddun {name}' is not built yet")
    return run


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="keddun", description="Keddun: hardened latch cells for IHP SG13G2")
    ap.add_argument("--version", action="version", version=f"keddun {__version__}")
    sub = ap.add_subparsers(dest="cmd", required=True, metavar="SUBCOMMAND")
    for name, (modname, help_) in STAGES.items():
        p = sub.add_parser(name, help=help_, description=help_)
        # a stage whose module is not written yet says so; a broken module still fails loudly
        if importlib.util.find_spec(f"{__package__}.{modname}") is None:
            run = _not_built(name)
        else:
            mod = importlib.import_module(f".{modname}", __package__)
            mod.add_arguments(p)
            run = mod.run
        p.set_defaults(func=run)
    args = ap.parse_args(argv)

    def work():
        _check_outputs(args)
        return int(args.func(args) or 0)
    return guarded(f"keddun {args.cmd}", work)


def module_main(modname: str, argv=None) -> int:
    """`python -m keddun.MODULE ...` for a module not under the keddun CLI: its own parser
    (add_arguments), its run(), and the CLI's one-line error path (exit 2)."""
    mod = importlib.import_module(f".{modname}", __package__)
    ap = argparse.ArgumentParser(prog=f"python -m keddun.{modname}", description=mod.__doc__.splitlines()[0])
    mod.add_arguments(ap)
    args = ap.parse_args(sys.argv[1:] if argv is None else argv)
    return guarded(f"keddun {modname}", lambda: mod.run(args))


def guarded(stage: str, work) -> int:
    """Run a stage's work under the CLI's rules: a KeddunError is one line and exit 2; a path the
    stage could not read or write (an OSError no check before caught) is one line and exit 2 too;
    SIGINT/SIGTERM end every child process the stage started and leave through every `with` on
    the way (kit.on_signals), then one line and exit 128 + the signal's number."""
    with kit.on_signals():
        try:
            return work()
        except KeddunError as e:
            print(f"{stage}: error: {e}", file=sys.stderr)
            return 2
        except OSError as e:
            where = " -> ".join(str(f) for f in (e.filename, e.filename2) if f)
            print(f"{stage}: error: {where + ': ' if where else ''}{e.strerror or e}", file=sys.stderr)
            return 2
        except KeyboardInterrupt:
            signum = kit.STOPPING[0] or signal.SIGINT
            kit.end_children()
            print(f"{stage}: stopped by {signal.Signals(signum).name}; every child process it "
                  "started is ended", file=sys.stderr)
            return 128 + signum


if __name__ == "__main__":
    sys.exit(main())
