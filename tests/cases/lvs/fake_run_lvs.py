"""A stand-in for the kit's run_lvs.py, for tests/test_lvs.py only: it compares nothing.

It takes the kit script's arguments, writes a log into --run_dir and prints the line in
KEDDUN_FAKE_SAYS (none: a run that ends without a verdict phrase); with KEDDUN_FAKE_LVSDB=1 it
also leaves an (empty) LVS database there, as a deck that stopped after writing it would.
"""
import os
import sys
from pathlib import Path

args = dict(a[2:].split("=", 1) for a in sys.argv[1:] if a.startswith("--") and "=" in a)
rundir = Path(args["run_dir"])
says = os.environ.get("KEDDUN_FAKE_SAYS", "")
(rundir / "fake.log").write_text(f"fake run_lvs.py: topcell {args.get('topcell')}, no comparison ran\n{says}\n")
if os.environ.get("KEDDUN_FAKE_LVSDB") == "1":
    (rundir / f"{args['topcell']}.lvsdb").write_text("#%lvsdb-klayout\n")
print("fake run_lvs.py: done")
