"""Layout stage: a parsed stick file plus the template data -> rectangles -> Magic .mag and GDS.

All dimensions come from rules/sky130_template.yaml (alkeep.rules); none are written here.
"""
import shutil
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .errors import AlkeepError, SourceError
from .magic import run_magic
from .rules import Rules, load, snap

SUPPLY_PORTS = (  # name, stick layer of its label, LEF use
    ("VPWR", "met1", "power"),
    ("VGND", "met1", "ground"),
    ("KAPWR", "met2", "power"),
    ("VBN", "met2", "power"),     # a bias, not a supply; USE POWER lets pdngen treat its rail as special
    ("VPB", "nwell", "power"),
    ("VNB", "pwell", "ground"),
)


@dataclass
class Rect:
    layer: str           # stick layer key (see magic_types in the rules file)
    x1: float
    y1: float
    x2: float
    y2: float
    line: int = 0        # stick-file line that drew it (0: the template)

    def __post_init__(self):
        self.x1, self.y1, self.x2, self.y2 = (snap(v) for v in (self.x1, self.y1, self.x2, self.y2))


@dataclass
class Label:
    name: str
    rect: Rect
    use: str = "signal"
    direction: str = "inout"


@dataclass
class Geometry:
    name: str
    width: float
    height: float
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)   # in port order


def geometry(stick, ports, directions=None, rules: Rules = None) -> Geometry:
    """Rectangles and port labels of a cell: template first, then the stick items."""
    r = rules or load()
    width = snap(stick.width * r.site_width)
    geo = Geometry(stick.name, width, r.row_height)
    _template(geo, r, stick.rowwell)
    diffs = stick.of("diff")
    for item in stick.items:
        draw = _DRAW.get(item.kind)
        if draw:
            first = len(geo.rects)
            draw(geo, item, r, stick, diffs)
            for rect in geo.rects[first:]:
                rect.line = item.line
    for item in stick.of("island"):   # a port's name would join the island to it in extraction
        if item.args["net"].upper() in {p.upper() for p in ports} | {"VPWR", "VGND", "KAPWR", "VBN", "VPB", "VNB"}:
            raise SourceError(stick.path, item.line, f"island label '{item.args['net']}' is a port name: "
                              "name the well net on its own (e.g. well_y) so a cut tie shows in LVS")
    _pins(geo, stick, ports, directions or {}, r)
    _check_keepout(geo, stick, r)
    return geo


# --- template ---------------------------------------------------------------

def _template(geo, r, rowwell="full"):
    """Rails, met2 rails, wells. rowwell: full (n-well from nwell_bottom up), top (a strip of
    nwell.1 under VPWR: keeps the row's n-well whole over a cell of islands), none."""
    t, w, h = r.template, geo.width, geo.height
    half = t["rail_width"] / 2
    li_half = t["li_rail_width"] / 2
    for y in (0.0, h):
        geo.rects.append(Rect("met1", 0, y - half, w, y + half))
        geo.rects.append(Rect("li", 0, y - li_half, w, y + li_half))
        _mcons_along(geo, r, y)
    well_bottom = {"full": t["nwell_bottom"], "top": h - r["nwell.1"], "none": h}[rowwell]
    top_of_pwell = well_bottom
    if rowwell != "none":
        geo.rects.append(Rect("nwell", 0, well_bottom, w, h + t["nwell_top_overhang"]))
    geo.rects.append(Rect("pwell", 0, -t["pwell_bottom_overhang"], w, top_of_pwell))
    supplies = {
        "VPWR": Rect("met1", 0, h - half, w, h + half),
        "VGND": Rect("met1", 0, -half, w, half),
        "VPB": Rect("nwell", 0, well_bottom, w, h),
        "VNB": Rect("pwell", 0, 0, w, t["nwell_bottom"] if rowwell == "full" else t["pwell_bottom_overhang"]),
    }
    for name, rail in t["met2_rails"].items():
        rect = Rect("met2", 0, rail["y"] - rail["width"] / 2, w, rail["y"] + rail["width"] / 2)
        geo.rects.append(rect)
        supplies[name] = rect
    geo.supply_labels = [Label(n, supplies[n], use) for n, _, use in SUPPLY_PORTS
                         if n != "VPB" or rowwell != "none"]   # no row well: no VPB net


