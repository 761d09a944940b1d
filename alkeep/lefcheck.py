"""LEF abstract against layout: every PIN RECT must lie on same-layer paint of that pin's net.

The layout side is the cell's GDS. Nets are traced over li1, mcon, met1, via, met2, and from
li1 through licon to the taps (tap diffusion, 65/44) into the n-well or p-well they sit in, so
a tap cell's well is one net with the rail it is tied to. Diffusion and poly are not traced
(source and drain share one diffusion shape in the GDS). A net is named by the labels on it.
The p-well is no mask layer: Magic's GDS holds only its pin marker (122/16) clipped to the
cell box, so with the .mag given the p-well paint comes from the .mag's `<< pwell >>` rects.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .errors import AlkeepError, SourceError
from .rules import GRID

# LEF layer -> (GDS paint, GDS label) layers, as Magic writes sky130A
LAYERS = {
    "li1": ((67, 20), (67, 5)),
    "met1": ((68, 20), (68, 5)),
    "met2": ((69, 20), (69, 5)),
    "nwell": ((64, 20), (64, 5)),
    "pwell": ((122, 16), (64, 59)),
}
TAP, LICON, MCON, VIA1 = (65, 44), (66, 44), (67, 44), (68, 44)
BOUNDARY = (235, 4)


@dataclass
class LefPin:
    name: str
    rects: list = field(default_factory=list)   # (layer, x1, y1, x2, y2, line) um


@dataclass
class LefMacro:
    name: str
    size: tuple = (0.0, 0.0)
    pins: dict = field(default_factory=dict)


def parse_lef(path) -> dict[str, LefMacro]:
    """MACRO, SIZE, PIN, LAYER and RECT statements of a cell LEF (no POLYGON, no OBS check)."""
    path = Path(path)
    macros, macro, pin, layer = {}, None, None, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        key = words[0]
        if key == "MACRO":
            macro = macros.setdefault(words[1], LefMacro(words[1]))
        elif key == "SIZE" and macro:
            macro.size = (float(words[1]), float(words[3]))
        elif key == "PIN" and macro:
            pin = macro.pins.setdefault(words[1], LefPin(words[1]))
        elif key == "OBS":
            pin = None
        elif key == "END" and pin and len(words) > 1 and words[1] == pin.name:
            pin = None
        elif key == "LAYER":
            layer = words[1]
        elif key == "RECT" and pin:
            if layer not in LAYERS:
                raise SourceError(path, number, f"pin {pin.name}: layer {layer} is not checked")
            try:
                x1, y1, x2, y2 = (float(w) for w in words[-4:])
            except ValueError:
                raise SourceError(path, number, f"unreadable RECT: {line.strip()}")
            pin.rects.append((layer, x1, y1, x2, y2, number))
        elif key == "POLYGON" and pin:
            raise SourceError(path, number, "POLYGON pin shapes are not supported")
    if not macros:
        raise SourceError(path, 1, "no MACRO")
    return macros


class _Nets:
    """Conductor polygons of one cell, joined into nets through contacts, with their labels."""

    def __init__(self, gds_path, cell: str, mag_path=None):
        ly = db.Layout()
        ly.read(str(gds_path))
        top = ly.cell(cell)
        if top is None:
            raise AlkeepError(f"{gds_path}: no cell {cell}")
        self.dbu = ly.dbu

        def region(ld):
            idx = ly.find_layer(*ld)
            return db.Region(top.begin_shapes_rec(idx)).merged() if idx is not None else db.Region()

        def texts(ld):
            idx = ly.find_layer(*ld)
            if idx is None:
                return []
            it = top.begin_shapes_rec(idx)
            out = []
            while not it.at_end():
                s = it.shape()
                if s.is_text():
                    p = it.trans() * s.text_pos
                    out.append((s.text_string, p))
                it.next()
            return out

        bound = region(BOUNDARY).bbox()
        self.boundary = None if bound.empty() else (bound.width() * self.dbu, bound.height() * self.dbu)
        # polygon ids: (layer name, index)
        self.polys = {name: list(region(paint).each()) for name, (paint, _) in LAYERS.items()}
        if mag_path is not None:
            self.polys["pwell"] = list(_mag_region(mag_path, "pwell", round(GRID / self.dbu)).each())
        self.polys["tap"] = list(region(TAP).each())
        self.parent = {}
        self._join_through(region(MCON), "li1", "met1")
        self._join_through(region(VIA1), "met1", "met2")
        self._join_through(region(LICON), "li1", "tap")
        for k, tap in enumerate(self.polys["tap"]):       # a tap sits in the well it contacts
            inside = [i for i, w in enumerate(self.polys["nwell"]) if db.Region(w).interacting(db.Region(tap)).count()]
            well = "nwell" if inside else "pwell"
            ids = inside or [i for i, w in enumerate(self.polys["pwell"]) if db.Region(w).interacting(db.Region(tap)).count()]
            for i in ids:
                self._union(("tap", k), (well, i))
        self.labels = {}                                   # root -> set of names
        for name, (_, label) in LAYERS.items():
            for text, point in texts(label):
                for i, poly in enumerate(self.polys[name]):
                    if poly.inside(point) or _on_edge(poly, point):
                        self.labels.setdefault(self._find((name, i)), set()).add(text)

    def _find(self, x):
        while self.parent.setdefault(x, x) != x:
            x = self.parent[x]
        return x

    def _union(self, a, b):
        self.parent[self._find(a)] = self._find(b)

    def _join_through(self, cuts: db.Region, lower: str, upper: str):
        for cut in cuts.each():
            c = db.Region(cut)
            hits = [(lower, i) for i, p in enumerate(self.polys[lower]) if db.Region(p).interacting(c).count()]
            hits += [(upper, i) for i, p in enumerate(self.polys[upper]) if db.Region(p).interacting(c).count()]
            for h in hits[1:]:
                self._union(hits[0], h)

    def paint_of(self, layer: str, net: str) -> db.Region:
        """Paint on `layer` of every net carrying label `net`."""
        out = db.Region()
        for i, poly in enumerate(self.polys[layer]):
            if net in self.labels.get(self._find((layer, i)), ()):
                out.insert(poly)
        return out


def _mag_region(mag_path, layer: str, scale: int) -> db.Region:
    """Merged `rect` lines of one paint section of a .mag (magscale 1 2: units of GRID um)."""
    text = Path(mag_path).read_text()
    if "magscale 1 2" not in text:
        raise AlkeepError(f"{mag_path}: expected 'magscale 1 2'")
    out, inside = db.Region(), False
    for line in text.splitlines():
        if line.startswith("<<"):
            inside = line.strip() == f"<< {layer} >>"
        elif inside and line.startswith("rect "):
            x1, y1, x2, y2 = (int(v) * scale for v in line.split()[1:5])
            out.insert(db.Box(x1, y1, x2, y2))
    return out.merged()


def _on_edge(poly, point) -> bool:
    return any(e.contains(point) for e in poly.each_edge())


SIZE_TOL = 1e-6   # um: a LEF SIZE equals the layout boundary to within rounding


def size_matches(size, boundary) -> bool:
    """A LEF SIZE (w, h) against the layout boundary (w, h), each within SIZE_TOL."""
    return len(size) == len(boundary) and all(abs(a - b) <= SIZE_TOL for a, b in zip(size, boundary))


def check_lef_pins(lef_path, gds_path, cell: str | None = None, mag_path=None) -> list[str]:
    """Problems with a cell's LEF against its GDS (and .mag, for the p-well); empty means every
    pin rect lies on its net's paint and SIZE equals the layout boundary."""
    lef_path = Path(lef_path)
    macros = parse_lef(lef_path)
    if cell is None:
        if len(macros) != 1:
            raise AlkeepError(f"{lef_path}: {len(macros)} macros, name the cell to check")
        cell = next(iter(macros))
    if cell not in macros:
        raise AlkeepError(f"{lef_path}: no MACRO {cell}")
    macro = macros[cell]
    nets = _Nets(gds_path, cell, mag_path)
    problems = []
    if nets.boundary and not size_matches(macro.size, nets.boundary):
        problems.append(f"{lef_path}: SIZE {macro.size} differs from the layout boundary {nets.boundary}")
    if not macro.pins:
        problems.append(f"{lef_path}: MACRO {cell} has no pins")
    scale = 1 / nets.dbu
    for pin in macro.pins.values():
        if not pin.rects:
            problems.append(f"{lef_path}: pin {pin.name} has no RECT")
        for layer, x1, y1, x2, y2, line in pin.rects:
            box = db.Region(db.Box(*(round(v * scale) for v in (x1, y1, x2, y2))))
            uncovered = box - nets.paint_of(layer, pin.name)
            if not uncovered.is_empty():
                area = uncovered.area() / scale ** 2
                problems.append(f"{lef_path}:{line}: pin {pin.name} RECT {layer} {x1} {y1} {x2} {y2} "
                                f"is not on {layer} paint of net {pin.name} ({area:.4f} um2 off)")
    return problems


