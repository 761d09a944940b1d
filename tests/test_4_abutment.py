"""Level 4: the abutment array keeps a pair only when the geometry around one of its junctions
is new (alkeep/abutment.py); a fault that only a neighbour shows is still caught."""
import shutil

import gdstk
import pytest

from alkeep import abutment, bench, cells, check
from alkeep.rules import load as load_rules

NAMES = ["inv", "cbuf", "fill_1", "fill_2", "fill_4", "tie"]


def _plant_li_stub(cell):
    """A legal li1 stub (0.23 x 0.68) on the cell's left edge, in its .mag and its GDS: alone and
    beside its own mirror it is clean; beside inv's output strap (0.145 away) it breaks li.3."""
    mag = cell.out(".mag")
    text = mag.read_text()
    mag.write_text(text.replace("<< end >>", "<< locali >>\nrect 0 272 46 408\n<< end >>"))
    lib = gdstk.read_gds(str(cell.out(".gds")))
    top = next(c for c in lib.cells if c.name == cell.name)
    top.add(gdstk.rectangle((0, 1.36), (0.23, 2.04), layer=67, datatype=20))
    lib.write_gds(str(cell.out(".gds")))


@pytest.fixture
def copies(tmp_path, monkeypatch):
    """The cell folders copied under tmp_path, built there."""
    shutil.copytree(cells.CELLS_DIR, tmp_path / "cells")
    monkeypatch.setattr(cells, "CELLS_DIR", tmp_path / "cells")
    for module in (cells, bench):
        monkeypatch.setattr(module, "BUILD", tmp_path / "build")
    monkeypatch.setattr(check, "SIGNOFF", tmp_path / "build" / "signoff")
    check.build_cell(cells.find("tap"))


def test_every_cell_stands_left_and_right(copies):
    for n in NAMES:
        check.build_cell(cells.find(n))
    subjects = [cells.find(n) for n in NAMES]
    kept, pairs = abutment.distinct_groups(subjects, cells.find("tap"))
    assert pairs == len(NAMES) ** 2
    assert {g[1][0] for g in kept} == set(NAMES) and {g[2][0] for g in kept} == set(NAMES)
    print(f"{len(kept)} of {pairs} pair groups kept")


def test_reach_is_the_widest_rule_and_more():
    assert abutment.reach() >= load_rules()["nwell.2a"]


def test_planted_edge_stub_is_caught_only_by_the_array(copies):
    """fill_2 with a li1 stub on its left edge: clean between taps, li.3 in the array (both
    engines), though the group that shows it would be dropped if its junction were not new."""
    for n in ("inv", "fill_2"):
        check.build_cell(cells.find(n))
    _plant_li_stub(cells.find("fill_2"))
    result = check.signoff([cells.find("inv"), cells.find("fill_2")], progress=print, jobs=2, array=True)
    fill = result["cells"]["fill_2"]
    assert fill.magic_drc == 0 and fill.klayout_drc == 0, fill.figures
    arr = result["array"]
    assert arr["magic_drc"] > 0 and arr["klayout_drc"] > 0, arr
    assert any("li" in r.lower() for r in arr["magic_rules"]), arr["magic_rules"]