def _mcons_along(geo, r, y):
    """An mcon at every site centre stitches the li1 rail to the met1 rail."""
    half = r["ct.1"] / 2
    n_cols = round(geo.width / r.column_pitch)
    for c in range(1, n_cols, 2):
        x = r.x(c)
        geo.rects.append(Rect("mcon", x - half, y - half, x + half, y + half))


# --- stick items --------------------------------------------------------------

def _diff(geo, item, r, stick, diffs):
    ext = r["licon.1"] / 2 + r["licon.5a"]
    layer = {"n": "ndiff", "p": "pdiff", "ntap": "ntap", "ptap": "ptap"}[item.args["type"]]
    c1, c2 = item.span
    t1, t2 = item.tracks
    if layer in ("ndiff", "pdiff") and r.y(t2) - r.y(t1) < r["difftap.2"] - 1e-9:
        raise SourceError(stick.path, item.line,
                          f"diff is {r.y(t2) - r.y(t1):.3f} um wide, below difftap.2 ({r['difftap.2']})")
    geo.rects.append(Rect(layer, r.x(c1) - ext, r.y(t1), r.x(c2) + ext, r.y(t2)))


def _path_rects(geo, layer, points, width, r, flush=False):
    """A Manhattan path, squared over its corners; poly paths end flush at their end points."""
    half = width / 2
    last = len(points) - 2 if flush else len(points)
    for k, ((c1, t1), (c2, t2)) in enumerate(zip(points, points[1:])):
        first = k > 0 or not flush
        (xa, ca), (xb, cb) = sorted([(r.x(c1), first), (r.x(c2), k < last)])
        (ya, da), (yb, db) = sorted([(r.y(t1), first), (r.y(t2), k < last)])
        if xa == xb:   # vertical: full width across, extend only at inner joints
            geo.rects.append(Rect(layer, xa - half, ya - half * da, xb + half, yb + half * db))
        else:
            geo.rects.append(Rect(layer, xa - half * ca, ya - half, xb + half * cb, yb + half))


def _poly(geo, item, r, stick, diffs):
    _path_rects(geo, "poly", item.points, item.args.get("w", r["poly.1a"]), r, flush=True)
    # A p gate on an hvt strip becomes pfet_01v8_hvt: mark the crossing.
    for d in diffs:
        if d.args.get("hvt"):
            geo.rects.extend(_hvt_gates(geo, d, r))


def _hvt_gates(geo, d, r):
    ext = r["licon.1"] / 2 + r["licon.5a"]
    dx1, dx2 = r.x(d.span[0]) - ext, r.x(d.span[1]) + ext
    dy1, dy2 = r.y(d.tracks[0]), r.y(d.tracks[1])
    out = []
    for p in [x for x in geo.rects if x.layer == "poly"]:
        x1, x2 = max(p.x1, dx1), min(p.x2, dx2)
        y1, y2 = max(p.y1, dy1), min(p.y2, dy2)
        if x1 < x2 and y1 < y2:
            out.append(Rect("pfet_hvt", x1, y1, x2, y2))
    return out


def _pcon(geo, item, r, stick, diffs):
    (c, t), = item.points
    x, y = r.x(c), r.y(t)
    half = r["licon.1"] / 2
    geo.rects.append(Rect("poly", x - half - r["licon.8"], y - half - r["licon.8a"],
                          x + half + r["licon.8"], y + half + r["licon.8a"]))
    geo.rects.append(Rect("poly_contact", x - half, y - half, x + half, y + half))
    geo.rects.append(_li_pad(x, y, r))


def _li_pad(x, y, r):
    half, cap = r["li.1"] / 2, r["licon.1"] / 2 + r["li.5"]
    return Rect("li", x - half, y - cap, x + half, y + cap)


def _dcon(geo, item, r, stick, diffs):
    (c, _), = item.points
    t1, t2 = item.span
    x = r.x(c)
    kind = _diff_under(stick, item, c, t1, t2, diffs, r)
    layer = {"n": "ndiff_contact", "p": "pdiff_contact",
             "ntap": "ntap_contact", "ptap": "ptap_contact"}[kind]
    half = r["licon.1"] / 2
    pitch = r["licon.1"] + r["licon.2"]
    n = int(round((r.y(t2) - r.y(t1)) / pitch)) + 1
    for k in range(n):
        y = r.y(t1) + k * pitch
        geo.rects.append(Rect(layer, x - half, y - half, x + half, y + half))
    cap = half + r["li.5"]
    geo.rects.append(Rect("li", x - r["li.1"] / 2, r.y(t1) - cap, x + r["li.1"] / 2, r.y(t2) + cap))