def shift_pin_rect(lef_text: str, pin: str, dx: float = 1.0, dy: float = 0.0) -> str:
    """The LEF with the first RECT of `pin` moved by (dx, dy) um (a damaged copy for tests)."""
    lines = lef_text.splitlines(keepends=True)
    in_pin = False
    for k, line in enumerate(lines):
        words = line.split()
        if words[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and words[:1] == ["RECT"]:
            x1, y1, x2, y2 = (float(w) for w in words[1:5])
            indent = re.match(r"\s*", line).group(0)
            lines[k] = f"{indent}RECT {x1 + dx:.3f} {y1 + dy:.3f} {x2 + dx:.3f} {y2 + dy:.3f} ;\n"
            return "".join(lines)
    raise AlkeepError(f"no RECT for pin {pin} in the LEF text")


def lef_cut_obs(lef_text: str, cell_name: str) -> dict:
    """{cut layer: set of (x1, y1, x2, y2)} in the OBS of cell_name's MACRO."""
    start = lef_text.index(f"MACRO {cell_name}\n")
    section = lef_text[start:lef_text.index(f"END {cell_name}\n", start)]
    out, layer, in_obs = {}, None, False
    for line in section.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "OBS":
            in_obs = True
        elif words[0] == "PIN":
            in_obs = False
        elif in_obs and words[0] == "LAYER":
            layer = words[1]
        elif in_obs and words[0] == "RECT" and layer:
            out.setdefault(layer, set()).add(tuple(round(float(v), 3) for v in words[1:5]))
    return out


def missing_cut_obs(lef_text: str, gds, cell_name: str) -> list[str]:
    """Every mcon and via1 cut of the cell's GDS must be an OBS rectangle of its cut layer in
    the LEF (a router then keeps its vias at cut spacing from the cell's own)."""
    from .views import cut_rects
    have = lef_cut_obs(lef_text, cell_name)
    problems = []
    for layer, rects in cut_rects(Path(gds), cell_name).items():
        missing = [r for r in rects if r not in have.get(layer, set())]
        if missing:
            problems.append(f"{cell_name}: {len(missing)} of {len(rects)} {layer} cuts not in the LEF OBS "
                            f"(first at {missing[0]})")
    return problems
