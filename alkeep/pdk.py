"""Where the kit and the tools lie on this machine; clear errors when they do not."""
import os
import shutil
from pathlib import Path

from .errors import AlkeepError

TOOLS = ("magic", "netgen", "klayout", "ngspice")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    name = os.environ.get("PDK", "sky130A")
    if not root:
        raise AlkeepError("PDK_ROOT is not set: point it at the folder holding sky130A")
    path = Path(root) / name
    if not (path / "libs.tech").is_dir():
        raise AlkeepError(f"PDK not found: {path}/libs.tech is missing (PDK_ROOT={root}, PDK={name})")
    return path


def magicrc() -> Path:
    return _kit_file("libs.tech/magic/sky130A.magicrc")


def klayout_deck() -> Path:
    return _kit_file("libs.tech/klayout/drc/sky130A_mr.drc")


def netgen_setup() -> Path:
    return _kit_file("libs.tech/netgen/sky130A_setup.tcl")


def combined_models() -> Path:
    return _kit_file("libs.tech/combined/sky130.lib.spice")


def kit_cell_spice() -> Path:
    return _kit_file("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def kit_cell_gds() -> Path:
    return _kit_file("libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")


def _kit_file(rel: str) -> Path:
    path = pdk_root() / rel
    if not path.exists():
        raise AlkeepError(f"kit file missing: {path}")
    return path


def tool(name: str) -> str:
    """Full path of a required tool; a missing tool is an error, never a skip."""
    found = shutil.which(name)
    if not found:
        raise AlkeepError(f"required tool '{name}' is not on PATH")
    return found


def cache_dir() -> Path:
    """Run-time copies of kit files (trimmed models ...) live here, outside the repo."""
    base = Path(os.environ.get("ALKEEP_CACHE", Path.home() / ".cache" / "alkeep"))
    base.mkdir(parents=True, exist_ok=True)
    return base
