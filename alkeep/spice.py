"""ngspice for Alkeep: trimmed SKY130 models and a batch deck runner.

Models: the kit's combined library (continuous models, not the binned
libs.tech/ngspice ones). `models(corner)` builds, at run time and outside
the repository, a copy holding only what the cells use; `probe_models` and
`same_models` show that copy equals the full library.
"""
from __future__ import annotations

import hashlib
import math
import os
import re
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import pdk
from .errors import AlkeepError, SourceError

CORNERS = ("tt", "ss", "ff", "sf", "fs")
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
# Included kit files kept whole; models_fet is cut down to DEVICES; every other include is dropped.
KEEP_WHOLE = re.compile(r"^(parameters_fet_\w+|parameters_res_nom|parameters_cap_nom|models_global)\.spice$")
DEVICE_FILE = "models_fet.spice"
FORMAT = "alkeep-trim-1"  # bump when the trimmed file's layout changes

# ngspice settings the kit asks for (libs.tech/combined/spinit): BSIM nf/W handling, fast load.
# `optran 1 1 1 0 10u 0` keeps ngspice's own operating-point ladder (Newton, gmin stepping, source
# stepping: its start-up default `1 1 1`) and switches off its last rung, the transient operating
# point (step 0). With it on, a deck without an operating point ran its whole analysis from a
# 10 us transient's end state, which run_deck then refused ("source stepping failed"): the damaged
# lfsr4 macro spent 141 s of CI on a transient thrown away. Now ngspice stops at the failure.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\noptran 1 1 1 0 10u 0\n"
GMIN = 1e-15  # default 1e-12 puts ~1 pA on every junction (SCL-NOTES)


# ---------------------------------------------------------------- .lib parsing

@dataclass
class LibSection:
    name: str
    path: Path
    line: int
    params: list[str] = field(default_factory=list)  # .param lines, verbatim
    includes: list[Path] = field(default_factory=list)  # resolved against the .lib file's folder


def parse_lib(path: Path) -> dict[str, LibSection]:
    """Sections `.lib NAME` ... `.endl` of a SPICE library: their .param and .include lines."""
    path = Path(path)
    sections: dict[str, LibSection] = {}
    current: LibSection | None = None
    for num, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        low = line.lower()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        key = words[0].lower()
        if key == ".lib":
            if current is not None:
                raise SourceError(path, num, f".lib inside section '{current.name}' (missing .endl)")
            if len(words) != 2:
                raise SourceError(path, num, "expected '.lib NAME' to open a section")
            current = LibSection(words[1].lower(), path, num)
        elif key == ".endl":
            if current is None:
                raise SourceError(path, num, ".endl without .lib")
            if len(words) > 1 and words[1].lower() != current.name:
                raise SourceError(path, num, f".endl {words[1]} closes section '{current.name}'")
            sections[current.name] = current
            current = None
        elif current is None:
            continue
        elif key == ".include":
            if len(words) != 2:
                raise SourceError(path, num, "expected '.include FILE'")
            current.includes.append(path.parent / words[1].strip("'\""))
        elif low.startswith(".param"):
            current.params.append(line)
        elif key.startswith("."):
            raise SourceError(path, num, f"unexpected '{words[0]}' in section '{current.name}'")
    if current is not None:
        raise SourceError(path, current.line, f"section '{current.name}' has no .endl")
    return sections


def subckt_blocks(path: Path, names) -> dict[str, str]:
    """Text of the named `.subckt` ... `.ends` blocks of a file (names case-insensitive)."""
    wanted = {n.lower() for n in names}
    found: dict[str, str] = {}
    name, start = None, 0  # name of the open block, if any
    block: list[str] = []
    for num, raw in enumerate(Path(path).read_text().splitlines(), 1):
        words = raw.split()
        key = words[0].lower() if words else ""
        if key == ".subckt":
            if name is not None:
                raise SourceError(path, num, f"nested .subckt inside '{name}'")
            if len(words) < 2:
                raise SourceError(path, num, ".subckt without a name")
            name, start, block = words[1].lower(), num, [raw]
        elif key == ".ends":
            if name is None:
                raise SourceError(path, num, ".ends without .subckt")
            if name in wanted:
                found[name] = "\n".join(block + [raw]) + "\n"
            name = None
        elif name in wanted and not raw.lstrip().startswith("*"):
            block.append(raw)
    if name is not None:
        raise SourceError(path, start, f".subckt '{name}' has no .ends")
    missing = wanted - set(found)
    if missing:
        raise AlkeepError(f"{path}: no .subckt for {', '.join(sorted(missing))}")
    return found


