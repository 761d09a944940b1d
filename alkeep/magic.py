"""Magic in batch: one runner for every stage (layout, views, sign-off, extraction)."""
import re
import subprocess
import time
from pathlib import Path

from . import pdk
from .errors import AlkeepError

ERROR_MARK = "ALKEEP_ERROR:"


# A guard against a hung Magic, not a speed check (as block.OPENROAD_TIMEOUT and run_deck's): the
# longest run in CI, the library's DRC, took 165 s on 2 cores; 600 s left a loaded machine 3.6 x.
MAGIC_TIMEOUT = 3600    # s


def run_magic(script: str, cwd: Path, name: str, timeout: float = MAGIC_TIMEOUT) -> tuple[str, float]:
    """Run a Magic Tcl script in batch (cwd = cwd); return (stdout+stderr, seconds).

    The script runs inside `catch`: a Tcl error, "couldn't be read" or an
    extraction error total raises AlkeepError."""
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    path = cwd / f"{name}.tcl"
    path.write_text(
        "if {[catch {\n" + script + "\n} msg]} {puts \"" + ERROR_MARK + " $msg\"}\n"
        "quit -noprompt\n")
    cmd = [pdk.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(pdk.magicrc()), path.name]
    start = time.monotonic()
    try:
        proc = subprocess.run(cmd, cwd=cwd, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise AlkeepError(f"magic timed out after {timeout} s on {path}")
    seconds = time.monotonic() - start
    out = proc.stdout + proc.stderr
    (cwd / f"{name}.log").write_text(out)
    problem = _magic_problem(out)
    if problem:
        raise AlkeepError(f"magic failed on {path}: {problem} (log {cwd / (name + '.log')})")
    return out, seconds


def _magic_problem(out: str) -> str | None:
    for line in out.splitlines():
        if line.startswith(ERROR_MARK):
            return line[len(ERROR_MARK):].strip()
        if "couldn't be read" in line:
            return line.strip()
        m = re.search(r"Total of (\d+) errors?", line)
        if m and int(m.group(1)) > 0:
            return line.strip()
    return None


def tcl_quote(text) -> str:
    """A Tcl word in braces (paths, names)."""
    text = str(text)
    if any(c in text for c in "{}\\\n"):
        raise AlkeepError(f"unsupported character in name or path for Magic: {text!r}")
    return "{" + text + "}"
