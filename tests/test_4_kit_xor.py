"""No cell of ours copies a sky130_fd_sc_hd cell; copies planted in tmp are caught.

Every cell is built fresh into tmp from its stick source. The damaged inputs are made
at run time from the kit GDS, only inside the test's tmp folder."""
import functools
import time

import klayout.db as db
import pytest

from alkeep import cells, layout
from alkeep.errors import AlkeepError
from alkeep.kitcompare import LAYERS, ORIENTATIONS, kit_cells, kit_nearest, kit_twins
from alkeep.pdk import kit_cell_gds

KIT_CELL = "sky130_fd_sc_hd__nand2_1"
OTHER_KIT_CELL = "sky130_fd_sc_hd__a21oi_1"
DEVICE_LAYERS = ("diff", "poly")
TRACK = 340   # nm: one of our horizontal tracks
SITE = 460    # nm: one placement site
ROW = 4080    # nm: our row height
GRID = 5      # nm: the manufacturing grid


@pytest.fixture(scope="module")
def our_gds(tmp_path_factory):
    root = tmp_path_factory.mktemp("cells")
    paths, kinds = [], {}
    for name in cells.names():
        cell = cells.find(name)
        layout.write_cell(cell.stick_source(), cell.ports, cell.directions(), root / name)
        paths.append(root / name / f"{name}.gds")
        kinds[name] = cell.kind
    return paths, kinds


@functools.lru_cache(maxsize=1)
def _kit_layout():
    kit = db.Layout()
    kit.read(str(kit_cell_gds()))
    return kit


def kit_size(kit_cell=KIT_CELL):
    """(width, height) in nm of a kit cell's boundary (236/0)."""
    kit = _kit_layout()
    box = kit.cell(kit_cell).bbox_per_layer(kit.find_layer(236, 0))
    return box.width(), box.height()


def plant(tmp_path, name, trans=db.Trans(), height=None, extra_met1=None, kit_cell=KIT_CELL,
          width=None, extra=(), nudge=None, drop=None):
    """A GDS holding a kit cell's compared layers, flattened, under another name.

    trans is applied about the boundary's lower-left corner; height (um) redraws the
    boundary taller and width (nm) wider, lower-left corner kept; extra_met1 adds one met1
    box (um); extra adds (layer name, db.Box in nm) shapes; nudge (dx, dy in nm) moves
    the first diff polygon only; drop (layer name, db.Box) cuts that box out of a layer."""
    kit = _kit_layout()
    src = kit.cell(kit_cell)
    box = src.bbox_per_layer(kit.find_layer(236, 0))
    out = db.Layout()
    out.dbu = kit.dbu
    top = out.create_cell(name)
    to_origin = db.Trans(-box.left, -box.bottom)
    for lname, layer, datatype in LAYERS:
        region = db.Region(src.begin_shapes_rec(kit.find_layer(layer, datatype))).transformed(to_origin)
        if nudge and lname == "diff":
            first, *rest = region.merged().each()
            region = db.Region(rest) + db.Region(first).moved(*nudge)
        if drop and lname == drop[0]:
            region -= db.Region(drop[1])
        region += db.Region([b for n, b in extra if n == lname])
        top.shapes(out.layer(layer, datatype)).insert(region.transformed(trans))
    h = box.height() if height is None else round(height / out.dbu)
    top.shapes(out.layer(235, 4)).insert(db.Box(0, 0, width or box.width(), h))
    if extra_met1:
        top.shapes(out.layer(68, 20)).insert(db.DBox(*extra_met1).to_itype(out.dbu))
    path = tmp_path / f"{name}.gds"
    out.write(str(path))
    return path, box.width()


def device_copies(found):
    """The entries of one cell's kit_nearest list whose diff and poly equal the kit cell's
    (the criterion test_no_logic_cell_shares_kit_devices applies to every logic cell)."""
    return [near for near in found if sum(near.xor_um2[k] for k in DEVICE_LAYERS) == 0]


def test_no_cell_is_a_kit_twin(our_gds):
    paths, _ = our_gds
    start = time.monotonic()
    kit_cells()
    read = time.monotonic() - start
    start = time.monotonic()
    twins = kit_twins(paths)
    print(f"[time] kit read {read:.2f} s, twins of {len(paths)} cells {time.monotonic() - start:.2f} s")
    assert twins == []


