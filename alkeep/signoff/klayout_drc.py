"""The kit's KLayout DRC deck (sky130A_mr.drc) with FEOL, BEOL and off-grid checks on."""
import re
import subprocess
import time
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .. import pdk
from ..errors import AlkeepError

DIFF, POLY = (65, 20), (66, 20)   # a device needs poly over diff
TAP, MET1 = (65, 44), (68, 20)
# Deck variables, as the deck reads them ($input, $top_cell, $report, $feol, $beol, $offgrid).
DECK_FLAGS = {"feol": "1", "beol": "1", "offgrid": "1"}


@dataclass
class Marker:
    rule: str
    cell: str      # cell the marker lies in (child cell in deep mode, else the top)
    value: str     # KLayout geometry text, um


@dataclass
class KlayoutDrcResult:
    top_cell: str
    report: Path
    markers: list = field(default_factory=list)
    seconds: float = 0.0

    @property
    def count(self) -> int:
        return len(self.markers)

    @property
    def clean(self) -> bool:
        return not self.markers

    def by_rule(self) -> dict[str, int]:
        return dict(Counter(m.rule for m in self.markers))

    def by_cell(self, placements: dict | None = None) -> dict[str, dict[str, int]]:
        """Marker counts per cell, then rule. With `placements` (name -> bbox um, from
        place_for_drc) a marker in the top cell goes to the placed cell holding its first point."""
        out: dict[str, Counter] = {}
        for m in self.markers:
            cell = m.cell
            if placements and cell == self.top_cell:
                cell = _locate(m.value, placements) or cell
            out.setdefault(cell, Counter())[m.rule] += 1
        return {c: dict(n) for c, n in out.items()}


def klayout_drc(gds_path, top_cell: str, report_path=None, threads: int = 4,
                devices: bool = True) -> KlayoutDrcResult:
    """Run the kit deck on `top_cell` of a GDS. Refuses a layout without devices (or, with
    devices=False, for tap and fill cells, one without tap diffusion and metal)."""
    gds = Path(gds_path).resolve()
    if devices:
        require_devices(gds, top_cell)
    else:
        require_shapes(gds, top_cell, (TAP, MET1))
    report = Path(report_path or gds.with_suffix(".lyrdb")).resolve()
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    cmd = [pdk.tool("klayout"), "-b", "-r", str(pdk.klayout_deck()),
           "-rd", f"input={gds}", "-rd", f"top_cell={top_cell}", "-rd", f"report={report}",
           "-rd", f"thr={threads}"] + [a for k, v in DECK_FLAGS.items() for a in ("-rd", f"{k}={v}")]
    start = time.monotonic()
    proc = subprocess.run(cmd, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    seconds = time.monotonic() - start
    log = report.with_suffix(".log")
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not report.is_file():
        raise AlkeepError(f"klayout DRC failed on {gds} (exit {proc.returncode}, log {log})")
    for section in ("FEOL section", "BEOL section", "OFFGRID-ANGLES section"):
        if section not in proc.stdout:
            raise AlkeepError(f"klayout DRC: deck did not run its {section} (log {log})")
    return KlayoutDrcResult(top_cell, report, parse_lyrdb(report), seconds)


def parse_lyrdb(path) -> list[Marker]:
    """Markers of a KLayout report database (rule names unquoted)."""
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise AlkeepError(f"{path}: unreadable report: {e}")
    markers = []
    for item in root.iter("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        cell = (item.findtext("cell") or "").strip()
        value = " ".join(v.text or "" for v in item.iter("value"))
        markers.extend([Marker(rule, cell, value)] * int(item.findtext("multiplicity") or 1))
    return markers


def require_devices(gds: Path, top_cell: str, cells=()) -> None:
    """The top cell (and each of `cells`) holds at least one poly-over-diff gate."""
    if not gds.is_file():
        raise AlkeepError(f"GDS not found: {gds}")
    lib = gdstk.read_gds(str(gds))
    by_name = {c.name: c for c in lib.cells}
    for name in (top_cell, *cells):
        if name not in by_name:
            raise AlkeepError(f"{gds}: no cell {name}")
        if not _has_gate(by_name[name]):
            raise AlkeepError(f"{gds}: cell {name} holds no device (no poly over diff); "
                              "an empty layout is not DRC clean")


def require_shapes(gds: Path, top_cell: str, layers) -> None:
    """The top cell (with its children) draws on every one of `layers`."""
    if not gds.is_file():
        raise AlkeepError(f"GDS not found: {gds}")
    by_name = {c.name: c for c in gdstk.read_gds(str(gds)).cells}
    if top_cell not in by_name:
        raise AlkeepError(f"{gds}: no cell {top_cell}")
    cell = by_name[top_cell]
    drawn = {(p.layer, p.datatype) for c in [cell, *cell.dependencies(True)] for p in c.polygons}
    missing = [l for l in layers if l not in drawn]
    if missing:
        raise AlkeepError(f"{gds}: cell {top_cell} draws nothing on {missing}; an empty layout is not DRC clean")


def _has_gate(cell) -> bool:
    for c in [cell, *cell.dependencies(True)]:
        diff = [p for p in c.polygons if (p.layer, p.datatype) == DIFF]
        poly = [p for p in c.polygons if (p.layer, p.datatype) == POLY]
        if diff and poly and gdstk.boolean(diff, poly, "and"):
            return True
    return False


def place_for_drc(cells, out_gds, top: str = "alkeep_drc_row", gap: float = 5.0) -> dict:
    """Place each (gds_path, cell) in a row, `gap` um apart (more than nwell.2a), in one
    GDS for a single deck run. Returns name -> (x1, y1, x2, y2) um of each placement."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    row = lib.new_cell(top)
    placements, x, seen = {}, 0.0, set()
    for gds_path, name in cells:
        src = gdstk.read_gds(str(gds_path))
        found = {c.name: c for c in src.cells}
        if name not in found:
            raise AlkeepError(f"{gds_path}: no cell {name}")
        for c in [found[name], *found[name].dependencies(True)]:
            if c.name in seen:
                raise AlkeepError(f"place_for_drc: cell name {c.name} appears twice")
            seen.add(c.name)
            lib.add(c)
        (x1, y1), (x2, y2) = found[name].bounding_box()
        row.add(gdstk.Reference(found[name], (x - x1, -y1)))
        placements[name] = (x, 0.0, x + x2 - x1, y2 - y1)
        x += x2 - x1 + gap
    Path(out_gds).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out_gds))
    return placements


def _locate(value: str, placements: dict) -> str | None:
    nums = re.findall(r"-?\d+(?:\.\d+)?", value)
    if len(nums) < 2:
        return None
    x, y = float(nums[0]), float(nums[1])
    for name, (x1, y1, x2, y2) in placements.items():
        if x1 <= x <= x2 and y1 <= y <= y2:
            return name
    return None
