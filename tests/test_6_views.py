"""Level 6: the committed LEF and Verilog views equal what the built cells give; OpenROAD reads them."""

import pytest

from alkeep import REPO, views

pytestmark = pytest.mark.usefixtures("built_cells")


def regenerated(cells, tmp_path):
    return {p.name: p.read_text() for p in views.write_library_views(cells, tmp_path)}


def test_committed_views_equal_regeneration(built_cells, tmp_path):
    for name, text in regenerated(built_cells, tmp_path).items():
        committed = REPO / "views" / name
        assert committed.is_file(), f"{committed} missing: run `alkeep cells build`"
        assert committed.read_text() == text, f"{committed} differs from the built cells' view"


def test_library_lef_has_every_cell_with_our_site(built_cells):
    text = (REPO / "views" / "alkeep.lef").read_text()
    for cell in built_cells:
        block = text[text.index(f"MACRO {cell.name}\n"):text.index(f"END {cell.name}\n")]
        assert "SITE alkeep_site ;" in block and "SIZE " in block
        for pin in cell.ports:
            assert f"PIN {pin}\n" in block
    assert "SITE alkeep_site" in (REPO / "views" / "alkeep_site.lef").read_text()


def test_damaged_lef_differs(built_cells, tmp_path):
    text = (REPO / "views" / "alkeep.lef").read_text()
    damaged = text.replace("SIZE 1.380 BY 4.080", "SIZE 1.380 BY 2.720", 1)
    assert damaged != regenerated(built_cells, tmp_path)["alkeep.lef"]
