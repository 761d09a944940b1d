"""The abutment array of the library, without repeats.

The full array places every ordered pair (a, b) of cells as a group between taps: `t a b b' a' t`
(b' and a' mirrored in X), or, when a and b together are wider than LU.2/LU.3 allow between
taps, `t a b t b b' t b' a' t`. A DRC fault that involves two cells lies within the reach of the
widest spacing rule of the junction between them. Two groups whose geometry within that reach
of every junction is the same (layer by layer, after merging) therefore show the same faults,
and only the first is kept. Each cell's inside is checked by its between-taps layout; each cell
still stands in the kept array at least once on the left (a) and once on the right (b), so every
cell also meets the mirrored rows above and below.
"""
from functools import lru_cache

import klayout.db as db

from . import placement
from .rules import load as load_rules


def reach() -> float:
    """Geometry within this of a junction decides every fault across it (rules file)."""
    r = load_rules()
    return r.template["abutment_reach"] * r["nwell.2a"]


def cell_width(cell) -> float:
    return round(cell.stick_source().width * load_rules().site_width, 4)


class Geometry:
    """Each cell's flattened GDS shapes per layer, in database units, for both X orientations."""

    def __init__(self, cells_by_name: dict):
        self.cells = cells_by_name
        self.dbu = 0.001
        self._keys = {}

    @lru_cache(maxsize=None)
    def regions(self, name: str, flipped: bool) -> dict:
        cell = self.cells[name]
        src = db.Layout()
        src.read(str(cell.out(".gds")))
        top = src.cell(name) or src.top_cell()
        scale = src.dbu / self.dbu
        width = round(cell_width(cell) / self.dbu)
        out = {}
        for li in src.layer_indexes():
            info = src.get_info(li)
            region = db.Region(top.begin_shapes_rec(li)).transformed(db.ICplxTrans(scale))
            if flipped:   # mirror in x about the cell's box
                region = region.transformed(db.Trans(db.Trans.M90, width, 0))
            if not region.is_empty():
                out[(info.layer, info.datatype)] = region.merged()
        return out

    def junction_key(self, placed: list, index: int) -> tuple:
        """The merged geometry within reach of the junction before placed[index], relative to it."""
        dbu = self.dbu
        xj = round(placed[index].x / dbu)
        r = round(reach() / dbu)
        near = tuple((p.cell, p.orient, round(p.x / dbu) - xj) for p in placed
                     if round((p.x + p.width) / dbu) > xj - r and round(p.x / dbu) < xj + r)
        if near not in self._keys:
            self._keys[near] = self._key(near, r)
        return self._keys[near]

    def _key(self, near: tuple, r: int) -> tuple:
        window = db.Box(-r, -10**9, r, 10**9)
        layers = {}
        for cell, orient, x0 in near:
            for layer, region in self.regions(cell, orient in ("FN", "S")).items():
                layers.setdefault(layer, db.Region()).insert(region.moved(x0, 0))
        key = []
        for layer in sorted(layers):
            clipped = (layers[layer] & db.Region(window)).merged()
            key.append((layer, tuple(sorted(str(poly) for poly in clipped.each()))))
        return tuple(key)


def pair_groups(subjects, tap) -> list:
    """Every ordered pair's group, as [(name, width, mirrored)] from tap to tap."""
    t = (tap.name, cell_width(tap), False)
    lu = min(load_rules()["LU.2"], load_rules()["LU.3"])
    groups = []
    for a in subjects:
        for b in subjects:
            A, B = (a.name, cell_width(a), False), (b.name, cell_width(b), False)
            A_, B_ = (a.name, cell_width(a), True), (b.name, cell_width(b), True)
            if cell_width(a) + cell_width(b) <= lu:
                groups.append((a.name, b.name, [t, A, B, B_, A_, t]))
            else:      # wide cells: each adjacency between its own taps (LU.2/LU.3)
                groups.append((a.name, b.name, [t, A, B, t, B, B_, t, B_, A_, t]))
    return groups


def distinct_groups(subjects, tap, geometry: Geometry | None = None) -> tuple[list, int]:
    """The groups to check (in pair order) and how many pairs they stand for."""
    geometry = geometry or Geometry({c.name: c for c in [tap, *subjects]})
    seen, as_left, as_right, kept = set(), set(), set(), []
    groups = pair_groups(subjects, tap)
    for a, b, group in groups:
        placed = placement.row(group)
        keys = [geometry.junction_key(placed, k) for k in range(1, len(placed))]
        new = [k for k in keys if k not in seen]
        if new or a not in as_left or b not in as_right:
            seen.update(keys)
            as_left.add(a)
            as_right.add(b)
            kept.append(group)
    return kept, len(groups)


def array_rows(groups) -> list:
    """The groups in one row (neighbouring groups share their tap), and rows above and below
    mirrored in Y, shifted by half, so that cells also meet other cells across the rails."""
    seq = []
    for g in groups:
        seq += g[1:] if seq else g
    h = load_rules().row_height
    t = groups[0][0]
    shifted = seq[len(seq) // 2:] + seq[:len(seq) // 2]
    shifted = ([t] if shifted[0] != t else []) + shifted + ([t] if shifted[-1] != t else [])
    return (placement.row(seq) + placement.row(shifted, y=h, orient="FS")
            + placement.row(list(reversed(seq)), y=-h, orient="FS"))


def array_blocks(groups, max_width: float) -> list[list]:
    """The groups in blocks of rows at most `max_width` long (a long row makes one huge merged
    li1/met1 rail polygon, on which the kit deck's space checks take tens of minutes)."""
    blocks, current, width = [], [], 0.0
    for g in groups:
        w = sum(c[1] for c in g[1:])
        if current and width + w > max_width:
            blocks.append(array_rows(current))
            current, width = [], 0.0
        current.append(g)
        width += w
    if current:
        blocks.append(array_rows(current))
    return blocks
