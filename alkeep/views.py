"""Views stage: Verilog model, CDL netlist, LEF abstract of each cell, and the site LEF."""
import re
from pathlib import Path

from .magic import run_magic
from .rules import load

LEF_CLASS = {"logic": "CORE", "switch": "CORE", "isolation": "CORE", "scl": "CORE", "bias": "CORE", "converter": "CORE", "retention": "CORE", "tie": "CORE TIEHIGH", "tap": "CORE WELLTAP", "fill": "CORE SPACER", "decap": "CORE SPACER"}


def verilog(cell) -> str:
    """Functional model; power pins under `ifdef USE_POWER_PINS`, as the kit's models do."""
    sig = ", ".join(cell.ports)
    with_power = ", ".join(cell.ports + cell.supplies)
    head = f"module {cell.name} (\n`ifdef USE_POWER_PINS\n    {with_power}\n`else\n    {sig}\n`endif\n);"
    lines = [f"// {cell.name}: {cell.description}", "`timescale 1ns/1ps", head]
    lines += [f"    input {p};" for p in cell.inputs] + [f"    output {p};" for p in cell.outputs]
    lines += ["`ifdef USE_POWER_PINS"] + [f"    inout {p};" for p in cell.supplies] + ["`endif"]
    if cell.model:     # a sequential cell's own statements
        lines += [f"    {l}" for l in cell.model.strip().splitlines()]
    else:
        lines += [f"    assign {out} = {expr};" for out, expr in cell.function.items()]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def cdl(cell, spice_text: str) -> str:
    """CDL of the Hdl21 schematic netlist: one card per line, *.PININFO with directions."""
    joined = re.sub(r"\n\+", " ", spice_text)
    out = []
    dirs = {**{p: "I" for p in cell.inputs}, **{p: "O" for p in cell.outputs}}
    for line in joined.splitlines():
        line = " ".join(line.replace("'", "").split())
        if not line or line.startswith("*"):
            continue
        out.append(line)
        if line.upper().startswith(".SUBCKT"):
            pins = line.split()[2:]
            out.append("*.PININFO " + " ".join(f"{p}:{dirs.get(p, 'B')}" for p in pins))
    return "\n".join(out) + "\n"


# Cut layers a router must keep its own vias away from (via.2, mcon spacing): Magic's LEF has
# no cut-layer OBS, so a router via could land within spacing of a cell's own cut.
CUT_LAYERS = {"mcon": (67, 44), "via": (68, 44)}   # LEF name -> GDS layer/datatype (sky130A)


def cut_rects(gds: Path, cell_name: str) -> dict:
    """{LEF cut layer: sorted [(x1, y1, x2, y2)] um} of every mcon and via1 cut in the cell's GDS."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell_name)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell_name}")
    out = {}
    for name, (ln, dt) in CUT_LAYERS.items():
        idx = layout.find_layer(ln, dt)
        rects = []
        if idx is not None:
            for poly in db.Region(top.begin_shapes_rec(idx)).each():
                b = poly.bbox()
                rects.append(tuple(round(v * layout.dbu, 3) for v in (b.left, b.bottom, b.right, b.top)))
        out[name] = sorted(set(rects))
    return out


def add_cut_obs(lef_text: str, cell_name: str, cuts: dict) -> str:
    """The LEF with the cuts as OBS rectangles of their cut layers in cell_name's MACRO."""
    lines = "".join(f"      LAYER {name} ;\n" + "".join(f"        RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;\n"
                                                        for x1, y1, x2, y2 in rects)
                    for name, rects in cuts.items() if rects)
    if not lines:
        return lef_text
    start = lef_text.index(f"MACRO {cell_name}\n")
    end = lef_text.index(f"END {cell_name}\n", start)
    section = lef_text[start:end]
    if "\n  OBS\n" in section:
        close = section.rindex("  END\n")
        section = section[:close] + lines + section[close:]
    else:
        section = section + "  OBS\n" + lines + "  END\n"
    return lef_text[:start] + section + lef_text[end:]


def lef(cell, mag: Path, outdir: Path) -> Path:
    """LEF abstract written by Magic from the layout (pins from port labels), with our SITE,
    and the cell's mcon and via1 cuts added as OBS (add_cut_obs; from the cell's GDS)."""
    r = load()
    site = r.template["site"]["name"]
    script = "\n".join([
        f"load {mag.stem}",
        f"property LEFclass {{{LEF_CLASS[cell.kind]}}}",
        f"property LEFsite {site}",
        "property LEFsymmetry {X Y}",
        f"lef write {outdir / cell.name}.lef"]) + "\n"
    run_magic(script, mag.parent, "lef")
    out = outdir / f"{cell.name}.lef"
    gds = mag.with_suffix(".gds")
    if gds.is_file():
        out.write_text(add_cut_obs(out.read_text(), cell.name, cut_rects(gds, cell.name)))
    return out


def site_lef() -> str:
    r = load()
    s = r.template["site"]
    return (f"VERSION 5.7 ;\nSITE {s['name']}\n  SYMMETRY Y ;\n  CLASS CORE ;\n"
            f"  SIZE {s['width']:.3f} BY {s['height']:.3f} ;\nEND {s['name']}\nEND LIBRARY\n")


VIEWS = Path(__file__).resolve().parent.parent / "views"


def library_lef(cells) -> str:
    """One LEF of every cell (Magic's MACRO sections, in name order) behind one header."""
    head = "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR \"/\" ;\n  BUSBITCHARS \"[]\" ;\n"
    macros = []
    for cell in sorted(cells, key=lambda c: c.name):
        text = cell.out(".lef").read_text()
        start, end = text.index("MACRO "), text.index("END LIBRARY")
        macros.append(text[start:end].rstrip() + "\n")
    return head + "".join(macros) + "END LIBRARY\n"


def library_verilog(cells) -> str:
    """views/alkeep.v: every cell's Verilog model, in name order (needs no build)."""
    return "".join(verilog(c) for c in sorted(cells, key=lambda c: c.name))


def write_library_views(cells, folder: Path = VIEWS) -> list:
    """views/alkeep.lef, views/alkeep_site.lef and views/alkeep.v (the committed small views)."""
    folder.mkdir(exist_ok=True)
    out = {folder / "alkeep.lef": library_lef(cells), folder / "alkeep_site.lef": site_lef(),
           folder / "alkeep.v": library_verilog(cells)}
    for path, text in out.items():
        path.write_text(text)
    return list(out)