def _diff_under(stick, item, c, t1, t2, diffs, r):
    for d in diffs:
        if d.span[0] <= c <= d.span[1] and d.tracks[0] <= t1 and t2 <= d.tracks[1]:
            return d.args["type"]
    raise SourceError(stick.path, item.line, f"dcon {c} {t1}:{t2} does not lie on a diff strip")


def _li(geo, item, r, stick, diffs):
    _path_rects(geo, "li", item.points, item.args.get("w", r["li.1"]), r)


def _mcon(geo, item, r, stick, diffs):
    (c, t), = item.points
    x, y = r.x(c), r.y(t)
    half = r["ct.1"] / 2
    geo.rects.append(Rect("mcon", x - half, y - half, x + half, y + half))
    geo.rects.append(_li_pad(x, y, r))
    mx = half + r["met1.4"]
    my = max(half + r["met1.5"], r["met1.6"] / (2 * mx) / 2)
    my = snap(my + 0.0049)  # round up to the grid so the pad meets met1.6
    geo.rects.append(Rect("met1", x - mx, y - my, x + mx, y + my))


def _via1(geo, item, r, stick, diffs):
    (c, t), = item.points
    x, y = r.x(c), r.y(t)
    half = r["via.1a"] / 2
    drawn = half + r["via.4a"]   # Magic draws via1 as its minimum met1 landing; the cut is generated
    geo.rects.append(Rect("via1", x - drawn, y - drawn, x + drawn, y + drawn))
    geo.rects.append(Rect("met1", x - half - r["via.4a"], y - half - r["via.5a"],
                          x + half + r["via.4a"], y + half + r["via.5a"]))
    geo.rects.append(Rect("met2", x - half - r["met2.4"], y - half - r["met2.5"],
                          x + half + r["met2.4"], y + half + r["met2.5"]))


def _metal(layer, cut, enclosure):
    """Metal paths default to the width of a via pad (cut + 2 * enclosure) so they merge with pads."""
    def draw(geo, item, r, stick, diffs):
        _path_rects(geo, layer, item.points, item.args.get("w", r[cut] + 2 * r[enclosure]), r)
    return draw


def _rect(geo, item, r, stick, diffs):
    """A filled block of li/met1/met2 over a grid range, grown by half the layer's min width."""
    layer, rule = {"li": ("li", "li.1"), "m1": ("met1", "met1.1"), "m2": ("met2", "met2.1")}[item.args["layer"]]
    half = r[rule] / 2
    (c1, c2), (t1, t2) = item.span, item.tracks
    geo.rects.append(Rect(layer, r.x(c1) - half, r.y(t1) - half, r.x(c2) + half, r.y(t2) + half))


def _island(geo, item, r, stick, diffs):
    """An n-well island from column C1 to C2; `fit`: from its lowest to its highest diffusion
    (those within the columns) grown by the nwell enclosure of each (difftap.8 pdiff,
    difftap.10 n-tap), the tallest island a `rowwell top` cell can hold on the grid."""
    c1, c2 = item.span
    if item.args.get("fit"):
        ext = r["licon.1"] / 2 + r["licon.5a"]
        enclosure = {"p": r["difftap.8"], "ntap": r["difftap.10"]}
        inside = [d for d in diffs if r.x(c1) <= r.x(d.span[0]) - ext and r.x(d.span[1]) + ext <= r.x(c2)]
        wrong = [d for d in inside if d.args["type"] not in enclosure]
        if not inside or wrong:
            raise SourceError(stick.path, item.line, "island fit: needs pdiff or n-tap inside, and nothing else"
                              + (f" (line {wrong[0].line} is {wrong[0].args['type']})" if wrong else ""))
        y1 = min(r.y(d.tracks[0]) - enclosure[d.args["type"]] for d in inside)
        y2 = max(r.y(d.tracks[1]) + enclosure[d.args["type"]] for d in inside)
        rect = Rect("nwell", r.x(c1), y1, r.x(c2), y2)
    else:
        rect = Rect("nwell", r.x(c1), r.y(item.tracks[0]), r.x(c2), r.y(item.tracks[1]))
    geo.rects.append(rect)
    geo.island_labels = getattr(geo, "island_labels", []) + [Label(item.args["net"], rect)]


