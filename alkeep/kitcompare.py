"""Guard against copying kit cells: XOR our cells' layout against sky130_fd_sc_hd's.

The kit GDS is read at run time from the PDK; nothing of it is stored in the repo.
Every comparison is flat per cell, in database units of 1 nm. Each cell is read with its
boundary's lower-left corner at the origin, but no comparison relies on where the copied
layers sit inside the boundary. Our cell is turned by each orientation that keeps rows
horizontal (R0, MY, MX, R180) and then moved onto the kit cell by one of these alignments:

- "boundary": lower-left corners of the boundaries (kit cells of our width only);
- "devices": lower-left corners of the diff+poly extents (the devices' own extent);
- "anchor": a translation under which every diff and poly polygon of the kit cell is
  found, exactly, among ours (a copy with extra shapes elsewhere in the cell).
"""
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .errors import AlkeepError
from .pdk import kit_cell_gds

# Drawing layers compared: (name, GDS layer, datatype).
LAYERS = (("diff", 65, 20), ("poly", 66, 20), ("li1", 67, 20), ("met1", 68, 20))
DEVICE_LAYERS = ("diff", "poly")
# Where a cell's boundary is drawn, in order of preference (prBoundary, the kit's 236/0, areaid.sc).
BOUNDARY_LAYERS = ((235, 4), (236, 0), (81, 4))
DBU = 0.001  # um per database unit used for every comparison
# Orientations about the origin that keep rows horizontal; a copy may be turned by any.
ORIENTATIONS = {"R0": db.Trans.R0, "MY": db.Trans.M90, "MX": db.Trans.M0, "R180": db.Trans.R180}


@dataclass
class FlatCell:
    name: str
    source: str
    width: int   # boundary size in DBU
    height: int
    layers: dict  # layer name -> merged Region, boundary lower-left at the origin
    _turned: dict = field(default_factory=dict, repr=False, compare=False)
    _windows: dict = field(default_factory=dict, repr=False, compare=False)

    def turned(self, orient):
        """The cell under an orientation (about the origin): a dict with its layers,
        boundary box, device (diff+poly) extent and device polygons by shape."""
        if orient not in self._turned:
            trans = db.Trans(ORIENTATIONS[orient])
            layers = {name: region.transformed(trans) for name, region in self.layers.items()}
            devices = db.Box()
            shapes = {}
            for name in DEVICE_LAYERS:
                devices += layers[name].bbox()
                for polygon in layers[name].each():
                    corner = polygon.bbox().p1
                    key = (name, hash(polygon.moved(-corner.x, -corner.y)))
                    shapes.setdefault(key, set()).add((corner.x, corner.y))
            self._turned[orient] = {"layers": layers, "box": db.Box(0, 0, self.width, self.height)
                                    .transformed(trans), "devices": devices, "shapes": shapes,
                                    "kinds": frozenset(shapes)}
        return self._turned[orient]

    def window(self, name):
        """Where a layer of this (kit) cell is compared: diff and poly over the devices'
        extent, li1 and met1 over the cell's footprint (boundary and shapes: rails overhang)."""
        if not self._windows:
            footprint = db.Box(0, 0, self.width, self.height)
            for region in self.layers.values():
                footprint += region.bbox()
            devices = self.turned("R0")["devices"]
            self._windows.update({n: devices if n in DEVICE_LAYERS and not devices.empty()
                                  else footprint for n in self.layers})
        return self._windows[name]


@dataclass
class Twin:
    """One of our cells whose compared layers equal a kit cell's exactly, up to a move."""
    ours: str
    kit: str
    orientation: str
    at: tuple = (0.0, 0.0)  # the kit boundary's lower-left corner in our cell (um)


@dataclass
class Near:
    """Our cell against a kit cell, at the alignment that differs least on diff+poly.

    xor_um2 counts those of our polygons (whole, merged) that overlap the kit cell as
    placed (`at`, um): its devices' extent for diff and poly, its footprint for li1 and
    met1. Shapes elsewhere in our cell do not hide a copy."""
    ours: str
    kit: str
    orientation: str
    xor_um2: dict = field(default_factory=dict)  # layer name -> XOR area in um^2
    at: tuple = (0.0, 0.0)  # the kit boundary's lower-left corner in our cell (um)
    align: str = "boundary"  # boundary, devices or anchor (see the module text)

    @property
    def total_um2(self):
        return sum(self.xor_um2.values())

    @property
    def device_um2(self):
        return sum(self.xor_um2[name] for name in DEVICE_LAYERS)


def _boundary(layout, cell):
    for layer, datatype in BOUNDARY_LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            box = cell.bbox_per_layer(index)
            if not box.empty():
                return box
    return cell.bbox()


