"""No cell of ours copies a sky130_fd_sc_hd cell; copies planted in tmp are caught.

Every cell is built fresh into tmp from its stick source. The damaged inputs are made
at run time from the kit GDS, only inside the test's tmp folder."""
import time

import klayout.db as db
import pytest

from alkeep import cells, layout
from alkeep.errors import AlkeepError
from alkeep.kitcompare import LAYERS, kit_cells, kit_nearest, kit_twins
from alkeep.pdk import kit_cell_gds

KIT_CELL = "sky130_fd_sc_hd__nand2_1"
DEVICE_LAYERS = ("diff", "poly")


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


def plant(tmp_path, name, trans=db.Trans(), height=None, extra_met1=None):
    """A GDS holding KIT_CELL's compared layers, flattened, under another name.

    trans is applied about the boundary; height (um) redraws the boundary taller,
    bottom edge kept; extra_met1 adds one met1 box (um)."""
    kit = db.Layout()
    kit.read(str(kit_cell_gds()))
    src = kit.cell(KIT_CELL)
    box = src.bbox_per_layer(kit.find_layer(236, 0))
    out = db.Layout()
    out.dbu = kit.dbu
    top = out.create_cell(name)
    to_origin = db.Trans(-box.left, -box.bottom)
    for _, layer, datatype in LAYERS:
        region = db.Region(src.begin_shapes_rec(kit.find_layer(layer, datatype))).transformed(to_origin)
        top.shapes(out.layer(layer, datatype)).insert(region.transformed(trans))
    h = box.height() if height is None else round(height / out.dbu)
    top.shapes(out.layer(235, 4)).insert(db.Box(0, 0, box.width(), h))
    if extra_met1:
        top.shapes(out.layer(68, 20)).insert(db.DBox(*extra_met1).to_itype(out.dbu))
    path = tmp_path / f"{name}.gds"
    out.write(str(path))
    return path, box.width()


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
    """Heights differ, so also compare by width: a logic cell's diff+poly must differ from
    every same-width kit cell (fill/tap/decap may legitimately have none or only taps)."""
    paths, kinds = our_gds
    start = time.monotonic()
    nearest = kit_nearest(paths, keep=None)
    print(f"[time] width compare {time.monotonic() - start:.2f} s")
    for name, found in nearest.items():
        for near in found[:1]:
            print(name, near.kit, near.orientation, {k: round(v, 3) for k, v in near.xor_um2.items()})
        if kinds[name] in ("logic", "tie"):
            assert found, f"{name}: no kit cell of its width: the width compare is vacuous"
            for near in found:
                assert sum(near.xor_um2[k] for k in DEVICE_LAYERS) > 0, near


def test_planted_copy_is_a_twin(tmp_path):
    path, _ = plant(tmp_path, "my_nand")
    assert any(t.ours == "my_nand" and t.kit == KIT_CELL and t.orientation == "R0"
               for t in kit_twins([path]))


def test_planted_mirror_is_a_twin(tmp_path):
    kit = db.Layout()
    kit.read(str(kit_cell_gds()))
    width = kit.cell(KIT_CELL).bbox_per_layer(kit.find_layer(236, 0)).width()
    path, _ = plant(tmp_path, "my_nand_m", trans=db.Trans(db.Trans.M90, width, 0))
    assert any(t.ours == "my_nand_m" and t.kit == KIT_CELL and t.orientation == "MY"
               for t in kit_twins([path]))


def test_one_extra_box_is_not_a_twin(tmp_path):
    """The twin test is exact: a copy with one added met1 box is not reported."""
    path, _ = plant(tmp_path, "my_nand_x", extra_met1=(0.1, 1.2, 0.4, 1.5))
    assert not any(t.ours == "my_nand_x" and t.kit == KIT_CELL for t in kit_twins([path]))


def test_copy_in_taller_cell_is_caught_by_width_compare(tmp_path):
    path, _ = plant(tmp_path, "my_tall_nand", height=4.08)
    assert kit_twins([path]) == []  # sizes differ: the twin check alone cannot see it
    near = kit_nearest([path], keep=None)["my_tall_nand"]
    copied = [n for n in near if n.kit == KIT_CELL and n.orientation == "R0"]
    assert copied and all(v == 0 for v in copied[0].xor_um2.values())
    assert sum(copied[0].xor_um2[k] for k in DEVICE_LAYERS) == 0  # the logic-cell check fails on it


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
