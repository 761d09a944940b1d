"""Placement of cells in rows: a Magic parent cell written as .mag text (transform per use).

Used for sign-off layouts (a cell between taps; the abutment array) and, later, macro tiling.
"""
from dataclasses import dataclass
from pathlib import Path

from .rules import GRID, load

ORIENTS = {  # orientation -> (a, b, d, e) of Magic's transform, x' = a*x + b*y + c, y' = d*x + e*y + f
    "N": (1, 0, 0, 1),
    "FN": (-1, 0, 0, 1),   # mirrored in X (flipped left-right)
    "FS": (1, 0, 0, -1),   # mirrored in Y (row flipped upside down)
    "S": (-1, 0, 0, -1),
}


@dataclass
class Placed:
    cell: str
    x: float          # lower-left corner of the placed cell's box, um
    y: float
    orient: str = "N"
    width: float = 0.0


def row(cells_and_widths, y=0.0, orient="N"):
    """Abut cells left to right from x=0: [(name, width, mirrored_x)] -> [Placed]."""
    placed, x = [], 0.0
    for name, width, flip in cells_and_widths:
        o = {("N", False): "N", ("N", True): "FN", ("FS", False): "FS", ("FS", True): "S"}[(orient, flip)]
        placed.append(Placed(name, round(x, 4), y, o, width))
        x += width
    return placed


def mag_text(top: str, placed, cell_dirs: dict, height=None) -> str:
    """Parent .mag; each use names its child's folder (relative paths are from the parent's folder)."""
    h = height or load().row_height
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for k, p in enumerate(placed):
        a, b, d, e = ORIENTS[p.orient]
        # Offset so that the placed box's lower-left lands at (x, y) whatever the orientation.
        c = p.x + (p.width if a < 0 else 0)
        f = p.y + (h if e < 0 else 0)
        lines += [f"use {p.cell} {p.cell}_{k} {cell_dirs[p.cell]}", "timestamp 0",
                  f"transform {a} {b} {_iu(c)} {d} {e} {_iu(f)}",
                  f"box 0 0 {_iu(p.width)} {_iu(h)}"]
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def _iu(um: float) -> int:
    return int(round(um / GRID))


def write_mag(top: str, placed, cell_dirs: dict, outdir: Path) -> Path:
    outdir.mkdir(parents=True, exist_ok=True)
    path = outdir / f"{top}.mag"
    path.write_text(mag_text(top, placed, {k: str(Path(v).resolve()) for k, v in cell_dirs.items()}))
    return path


def add_gds_row(lib, parent, placed, cell_gds: dict, origin=(0.0, 0.0)):
    """Place cells (from their own GDS files) in a gdstk parent cell; each cell is read once per lib."""
    import gdstk
    h = load().row_height
    have = {c.name: c for c in lib.cells}
    for p in placed:
        if p.cell not in have:
            src = gdstk.read_gds(str(cell_gds[p.cell]))
            for c in src.cells:
                if c.name not in have:
                    lib.add(c)
                    have[c.name] = c
        rotation, reflect = {"N": (0, False), "FS": (0, True), "S": (3.141592653589793, False),
                             "FN": (3.141592653589793, True)}[p.orient]
        x = origin[0] + p.x + (p.width if p.orient in ("FN", "S") else 0)
        y = origin[1] + p.y + (h if p.orient in ("FS", "S") else 0)
        parent.add(gdstk.Reference(have[p.cell], (x, y), rotation=rotation, x_reflection=reflect))