def test_no_logic_cell_shares_kit_devices(our_gds):
    """Also compare by devices: a logic cell's diff+poly, wherever they sit in the cell,
    must differ from every kit cell's (fill/tap/decap may legitimately have none or only
    taps). Kit cells of the same width are always compared, so the list is never empty."""
    paths, kinds = our_gds
    start = time.monotonic()
    nearest = kit_nearest(paths, keep=None)
    print(f"[time] device compare {time.monotonic() - start:.2f} s")
    for name, found in nearest.items():
        for near in found[:1]:
            print(name, near.kit, near.orientation, near.at, near.align,
                  {k: round(v, 3) for k, v in near.xor_um2.items()})
        if kinds[name] in ("logic", "tie"):
            assert found, f"{name}: no kit cell of its width: the width compare is vacuous"
            assert device_copies(found) == [], name


def test_planted_copy_is_a_twin(tmp_path):
    path, _ = plant(tmp_path, "my_nand")
    assert any(t.ours == "my_nand" and t.kit == KIT_CELL and t.orientation == "R0"
               for t in kit_twins([path]))


def test_planted_mirror_is_a_twin(tmp_path):
    width, _ = kit_size()
    path, _ = plant(tmp_path, "my_nand_m", trans=db.Trans(db.Trans.M90, width, 0))
    assert any(t.ours == "my_nand_m" and t.kit == KIT_CELL and t.orientation == "MY"
               for t in kit_twins([path]))


def test_one_extra_box_is_not_a_twin(tmp_path):
    """The twin test is exact: a copy with one added met1 box is not reported."""
    path, _ = plant(tmp_path, "my_nand_x", extra_met1=(0.1, 1.2, 0.4, 1.5))
    assert not any(t.ours == "my_nand_x" and t.kit == KIT_CELL for t in kit_twins([path]))


def test_copy_in_taller_cell_is_caught(tmp_path):
    path, _ = plant(tmp_path, "my_tall_nand", height=4.08)
    assert [(t.kit, t.orientation, t.at) for t in kit_twins([path])] == [(KIT_CELL, "R0", (0, 0))]
    near = kit_nearest([path], keep=None)["my_tall_nand"]
    copied = [n for n in near if n.kit == KIT_CELL and n.orientation == "R0"]
    assert copied and all(v == 0 for v in copied[0].xor_um2.values())
    assert device_copies(near)  # the logic-cell check fails on it


# (name, kit cell, orientation about the origin, where the kit boundary's lower-left corner
#  lands in our cell in nm, our boundary's extra width in nm). Heights: our row, 4.08 um.
MOVED = [
    ("up", KIT_CELL, "R0", (0, 2 * TRACK), 0),  # the case of issue 17
    ("right", KIT_CELL, "R0", (SITE, 0), SITE),
    ("both", KIT_CELL, "R0", (SITE + 3 * GRID, TRACK + 7 * GRID), 2 * SITE),
    ("mirror_up", KIT_CELL, "MY", (0, 2 * TRACK), 0),
    ("flip_right", KIT_CELL, "MX", (SITE, 3 * TRACK), SITE),
    ("r180", KIT_CELL, "R180", (2 * GRID, TRACK), SITE),
    ("other_up_right", OTHER_KIT_CELL, "R0", (SITE, TRACK), SITE),
    ("other_mirror", OTHER_KIT_CELL, "MY", (SITE, 2 * TRACK), SITE),
]


def moved_trans(kit_cell, orient, at):
    """The transformation placing a kit cell (boundary at the origin) turned by orient with
    its boundary's lower-left corner at `at` (nm)."""
    width, height = kit_size(kit_cell)
    turned = db.Box(0, 0, width, height).transformed(db.Trans(ORIENTATIONS[orient]))
    return db.Trans(at[0] - turned.left, at[1] - turned.bottom) * db.Trans(ORIENTATIONS[orient])


@pytest.mark.parametrize("case, kit_cell, orient, at, wider", MOVED, ids=[m[0] for m in MOVED])
def test_moved_copy_is_caught(tmp_path, case, kit_cell, orient, at, wider):
    """A kit cell copied whole into one of our rows, moved inside the boundary and maybe
    turned, is a twin and shows diff+poly XOR 0 (before issue 17 only copies at the
    boundary's corner were seen)."""
    width, _ = kit_size(kit_cell)
    name = f"copy_{case}"
    path, _ = plant(tmp_path, name, trans=moved_trans(kit_cell, orient, at), height=ROW * 1e-3,
                    kit_cell=kit_cell, width=width + wider)
    twins = [(t.kit, t.orientation, t.at) for t in kit_twins([path])]
    assert (kit_cell, orient, (round(at[0] * 1e-3, 3), round(at[1] * 1e-3, 3))) in twins
    found = kit_nearest([path], keep=3)[name]
    assert found[0].kit == kit_cell and found[0].orientation == orient
    assert found[0].xor_um2 == {"diff": 0, "poly": 0, "li1": 0, "met1": 0}
    assert kit_cell in [n.kit for n in device_copies(found)]


