"""Level 8 (macro): the YAML design reader, the tiler's placement, and a tiled and an
OpenROAD-placed small design that route and sign off (Magic DRC, KLayout deck, LVS)."""
from pathlib import Path

import pytest

from alkeep import design, tile
from alkeep.errors import SourceError

CASES = Path(__file__).parent / "cases" / "tile"


@pytest.fixture(scope="module")
def built_cells():
    """The cells chain.yaml uses, built (layout, views)."""
    from alkeep import cells, check
    d = design.load(CASES / "chain.yaml")
    for name in {i.cell for i in d.module.instances} | {d.floorplan.tap, *d.floorplan.fill}:
        check.build_cell(cells.find(name))


@pytest.mark.parametrize("case,line,words", [
    ("bad_pin.yaml", 5, "has no pin Z"),
    ("undriven.yaml", 5, "has no driver"),
    ("two_drivers.yaml", 5, "driven by"),
    ("bad_template.yaml", 8, "only integers"),
    ("unknown_cell.yaml", 4, "unknown cell"),
    ("not_yaml.yaml", 3, "not valid YAML"),
])
def test_bad_designs_name_file_and_line(case, line, words):
    with pytest.raises(SourceError) as err:
        design.load(CASES / case)
    assert f"{case}:{line}:" in str(err.value) and words in str(err.value), str(err.value)


def test_tiler_is_deterministic_and_taps_rows(built_cells):
    d = design.load(CASES / "chain.yaml")
    a, b = tile.tile(d), tile.tile(d)
    assert [(p.inst.name, p.row, p.x_sites) for p in a.placed] == [(p.inst.name, p.row, p.x_sites) for p in b.placed]
    assert a.rows >= tile.MIN_ROWS
    for r in range(a.rows):
        row = sorted((p for p in a.placed if p.row == r), key=lambda p: p.x_sites)
        assert row[0].inst.cell == "tap"
        assert sum(p.width_sites for p in row) == a.row_sites          # filled to width
        taps = [(p.x_sites, p.x_sites + p.width_sites) for p in row if p.inst.cell == "tap"]
        cells = [p for p in row if p.inst.cell not in ("tap", "fill_1", "fill_2", "fill_4")]
        for p in cells:  # LU.2/LU.3: every point of a cell within 15 um of a tap
            for x in range(p.x_sites, p.x_sites + p.width_sites + 1):
                assert min(min(abs(x - a), abs(x - b)) for a, b in taps) * 0.46 <= 15.0, (r, p.inst.name)
    assert {p.orient for p in a.placed if p.row == 1} == {"MX"}


@pytest.mark.parametrize("placer", ["tiler", "openroad"])
def test_small_design_routes_and_signs_off(built_cells, tmp_path, placer):
    r = tile.run(CASES / "chain.yaml", out=tmp_path / placer, placer=placer, progress=lambda m: None)
    assert r.passed, r.summary()
    assert r.lef.is_file()
