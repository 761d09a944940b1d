"""Magic extraction: LVS netlists (devices only) and PEX netlists (C, optionally R)."""
import re
from pathlib import Path

from .errors import AlkeepError
from .magic import run_magic, tcl_quote

# Load the cell; flatten it if it has subcells, so parent labels name the child nets.
# Extraction files go to the current folder (outdir), not next to the .mag.
_LOAD = """\
addpath {magdir}
load {mag}
set alkeep_cell {cell}
if {{[llength [cellname list children $alkeep_cell]] > 0}} {{
    select top cell
    flatten alkeep_flat
    load alkeep_flat
    cellname delete $alkeep_cell
    cellname rename alkeep_flat $alkeep_cell
}}
select top cell
extract path [pwd]
"""

_PEX_EXTRA_R = """\
ext2sim labels on
ext2sim -p [pwd]
extresist tolerance 10
extresist all
ext2spice extresist on
"""


def extract_lvs(mag_path, cell: str, outdir, devices: bool = True) -> Path:
    """Extract `cell` (devices and connectivity) to outdir/<cell>.lvs.spice."""
    mag, outdir = _inputs(mag_path, cell, outdir)
    out = outdir / f"{cell}.lvs.spice"
    script = _load(mag, cell) + (
        "extract all\n"
        "ext2spice lvs\n"
        f"ext2spice -p [pwd] -o {tcl_quote(out.name)}\n")
    _run(script, outdir, f"{cell}.extract_lvs", out, cell, devices)
    return out


def extract_pex(mag_path, cell: str, outdir, resistance: bool = False, devices: bool = True) -> Path:
    """Extract `cell` with parasitic C (and R if asked) to outdir/<cell>.pex.spice.

    The same run writes outdir/<cell>.pexref.spice (LVS form) and the .subckt
    ports of the two must agree."""
    mag, outdir = _inputs(mag_path, cell, outdir)
    out = outdir / f"{cell}.pex.spice"
    ref = outdir / f"{cell}.pexref.spice"
    script = _load(mag, cell) + (
        "extract do capacitance\n"
        "extract do coupling\n"
        "extract all\n"
        "ext2spice lvs\n"
        f"ext2spice -p [pwd] -o {tcl_quote(ref.name)}\n"
        + (_PEX_EXTRA_R if resistance else "")
        + "ext2spice cthresh 0\n"
        f"ext2spice -p [pwd] -o {tcl_quote(out.name)}\n")
    _run(script, outdir, f"{cell}.extract_pex", out, cell, devices)
    _check_netlist(ref, cell, devices)
    check_same_ports(out, ref, cell)
    sort_capacitors(out)
    return out


def sort_capacitors(path: Path) -> None:
    """Magic lists parasitic capacitors in hash order, which changes from run to run; ngspice's
    results then move in the 4th digit. Sort them by their nodes and renumber, in place."""
    lines = path.read_text().splitlines()
    caps = [l for l in lines if re.match(r"C\d+ ", l)]
    if not caps:
        return
    first = lines.index(caps[0])
    rest = [l for l in lines if l not in set(caps)]
    ordered = sorted(caps, key=lambda l: l.split()[1:])
    renumbered = [f"C{k} " + l.split(" ", 1)[1] for k, l in enumerate(ordered)]
    path.write_text("\n".join(rest[:first] + renumbered + rest[first:]) + "\n")


def check_same_ports(spice_path, reference_path, cell: str) -> None:
    """The .subckt ports of `cell` agree in both netlists (names and order)."""
    ports, ref_ports = subckt_ports(spice_path, cell), subckt_ports(reference_path, cell)
    if ports != ref_ports:
        raise AlkeepError(f"{spice_path}: ports {ports} differ from {reference_path}'s {ref_ports}")


def subckt_ports(spice_path, cell: str) -> list[str]:
    """Ports of `.subckt cell ...` in a SPICE file (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", Path(spice_path).read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise AlkeepError(f"{spice_path}: no .subckt {cell}")


def _load(mag: Path, cell: str) -> str:
    return _LOAD.format(magdir=tcl_quote(mag.parent), mag=tcl_quote(mag.with_suffix("")),
                        cell=tcl_quote(cell))


def _inputs(mag_path, cell: str, outdir) -> tuple[Path, Path]:
    mag = Path(mag_path).resolve()
    if not mag.is_file():
        raise AlkeepError(f"layout not found: {mag}")
    if mag.stem != cell:
        raise AlkeepError(f"{mag}: Magic loads cell {mag.stem}, not {cell}")
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    return mag, outdir


def _run(script: str, outdir: Path, name: str, out: Path, cell: str, devices: bool = True) -> None:
    out.unlink(missing_ok=True)
    run_magic(script, outdir, name)
    _check_netlist(out, cell, devices)


def _check_netlist(path: Path, cell: str, devices: bool = True) -> None:
    """The netlist exists, defines `cell` and (unless devices=False: tap, fill) holds a device."""
    if not path.is_file() or path.stat().st_size == 0:
        raise AlkeepError(f"magic wrote no netlist: {path}")
    subckt_ports(path, cell)
    found = [l for l in path.read_text().splitlines() if l[:1] in ("X", "M", "x", "m")]
    if devices and not found:
        raise AlkeepError(f"{path}: extracted netlist of {cell} holds no devices")
