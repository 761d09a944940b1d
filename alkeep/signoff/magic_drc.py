"""Magic full DRC; errors counted from `drc listall why` (not `drc count total`)."""
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import AlkeepError
from . import run_magic, tcl_quote

# Per cell: full style, check the whole cell, wait, then one line per error box in um.
_CHECK = """\
drc style drc(full)
set alkeep_um [cif scale out]
proc alkeep_drc {{cell}} {{
    global alkeep_um
    load $cell
    select top cell
    select area
    set alkeep_what [what -list]
    select clear
    if {{[llength [lindex $alkeep_what 0]] + [llength [lindex $alkeep_what 2]] == 0}} {{
        puts "ALKEEP_DRC_EMPTY $cell"
        return
    }}
    drc check
    drc catchup
    foreach {{why boxes}} [drc listall why] {{
        foreach b $boxes {{
            set um {{}}
            foreach v $b {{ lappend um [expr {{$v * $alkeep_um}}] }}
            puts "ALKEEP_DRC\\t$cell\\t$why\\t$um"
        }}
    }}
    puts "ALKEEP_DRC_DONE $cell"
}}
{calls}
"""


@dataclass
class DrcResult:
    cell: str
    count: int = 0                       # error boxes listed by `drc listall why`
    errors: list = field(default_factory=list)   # (rule text, [(x1, y1, x2, y2) um, ...])
    seconds: float = 0.0                 # share of the Magic run

    @property
    def clean(self) -> bool:
        return self.count == 0

    def by_rule(self) -> dict[str, int]:
        return {rule: len(boxes) for rule, boxes in self.errors}


def magic_drc(mag_path, cell: str) -> DrcResult:
    """Full Magic DRC of one cell."""
    return magic_drc_many([(mag_path, cell)])[cell]


def magic_drc_many(cells, workdir=None, jobs: int = 1) -> dict[str, DrcResult]:
    """Full Magic DRC of several (mag_path, cell) pairs: one Magic run, or `jobs` runs side by
    side over interleaved shares of the list (each in its own subfolder of workdir)."""
    if jobs > 1 and len(cells) > 1:
        from concurrent.futures import ThreadPoolExecutor
        base = Path(workdir) if workdir else Path(cells[0][0]).resolve().parent
        shares = [cells[k::jobs] for k in range(jobs) if cells[k::jobs]]
        dirs = [base / f"magic_drc_{k}" for k in range(len(shares))]
        for d in dirs:
            d.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=len(shares)) as pool:
            parts = list(pool.map(lambda a: magic_drc_many(a[0], a[1]), zip(shares, dirs)))
        return {k: v for part in parts for k, v in part.items()}
    cells = [(Path(m).resolve(), c) for m, c in cells]
    for mag, cell in cells:
        if not mag.is_file():
            raise AlkeepError(f"layout not found: {mag}")
        if mag.stem != cell:
            raise AlkeepError(f"{mag}: Magic loads cell {mag.stem}, not {cell}")
    names = [c for _, c in cells]
    if len(set(names)) != len(names):
        raise AlkeepError(f"magic DRC: a cell name appears twice in {names}")
    workdir = Path(workdir) if workdir else cells[0][0].parent
    paths = sorted({str(m.parent) for m, _ in cells})
    calls = "".join(f"addpath {tcl_quote(p)}\n" for p in paths) + "".join(
        f"alkeep_drc {tcl_quote(m.with_suffix(''))}\n" for m, _ in cells)
    out, seconds = run_magic(_CHECK.format(calls=calls), workdir, "magic_drc")
    results = _parse(out, names)
    for r in results.values():
        r.seconds = seconds / len(results)
    return results


def _parse(out: str, names: list[str]) -> dict[str, DrcResult]:
    """Lines `ALKEEP_DRC <cell path> <why> <box>`; every cell must report DONE."""
    boxes: dict[str, dict[str, list]] = {n: {} for n in names}
    done = set()
    for line in out.splitlines():
        if line.startswith("ALKEEP_DRC\t"):
            _, path, why, box = line.split("\t")
            name = _name(path, names)
            boxes[name].setdefault(why, []).append(tuple(round(float(v), 4) for v in box.split()))
        elif line.startswith("ALKEEP_DRC_DONE "):
            done.add(_name(line.split(" ", 1)[1], names))
        elif line.startswith("ALKEEP_DRC_EMPTY "):
            raise AlkeepError(f"magic DRC: cell {line.split(' ', 1)[1]} has no paint")
    missing = [n for n in names if n not in done]
    if missing:
        raise AlkeepError(f"magic DRC did not finish for: {', '.join(missing)}")
    return {n: DrcResult(n, sum(len(b) for b in boxes[n].values()), list(boxes[n].items()))
            for n in names}


def _name(path: str, names: list[str]) -> str:
    base = Path(path).name
    if base not in names:
        raise AlkeepError(f"magic DRC reported an unknown cell {path}")
    return base