def _well(geo, item, r, stick, diffs):
    """A piece of the row n-well (VPB, joined by overlap) over columns C1..C2, from the top edge
    down to the n-taps under it less their enclosure (difftap.10): room for an in-cell n-tap
    under a `rowwell top` strip, whose 0.84 leaves no grid position for one. `full`: down to
    the template's nwell_bottom, the row well as `rowwell full` draws it, over the columns of a
    cell's VPB pfets beside its islands (it holds no tap: the row's taps tie it). _check_islands
    holds it to the row well and nwell.2a from the islands."""
    c1, c2 = item.span
    x1, x2 = r.x(c1), r.x(c2)
    if item.args.get("full"):
        geo.rects.append(Rect("nwell", x1, r.template["nwell_bottom"], x2,
                              geo.height + r.template["nwell_top_overhang"]))
        return
    ext = r["licon.1"] / 2 + r["licon.5a"]
    taps = [d for d in diffs if d.args["type"] == "ntap"
            and r.x(d.span[0]) - ext < x2 and r.x(d.span[1]) + ext > x1]
    if not taps:
        raise SourceError(stick.path, item.line, f"well {c1}:{c2} holds no n-tap")
    bottom = min(r.y(d.tracks[0]) for d in taps) - r["difftap.10"]
    geo.rects.append(Rect("nwell", x1, bottom, x2, geo.height + r.template["nwell_top_overhang"]))


_DRAW = {
    "diff": _diff, "well": _well, "poly": _poly, "pcon": _pcon, "dcon": _dcon, "li": _li,
    "mcon": _mcon, "via1": _via1, "m1": _metal("met1", "ct.1", "met1.4"), "m2": _metal("met2", "via.1a", "met2.4"),
    "rect": _rect, "island": _island,
}


def _pins(geo, stick, ports, directions, r):
    pins = {p.args["name"]: p for p in stick.of("pin")}
    for name in pins:
        if name not in ports:
            raise SourceError(stick.path, pins[name].line, f"pin '{name}' is not a port of the cell ({', '.join(ports) or 'none'})")
    for name in ports:
        if name not in pins:
            raise SourceError(stick.path, 1, f"port '{name}' has no pin line")
        item = pins[name]
        (c, t), = item.points
        x, y = r.x(c), r.y(t)
        layer = {"li": "li", "m1": "met1", "m2": "met2"}[item.args["layer"]]
        half = r["li.1"] / 2 if layer == "li" else r["met1.1"] / 2
        rect = Rect(layer, x - half, y - half, x + half, y + half)
        if not any(_covers(s, rect) for s in geo.rects if s.layer == layer):
            raise SourceError(stick.path, item.line, f"pin '{name}' at {c},{t} is not on {layer} paint")
        geo.labels.append(Label(name, rect, "signal", directions.get(name, "inout")))
    geo.labels.extend(geo.supply_labels)


def _covers(outer, inner):
    return outer.x1 <= inner.x1 and outer.y1 <= inner.y1 and outer.x2 >= inner.x2 and outer.y2 >= inner.y2


def _check_islands(geo, stick, r):
    """n-well islands (own potential) keep nwell.2a from the neighbours' row wells and each other."""
    t, sep = r.template, r["nwell.2a"]
    island_lines = {i.line for i in stick.of("island")}
    well_lines = {i.line for i in stick.of("well")}
    islands = [x for x in geo.rects if x.layer == "nwell" and x.line in island_lines]
    pieces = [x for x in geo.rects if x.layer == "nwell" and x.line in well_lines]
    for piece in pieces:   # a piece of the row well (from the top edge down): a row well to join, nwell.1 wide
        if stick.rowwell == "none":
            raise SourceError(stick.path, piece.line, "well needs a row well to join (rowwell none has none)")
        if min(piece.x2 - piece.x1, piece.y2 - piece.y1) < r["nwell.1"] - 1e-9:
            raise SourceError(stick.path, piece.line, f"well narrower than nwell.1 ({r['nwell.1']})")
        for isl in islands:   # Magic measures the corner gap as max(dx, dy): keep it Manhattan-safe
            dx = max(isl.x1 - piece.x2, piece.x1 - isl.x2, 0)
            dy = max(isl.y1 - piece.y2, piece.y1 - isl.y2, 0)
            if max(dx, dy) < sep - 1e-9:
                raise SourceError(stick.path, piece.line, f"well closer than {sep} um to the island of line {isl.line} (nwell.2a)")
    for isl in islands:
        if stick.rowwell == "full":
            limit, where = t["nwell_bottom"] - sep, "own row well"
        elif stick.rowwell == "top":
            limit, where = geo.height - r["nwell.1"] - sep, "own row-well strip"
        else:
            limit, where = geo.height - t["nwell_top_overhang"] - sep, "mirrored row above"
        if isl.y2 > limit + 1e-9:
            raise SourceError(stick.path, isl.line, f"island top {isl.y2} above {limit:.2f} ({where}, nwell.2a)")
        if isl.y1 < sep / 2 - 1e-9:   # the row below is mirrored about VGND: its islands face ours
            raise SourceError(stick.path, isl.line, f"island bottom {isl.y1} below {sep / 2:.3f} "
                              "(islands of the mirrored row below, nwell.2a)")
        if isl.x1 < sep - 1e-9 or isl.x2 > geo.width - sep + 1e-9:
            raise SourceError(stick.path, isl.line, f"island within {sep} um of the left/right edge (nwell.2a)")
    for a in islands:
        for b in islands:
            if a is not b and a.line < b.line:
                dx = max(b.x1 - a.x2, a.x1 - b.x2, 0)
                dy = max(b.y1 - a.y2, a.y1 - b.y2, 0)
                if (dx * dx + dy * dy) ** 0.5 < sep - 1e-9:
                    raise SourceError(stick.path, b.line, f"island closer than {sep} um to the island of line {a.line} (nwell.2a)")


