"""Where the IHP SG13G2 kit lives, and the environment every tool we run gets.

The machine's default PDK is sky130A; the kit's ngspice .spiceinit and KLayout decks
only find their files with PDK=ihp-sg13g2, so every subprocess gets it from here.
"""
import os
import threading
from pathlib import Path

from . import KeddunError

PDK = "ihp-sg13g2"


def pdk_root(override: str | os.PathLike | None = None) -> Path:
    root = override or os.environ.get("PDK_ROOT")
    if not root:
        raise KeddunError("PDK_ROOT is not set and no --pdk-root given")
    root = Path(root)
    if not (root / PDK).is_dir():
        raise KeddunError(f"kit not found: {root / PDK} does not exist")
    return root


def kit_dir(override=None) -> Path:
    return pdk_root(override) / PDK


def kit_path(rel: str, override=None) -> Path:
    """A file inside the kit, or a one-line error naming what is missing."""
    p = kit_dir(override) / rel
    if not p.exists():
        raise KeddunError(f"kit file missing: {p}")
    return p


def tool_env(override=None) -> dict:
    """os.environ with PDK_ROOT kept and PDK forced to ihp-sg13g2."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root(override))
    env["PDK"] = PDK
    return env


def atomic_write(path: str | os.PathLike, text: str) -> None:
    """Write via temp file + rename so a failed run never leaves half a view behind."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # pid and thread: threads of one process (the sizing bench's parallel decks) write the same file
    tmp = path.with_name(f".{path.name}.tmp{os.getpid()}.{threading.get_ident()}")
    try:
        tmp.write_text(text)
        os.replace(tmp, path)
    finally:
        if tmp.exists():
            tmp.unlink()
