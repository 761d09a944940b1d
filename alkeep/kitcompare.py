"""Guard against copying kit cells: XOR our cells' layout against sky130_fd_sc_hd's.

The kit GDS is read at run time from the PDK; nothing of it is stored in the repo.
Every comparison is flat per cell, in database units of 1 nm, with both cells moved so
that their boundary's lower-left corner is the origin.
"""
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .errors import AlkeepError
from .pdk import kit_cell_gds

# Drawing layers compared: (name, GDS layer, datatype).
LAYERS = (("diff", 65, 20), ("poly", 66, 20), ("li1", 67, 20), ("met1", 68, 20))
# Where a cell's boundary is drawn, in order of preference (prBoundary, the kit's 236/0, areaid.sc).
BOUNDARY_LAYERS = ((235, 4), (236, 0), (81, 4))
DBU = 0.001  # um per database unit used for every comparison


@dataclass
class FlatCell:
    name: str
    source: str
    width: int   # boundary size in DBU
    height: int
    layers: dict  # layer name -> merged Region, boundary lower-left at the origin


@dataclass
class Twin:
    """One of our cells whose compared layers equal a kit cell's exactly."""
    ours: str
    kit: str
    orientation: str


@dataclass
class Near:
    """Our cell against a kit cell of the same width, bottom (VGND) edges aligned."""
    ours: str
    kit: str
    orientation: str
    xor_um2: dict = field(default_factory=dict)  # layer name -> XOR area in um^2

    @property
    def total_um2(self):
        return sum(self.xor_um2.values())


def _orientations(width, height, same_height):
    """Name -> ICplxTrans mapping a cell with boundary (0,0;width,height) onto the same box."""
    out = {"R0": db.ICplxTrans(),
           "MY": db.ICplxTrans(db.Trans(db.Trans.M90, width, 0))}  # left-right mirror
    if same_height:  # up-down flips only make sense when rails land on rails
        out["MX"] = db.ICplxTrans(db.Trans(db.Trans.M0, 0, height))
        out["R180"] = db.ICplxTrans(db.Trans(db.Trans.R180, width, height))
    return out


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


def _xor_areas(ours, kit, trans):
    return {name: (ours.layers[name].transformed(trans) ^ kit.layers[name]).area() * DBU * DBU
            for name, _, _ in LAYERS}


def _is_twin(ours, kit, trans):
    return all((ours.layers[name].transformed(trans) ^ kit.layers[name]).is_empty()
               for name, _, _ in LAYERS)


def _ours(our_gds_paths):
    cells = []
    for path in our_gds_paths:
        cells += read_cells(path)
    return cells


def kit_twins(our_gds_paths, kit_gds=None) -> list:
    """Twins: (our cell, kit cell, orientation) where every compared layer's XOR is empty.

    Only kit cells of the same boundary width and height are compared, as drawn and
    under each mirror/rotation that maps the boundary onto itself."""
    kit = kit_cells(kit_gds)
    by_size = {}
    for cell in kit:
        by_size.setdefault((cell.width, cell.height), []).append(cell)
    twins = []
    for ours in _ours(our_gds_paths):
        for other in by_size.get((ours.width, ours.height), []):
            for orient, trans in _orientations(ours.width, ours.height, True).items():
                if _is_twin(ours, other, trans):
                    twins.append(Twin(ours.name, other.name, orient))
    return twins


def kit_nearest(our_gds_paths, kit_gds=None, keep=3) -> dict:
    """Our cell -> its `keep` (None: all) nearest kit cells of the same width, bottom edges aligned.

    Works when heights differ (our 4.08 um row against the kit's 2.72 um), so the twin
    check is not vacuous: a kit cell's geometry pasted into a taller cell shows a small XOR."""
    kit = kit_cells(kit_gds)
    by_width = {}
    for cell in kit:
        by_width.setdefault(cell.width, []).append(cell)
    out = {}
    for ours in _ours(our_gds_paths):
        found = []
        for other in by_width.get(ours.width, []):
            same_height = other.height == ours.height
            best = None
            for orient, trans in _orientations(ours.width, ours.height, same_height).items():
                near = Near(ours.name, other.name, orient, _xor_areas(ours, other, trans))
                if best is None or near.total_um2 < best.total_um2:
                    best = near
            found.append(best)
        out[ours.name] = sorted(found, key=lambda n: n.total_um2)[:keep]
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
            print(f"{name} ~ {near.kit} [{near.orientation}]: XOR um2 {areas}")
        if not found:
            print(f"{name}: no kit cell of the same width")
    print(f"nearest: {time.monotonic() - start:.2f} s")
    return 1 if twins else 0


if __name__ == "__main__":
    raise SystemExit(main())