def _check_keepout(geo, stick, r):
    """Shapes that would make an abutment illegal are rejected before Magic sees them."""
    _check_islands(geo, stick, r)
    keep = r.template["edge_keepout"]
    by_layer = {"ndiff": "diff", "pdiff": "diff", "ntap": "diff", "ptap": "diff", "poly": "poly",
                "pfet_hvt": "hvt_gate"}
    for rect in geo.rects:
        k = by_layer.get(rect.layer)
        if not k:
            continue
        d = keep[k]
        if rect.x1 < d - 1e-9 or rect.x2 > geo.width - d + 1e-9 or rect.y1 < d - 1e-9 or rect.y2 > geo.height - d + 1e-9:
            raise SourceError(stick.path, rect.line or 1, f"{rect.layer} at ({rect.x1},{rect.y1})-({rect.x2},{rect.y2}) "
                                             f"is within {d} um of the cell edge (edge_keepout.{k})")


# --- Magic ------------------------------------------------------------------------

def magic_tcl(geo: Geometry, r: Rules = None) -> str:
    """Magic Tcl that paints the cell, makes its ports, and writes .mag and GDS."""
    r = r or load()
    lines = ["drc off", "snap internal", "units microns" , f"cellname rename (UNNAMED) {geo.name}"]
    for rect in geo.rects:
        lines.append(f"box values {_um(rect)}")
        lines.append(f"paint {r.layer(rect.layer)}")
    for label in getattr(geo, "island_labels", []):
        lines += [f"box values {_um(label.rect)}", f"label {label.name} c {r.layer(label.rect.layer)}"]
    for index, label in enumerate(geo.labels, 1):
        lines += [f"box values {_um(label.rect)}",
                  f"label {label.name} c {r.layer(label.rect.layer)}",
                  f"port make {index}",
                  f"port use {label.use}",
                  f"port class {label.direction}"]
    lines += [f"box values 0um 0um {geo.width}um {geo.height}um", "property FIXED_BBOX [box values]",
              f"save {geo.name}", f"gds write {geo.name}.gds"]
    return "\n".join(lines) + "\n"


def _um(rect):
    return " ".join(f"{v}um" for v in (rect.x1, rect.y1, rect.x2, rect.y2))


def write_cell(stick, ports, directions, outdir: Path) -> Path:
    """Write <name>.mag and <name>.gds into outdir, all or nothing."""
    geo = geometry(stick, ports, directions)
    outdir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=outdir.parent, prefix=f".{stick.name}.") as tmp:
        tmp = Path(tmp)
        run_magic(magic_tcl(geo), tmp, "layout")
        for suffix in (".mag", ".gds"):
            if not (tmp / f"{stick.name}{suffix}").is_file():
                raise AlkeepError(f"magic wrote no {stick.name}{suffix} for {stick.path}")
        for suffix in (".mag", ".gds"):
            shutil.move(tmp / f"{stick.name}{suffix}", outdir / f"{stick.name}{suffix}")
    return outdir / f"{stick.name}.mag"
