"""`keddun` command line: one subcommand per stage, each a module with add_arguments/run."""
import argparse
import importlib
import importlib.util
import sys

from . import KeddunError, __version__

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
    try:
        return int(args.func(args) or 0)
    except KeddunError as e:
        print(f"keddun {args.cmd}: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())


def module_main(modname: str, argv=None) -> int:
    """`python -m keddun.MODULE ...` for a module not under the keddun CLI: its own parser
    (add_arguments), its run(), and the CLI's one-line error path (exit 2)."""
    mod = importlib.import_module(f".{modname}", __package__)
    ap = argparse.ArgumentParser(prog=f"python -m keddun.{modname}", description=mod.__doc__.splitlines()[0])
    mod.add_arguments(ap)
    args = ap.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        return mod.run(args)
    except KeddunError as e:
        print(f"keddun {modname}: error: {e}", file=sys.stderr)
        return 2