def test_copy_with_li1_changed_shares_devices(tmp_path):
    """Not a twin (li1 differs), but its devices are the kit cell's: caught by diff+poly."""
    path, _ = plant(tmp_path, "my_nand_li", trans=db.Trans(SITE, 2 * TRACK), height=4.08,
                    width=kit_size()[0] + SITE, drop=("li1", db.Box(500, 200, 1400, 900)))
    assert kit_twins([path]) == []
    found = kit_nearest([path], keep=None)["my_nand_li"]
    copies = device_copies(found)
    assert [(n.kit, n.orientation, n.at) for n in copies] == [(KIT_CELL, "R0", (0.46, 0.68))]
    assert copies[0].xor_um2["li1"] > 0


def test_copy_with_extra_shapes_shares_devices(tmp_path):
    """A mirrored, moved copy with unrelated diff, poly and met1 shapes beside it: the
    devices' extent is no longer the kit cell's, the polygons still are."""
    width, _ = kit_size()
    extra = [("diff", db.Box(width + 300, 300, width + 800, 900)),
             ("poly", db.Box(width + 475, 150, width + 625, 3500)),
             ("diff", db.Box(200, 3500, 1000, 3800)),
             ("met1", db.Box(0, 3600, 2 * width, 3900))]
    trans = moved_trans(KIT_CELL, "MY", (0, 2 * TRACK))
    path, _ = plant(tmp_path, "my_nand_plus", trans=trans, height=4.08, width=2 * width,
                    extra=[(n, b.transformed(trans.inverted())) for n, b in extra])
    assert kit_twins([path]) == []
    found = kit_nearest([path], keep=None)["my_nand_plus"]
    assert [(n.kit, n.orientation, n.at, n.align) for n in device_copies(found)] == [
        (KIT_CELL, "MY", (0, 0.68), "anchor")]


@pytest.mark.parametrize("nudge", [(GRID, 0), (0, -GRID)], ids=["right", "down"])
def test_near_miss_is_not_a_copy(tmp_path, nudge):
    """Damaged the other way: one diff polygon one grid step off. Not a twin, and no
    alignment makes its diff+poly equal to a kit cell's (the check stays exact)."""
    path, _ = plant(tmp_path, "my_nand_off", trans=db.Trans(0, 2 * TRACK), height=4.08,
                    nudge=nudge)
    assert kit_twins([path]) == []
    found = kit_nearest([path], keep=None)["my_nand_off"]
    assert device_copies(found) == []
    own = next(n for n in found if n.kit == KIT_CELL)
    assert 0 < own.xor_um2["diff"] < 0.02 and own.xor_um2["poly"] == 0


def test_missing_gds_is_an_error(tmp_path):
    with pytest.raises(AlkeepError, match="not found"):
        kit_twins([tmp_path / "none.gds"])


def legible(png):
    """Layers drawn: several colours, mostly not background, not all black."""
    from PIL import Image
    image = Image.open(png).convert("RGB")
    pixels = image.width * image.height
    colours = image.getcolors(maxcolors=1 << 20)
    share = {c: n / pixels for n, c in colours}
    return len(colours) >= 8 and share.get((255, 255, 255), 0) < 0.8 and share.get((0, 0, 0), 0) < 0.05


def test_render_shows_layers(our_gds, tmp_path):
    from alkeep.render import render_png
    inv = next(p for p in our_gds[0] if p.stem == "inv")
    png = render_png(inv, "inv", tmp_path / "inv.png", width_px=400,
                     annotate=[{"line": (0, 1.87, 1.38, 1.87), "text": "n/p split"},
                               {"rect": (0, -0.24, 1.38, 0.24), "text": "VGND"}])
    assert legible(png)
    # damaged: every layer hidden gives a blank picture, which the check must reject
    blank = render_png(inv, "inv", tmp_path / "blank.png", width_px=400,
                       hide={(layer, dt) for layer in range(256) for dt in range(256)})
    assert not legible(blank)
    with pytest.raises(AlkeepError, match="no cell"):
        render_png(inv, "nosuch", tmp_path / "x.png")