def _strip_comments(text: str) -> str:
    return "\n".join(l for l in text.splitlines() if l.strip() and not l.lstrip().startswith("*")) + "\n"


# ---------------------------------------------------------------- trimmed models

def models(corner: str, source: Path | None = None) -> Path:
    """Trimmed copy of the combined library for `corner` (.include it); cached by source hash."""
    corner = corner.lower()
    if corner not in CORNERS:
        raise AlkeepError(f"unknown corner '{corner}': use one of {', '.join(CORNERS)}")
    source = Path(source) if source else pdk.combined_models()
    sections = parse_lib(source)
    if corner not in sections:
        raise AlkeepError(f"{source}: no '.lib {corner}' section")
    section = sections[corner]
    kept = [p for p in section.includes if KEEP_WHOLE.match(p.name) or p.name == DEVICE_FILE]
    if not any(p.name == DEVICE_FILE for p in kept):
        raise AlkeepError(f"{source}: section '{corner}' does not include {DEVICE_FILE}")
    for p in kept:
        if not p.is_file():
            raise AlkeepError(f"{source}: included file missing: {p}")

    digest = hashlib.sha256(FORMAT.encode())
    digest.update("|".join(DEVICES).encode())
    for p in [source] + kept:
        digest.update(str(p).encode())
        digest.update(p.read_bytes())
    key = digest.hexdigest()[:16]
    out = pdk.cache_dir() / "models" / f"sky130_{corner}_{key}.spice"
    if out.is_file():
        return out

    parts = [f"* Alkeep trimmed SKY130 models, corner {corner}, built at run time from\n"
             f"* {source} (section .lib {corner}); devices: {' '.join(DEVICES)}\n"]
    parts.append("\n".join(section.params) + "\n")
    for p in kept:
        parts.append(f"* from {p.name}\n")
        if p.name == DEVICE_FILE:
            blocks = subckt_blocks(p, DEVICES)
            parts.extend(blocks[d.lower()] for d in DEVICES)
        else:
            parts.append(_strip_comments(p.read_text()))
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(f".tmp{os.getpid()}")
    tmp.write_text("".join(parts))
    tmp.replace(out)
    return out


def model_lines(corner: str, full: bool = False) -> str:
    """Deck line loading the models: the trimmed copy, or the full combined library."""
    if full:
        return f".lib {pdk.combined_models()} {corner.lower()}\n"
    return f".include {models(corner)}\n"


# ---------------------------------------------------------------- running ngspice

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE_LINE = re.compile(rf"^\s*@?\s*([A-Za-z_][\w.#\[\]()]*)\s*=\s*({_NUM})?\s*(?:$|\S+=|targ|from)", re.I)
_MEAS_FAILED = re.compile(r"^\s*meas\s+\w+\s+(\S+)\s.*failed!?\s*$", re.I)
# stderr lines that only say a measurement (or its echo) found nothing
_BENIGN = re.compile(r"Error: (measure|&\w+: no such variable|no such vector)", re.I)
# gmin stepping failing is not fatal by itself: ngspice then tries source stepping, and only
# when that fails too ("source stepping failed") is there no operating point.
_FATAL_OUT = re.compile(r"(timestep too small|singular matrix|simulation interrupted|"
                        r"no simulations run|source stepping failed|"
                        r"analysis .*failed|doAnalyses)", re.I)


def parse_output(text: str) -> dict[str, float | None]:
    """Values of `name = value` lines (meas, print, echo); a failed meas gives None. Last one wins."""
    values: dict[str, float | None] = {}
    for line in text.splitlines():
        failed = _MEAS_FAILED.match(line)
        if failed:
            values[failed.group(1).lower()] = None
            continue
        m = _VALUE_LINE.match(line)
        if m:
            values[m.group(1).lower()] = float(m.group(2)) if m.group(2) else None
    return values


def _write_spiceinit(workdir: Path) -> None:
    """The kit's ngspice settings beside the deck, written atomically: decks run in parallel in one
    folder, and an ngspice that started while another call truncated and rewrote the file read it
    empty and ran without ngbehavior=hsa (the CI's ss Liberty moved by up to 1.3 %)."""
    init = workdir / ".spiceinit"
    if init.is_file() and init.read_text() == SPICEINIT:
        return
    tmp = workdir / f".spiceinit.tmp{os.getpid()}.{threading.get_ident()}"
    tmp.write_text(SPICEINIT)
    tmp.replace(init)