def read_cells(gds_path, names=None) -> list:
    """Flat, origin-aligned regions of the top cells (or of `names`) in a GDS file."""
    path = Path(gds_path)
    if not path.is_file():
        raise AlkeepError(f"{path}: GDS file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise AlkeepError(f"{path}: cannot read GDS ({str(exc).splitlines()[0]})") from None
    scale = db.ICplxTrans(layout.dbu / DBU)
    for name in names or ():
        if layout.cell(name) is None:
            raise AlkeepError(f"{path}: has no cell named '{name}'")
    cells = [layout.cell(n) for n in names] if names else list(layout.top_cells())
    out = []
    for cell in cells:
        box = scale * _boundary(layout, cell)
        if box.empty():
            continue
        shift = db.ICplxTrans(db.Trans(-box.left, -box.bottom)) * scale
        layers = {}
        for name, layer, datatype in LAYERS:
            index = layout.find_layer(layer, datatype)
            region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
            layers[name] = region.transformed(shift).merged()
        out.append(FlatCell(cell.name, str(path), box.width(), box.height(), layers))
    return out


_kit_cache = {}


def kit_cells(kit_gds=None) -> list:
    """Every cell of the kit library (read once per process)."""
    path = str(kit_gds or kit_cell_gds())
    if path not in _kit_cache:
        _kit_cache[path] = read_cells(path)
    return _kit_cache[path]


def _ours(our_gds_paths):
    cells = []
    for path in our_gds_paths:
        cells += read_cells(path)
    return cells


def _at(kit, orient, move):
    """Lower-left corner (um) in our cell of the kit boundary placed by `move` after `orient`."""
    back = (db.Trans(move) * db.Trans(ORIENTATIONS[orient])).inverted()
    corner = db.Box(0, 0, kit.width, kit.height).transformed(back).p1
    return (round(corner.x * DBU, 3), round(corner.y * DBU, 3))


def _anchor_moves(turned, kit):
    """Moves (kit minus ours) under which every diff/poly polygon of `kit` is one of ours."""
    kit_turned = kit.turned("R0")
    wanted, have = kit_turned["shapes"], turned["shapes"]
    if not wanted or not kit_turned["kinds"] <= turned["kinds"] or any(
            len(have[k]) < len(spots) for k, spots in wanted.items()):
        return []
    key = min(wanted, key=lambda k: len(have[k]))
    kx, ky = next(iter(wanted[key]))
    moves = []
    for ox, oy in have[key]:
        dx, dy = kx - ox, ky - oy
        if all((x - dx, y - dy) in have[k] for k, spots in wanted.items() for x, y in spots):
            moves.append(db.Vector(dx, dy))
    return moves


def _xor_areas(turned, kit, move, names, bound=None):
    """XOR area (um^2) per layer of the kit cell and those of our polygons (turned) that
    overlap its window. Compared in our frame: the kit cell is moved back instead.
    None once the sum exceeds `bound` (the placement cannot be the nearest)."""
    areas = {}
    for name in names:
        ours = turned["layers"][name]
        window = kit.window(name).moved(-move)
        if not ours.bbox().inside(window):
            ours = ours.overlapping(db.Region(window))
        areas[name] = (ours ^ kit.layers[name].moved(-move)).area() * DBU * DBU
        if bound is not None and sum(areas.values()) > bound:
            return None
    return areas


def _candidates(ours, kit):
    """(orientation, move, align) placements of our cell onto a kit cell worth comparing."""
    kit_turned, mine = kit.turned("R0"), ours.turned("R0")
    kit_devices = kit_turned["devices"]
    same_width = ours.width == kit.width
    if kit_devices.empty() or mine["devices"].empty():
        if not same_width:
            return []
        # nothing to align on: boundaries, as placed in a row (up-down flips only when
        # rails land on rails)
        orients = ORIENTATIONS if ours.height == kit.height else ("R0", "MY")
        return [(o, db.Vector(-ours.turned(o)["box"].left, -ours.turned(o)["box"].bottom),
                 "boundary") for o in orients]
    # the extent's size and the number of distinct polygons do not change when turned
    by_devices = same_width or (kit_devices.width(), kit_devices.height()) == (
        mine["devices"].width(), mine["devices"].height())
    by_anchor = len(kit_turned["kinds"]) <= len(mine["kinds"])
    out = []
    for orient in ORIENTATIONS if by_devices or by_anchor else ():
        turned = ours.turned(orient)
        if by_devices:
            out.append((orient, kit_devices.p1 - turned["devices"].p1, "devices"))
        if by_anchor:
            out += [(orient, move, "anchor") for move in _anchor_moves(turned, kit)]
    return out


def _nearest_pair(ours, kit):
    """The placement of `ours` on `kit` with the least diff+poly XOR (then least in all)."""
    tied, least, seen = [], None, set()
    for orient, move, align in _candidates(ours, kit):
        if (orient, move.x, move.y) in seen:
            continue
        seen.add((orient, move.x, move.y))
        areas = _xor_areas(ours.turned(orient), kit, move, DEVICE_LAYERS, least)
        if areas is None:
            continue
        if least is None or sum(areas.values()) < least:
            tied, least = [], sum(areas.values())
        tied.append((orient, move, align, areas))
    best = None
    for orient, move, align, areas in tied:  # li1 and met1 only for the nearest placements
        areas.update(_xor_areas(ours.turned(orient), kit, move, ("li1", "met1")))
        near = Near(ours.name, kit.name, orient, areas, _at(kit, orient, move), align)
        if best is None or near.total_um2 < best.total_um2:
            best = near
    return best


def _key(regions, anchor):
    """A move-free summary of a cell's layers, to pick out possible twins cheaply."""
    return tuple((r.count(), r.area(), r.bbox().moved(-anchor.x, -anchor.y) if not r.is_empty()
                  else None) for r in regions)


def _anchor(turned):
    """Where a cell is pinned for the twin check: its devices, else all its shapes."""
    box = turned["devices"]
    if box.empty():
        for region in turned["layers"].values():
            box += region.bbox()
    return None if box.empty() else box.p1


def kit_twins(our_gds_paths, kit_gds=None) -> list:
    """Twins: our cells whose every compared layer equals a kit cell's, up to a move.

    Boundaries do not count: a kit cell copied whole into a taller or wider cell, at any
    offset, in any orientation that keeps rows horizontal, is a twin."""
    by_key = {}
    for cell in kit_cells(kit_gds):
        turned = cell.turned("R0")
        anchor = _anchor(turned)
        if anchor is not None:
            key = _key([turned["layers"][name] for name, _, _ in LAYERS], anchor)
            by_key.setdefault(key, []).append((cell, anchor))
    twins = []
    for ours in _ours(our_gds_paths):
        for orient in ORIENTATIONS:
            turned = ours.turned(orient)
            anchor = _anchor(turned)
            if anchor is None:
                continue
            key = _key([turned["layers"][name] for name, _, _ in LAYERS], anchor)
            for other, kit_anchor in by_key.get(key, []):
                move = kit_anchor - anchor
                if all((turned["layers"][name].moved(move) ^ other.layers[name]).is_empty()
                       for name, _, _ in LAYERS):
                    twins.append(Twin(ours.name, other.name, orient, _at(other, orient, move)))
    return twins


def kit_nearest(our_gds_paths, kit_gds=None, keep=3) -> dict:
    """Our cell -> its `keep` (None: all) nearest kit cells, least diff+poly XOR first.

    Compared: every kit cell of the same width (so the list is never empty for a cell of
    a kit width), every kit cell whose device extent has the size of ours, and every kit
    cell whose diff and poly polygons all appear among ours at one move. Heights may
    differ (our 4.08 um row against the kit's 2.72 um): a kit cell's geometry pasted
    anywhere into a taller cell shows diff+poly XOR 0."""
    kit = kit_cells(kit_gds)
    out = {}
    for ours in _ours(our_gds_paths):
        found = [near for near in (_nearest_pair(ours, other) for other in kit) if near]
        out[ours.name] = sorted(found, key=lambda n: (n.device_um2, n.total_um2))[:keep]
    return out


def main(argv=None):
    """Print twins and nearest kit cells for the given GDS files, with timings."""
    import sys
    paths = (argv if argv is not None else sys.argv[1:])
    start = time.monotonic()
    kit = kit_cells()
    print(f"read {len(kit)} kit cells in {time.monotonic() - start:.2f} s")
    start = time.monotonic()
    twins = kit_twins(paths)
    print(f"twins: {twins or 'none'} ({time.monotonic() - start:.2f} s)")
    start = time.monotonic()
    nearest = kit_nearest(paths)
    for name, found in nearest.items():
        for near in found:
            areas = " ".join(f"{k}={v:.3f}" for k, v in near.xor_um2.items())
            print(f"{name} ~ {near.kit} [{near.orientation} at {near.at} by {near.align}]: "
                  f"XOR um2 {areas}")
        if not found:
            print(f"{name}: no kit cell to compare")
    print(f"nearest: {time.monotonic() - start:.2f} s")
    return 1 if twins else 0


if __name__ == "__main__":
    raise SystemExit(main())
