"""Batch PNG pictures of layouts with KLayout's LayoutView, coloured by the kit's layer properties."""
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from .errors import AlkeepError
from .pdk import pdk_root

LYP = "libs.tech/klayout/tech/sky130A.lyp"
# Layers hidden by default: they cover the cell and hide the drawing (areaid, boundary fills).
HIDDEN = {(81, 4), (81, 23), (236, 0)}


def kit_layer_properties():
    """The kit's KLayout layer properties file, or None when the kit has none."""
    try:
        path = pdk_root() / LYP
    except AlkeepError:
        return None
    return path if path.is_file() else None


def render_png(gds_path, top_cell, png_path, width_px=1200, annotate=None, hide=HIDDEN,
               annotation_color="#d00000"):
    """Draw top_cell of gds_path into png_path, width_px wide (height kept to scale).

    annotate: list of dicts in um, each one of
      {"line": (x1, y1, x2, y2), "text": "..."}   a line, with an optional label
      {"rect": (x1, y1, x2, y2), "text": "..."}   an outlined box (keep-out zone, rail ...)
      {"text": "...", "at": (x, y)}               a text alone
    Annotations are drawn in annotation_color (KLayout has one ruler colour per view).
    Returns png_path."""
    gds_path, png_path = Path(gds_path), Path(png_path)
    if not gds_path.is_file():
        raise AlkeepError(f"{gds_path}: GDS file not found")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("ruler-color", annotation_color)
    index = view.load_layout(str(gds_path), False)
    layout = view.cellview(index).layout()
    cell = layout.cell(top_cell)
    if cell is None:
        raise AlkeepError(f"{gds_path}: has no cell '{top_cell}'")
    view.cellview(index).cell = cell
    lyp = kit_layer_properties()
    if lyp:
        view.load_layer_props(str(lyp), True)  # True: also show layers the file does not list
    else:
        view.add_missing_layers()
    for node in _layer_nodes(view):
        if (node.source_layer, node.source_datatype) in hide:
            node.visible = False
    view.max_hier()
    for item in annotate or []:
        view.insert_annotation(_annotation(item))
    box = cell.dbbox()
    margin = 0.05 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height_px = max(1, round(width_px * box.height() / box.width()))
    png_path.parent.mkdir(parents=True, exist_ok=True)
    view.zoom_box(box)
    view.save_image_with_options(str(png_path), width_px, height_px, 0, 0, 0, box, False)
    return png_path


def _layer_nodes(view):
    it = view.begin_layers()
    while not it.at_end():
        yield it.current()
        it.next()


def _annotation(item):
    ant = lay.Annotation()
    ant.fmt = item.get("text", "")
    ant.style = lay.Annotation.StyleLine
    ant.outline = lay.Annotation.OutlineDiag
    if "line" in item:
        x1, y1, x2, y2 = item["line"]
    elif "rect" in item:
        x1, y1, x2, y2 = item["rect"]
        ant.outline = lay.Annotation.OutlineBox
    elif "at" in item:
        x1, y1 = x2, y2 = item["at"]
    else:
        raise AlkeepError(f"annotation needs 'line', 'rect' or 'at': {item}")
    ant.p1, ant.p2 = db.DPoint(x1, y1), db.DPoint(x2, y2)
    ant.fmt_x = ant.fmt_y = ""
    return ant


def template_picture(png_path, cell_names=("tap", "inv", "cbuf", "tie", "decap", "fill_2", "tap")):
    """docs/template.png: a real row of built cells, with the row above mirrored about VPWR,
    annotated from the template data (split line, rails, met2 rails, keep-outs)."""
    import gdstk

    from . import cells, placement
    from .check import _width
    from .rules import load
    r = load()
    t = r.template
    chosen = [cells.find(n) for n in cell_names]
    seq = [(c.name, _width(c), False) for c in chosen]
    placed = placement.row(seq) + placement.row(list(reversed(seq)), y=r.row_height, orient="FS")
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    top = lib.new_cell("template_row")
    placement.add_gds_row(lib, top, placed, {c.name: c.out(".gds") for c in chosen})
    gds = Path(png_path).with_suffix(".gds")
    if not str(gds).startswith(str(cells.BUILD)):
        gds = cells.BUILD / "render" / "template_row.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(gds))
    width = sum(w for _, w, _ in seq)
    h = r.row_height
    notes = [{"line": (0, t["nwell_bottom"], width, t["nwell_bottom"]), "text": "n/p split (nwell edge) y=1.87"},
             {"line": (0, 2 * h - t["nwell_bottom"], width, 2 * h - t["nwell_bottom"]), "text": "split, mirrored row"}]
    for name, rail in t["met2_rails"].items():
        notes.append({"text": f"{name} met2 {rail['width']}", "at": (width + 0.1, rail["y"])})
    notes += [{"text": "VGND met1 0.48", "at": (width + 0.1, 0)}, {"text": "VPWR (shared)", "at": (width + 0.1, h)},
              {"text": "VGND", "at": (width + 0.1, 2 * h)}]
    k = t["edge_keepout"]["diff"]
    first = _width(chosen[0])
    notes.append({"rect": (first + k, k, first + _width(chosen[1]) - k, h - k), "text": "diff keep-out"})
    return render_png(gds, "template_row", png_path, width_px=1600, annotate=notes)