def run_deck(deck_text: str, workdir, name: str = "deck", timeout: float = 3600) -> dict:
    """Run `ngspice -b` on a deck in workdir; return the values it measured or printed.

    Raises AlkeepError with ngspice's error lines when it fails. Keys are lower case;
    '_runtime' holds the wall-clock seconds of the run.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    _write_spiceinit(workdir)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    start = time.monotonic()
    try:
        # One thread per session: our circuits are small, and sessions already run in
        # parallel; OpenMP's default (a thread per core) thrashes on a loaded or pinned machine.
        env = {**os.environ, "OMP_NUM_THREADS": "1", "OMP_WAIT_POLICY": "passive"}
        proc = subprocess.run([pdk.tool("ngspice"), "-b", deck.name], cwd=workdir, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise AlkeepError(f"{deck}: ngspice ran longer than {timeout:.0f} s")
    runtime = time.monotonic() - start
    (workdir / f"{name}.log").write_text(proc.stdout + "\n---- stderr ----\n" + proc.stderr)
    fatal = [l.strip() for l in proc.stderr.splitlines()
             if (l.strip().lower().startswith("error") and not _BENIGN.search(l)) or _FATAL_OUT.search(l)]
    fatal += [l.strip() for l in proc.stdout.splitlines() if _FATAL_OUT.search(l)]
    if proc.returncode != 0 or fatal:
        lines = fatal or proc.stderr.strip().splitlines()[-5:] or [f"exit code {proc.returncode}"]
        raise AlkeepError(f"{deck}: ngspice failed: " + " | ".join(dict.fromkeys(lines)))
    values = parse_output(proc.stdout)
    values["_runtime"] = runtime
    return values


# Leakage operating points: ngspice's default abstol (1 pA) lets a branch current converge only to
# about a picoampere (a header's off-current read 4 fA at ss with it, 0.70 pA with 1e-15).
LEAKAGE_OPTIONS = ".option abstol=1e-15\n"


def options_line(gmin: float = GMIN, temp: float = 27.0) -> str:
    return f".option gmin={gmin:g} temp={temp:g}\n"


# ---------------------------------------------------------------- model equality

PROBE_CIRCUIT = """\
.subckt alkeep_probe_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
VDD vdd 0 1.8
VA a 0 PWL(0 0 0.5n 0 0.55n 1.8 2n 1.8 2.05n 0)
X1 a y vdd 0 alkeep_probe_inv
X2 y z vdd 0 alkeep_probe_inv
CZ z 0 2f
* off hvt pfet: gate = source = body = 1.8 V, drain at 0 V
VH h 0 1.8
XH 0 h h h sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
"""


def probe_models(model_text: str, workdir) -> dict[str, float]:
    """Inverter-chain delays and an off hvt pfet's current under the given model lines."""
    deck = ("* alkeep model probe\n" + model_text + options_line() + PROBE_CIRCUIT + """
.control
op
let ioff_hvt = -i(VH)
print ioff_hvt
tran 1p 4n
meas tran tphl trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran tplh trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran tchain trig v(a) val=0.9 rise=1 targ v(z) val=0.9 rise=1
.endc
.end
""")
    values = run_deck(deck, workdir, "probe")
    out = {k: values.get(k) for k in ("ioff_hvt", "tphl", "tplh", "tchain", "_runtime")}
    missing = [k for k, v in out.items() if v is None]
    if missing:
        raise AlkeepError(f"model probe in {workdir} measured nothing for {', '.join(missing)}")
    return out


MODEL_RTOL = 1e-3   # the trimmed model copy against the kit's full library: relative, each probe value
MODEL_PROBES = ("tphl", "tplh", "tchain", "ioff_hvt")


def same_models(a: dict, b: dict, rtol: float = MODEL_RTOL) -> list[str]:
    """Differences between two probe results beyond rtol (empty list: the models agree)."""
    diffs = []
    for key in MODEL_PROBES:
        x, y = a[key], b[key]
        if not math.isclose(x, y, rel_tol=rtol, abs_tol=0.0):
            diffs.append(f"{key}: {x:.6g} vs {y:.6g}")
    return diffs
