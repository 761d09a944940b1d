"""Level 8 (macro): the YAML design reader, the tiler's placement, and a tiled and an
OpenROAD-placed small design that route and sign off (Magic DRC, KLayout deck, LVS)."""
import shutil
from pathlib import Path

import pytest

from alkeep import block, cells, check, design, tile
from alkeep.design import load
from alkeep.errors import AlkeepError, SourceError

CASES = Path(__file__).parent / "cases" / "tile"
DAMAGED = Path(__file__).parent / "cases" / "damaged"


@pytest.fixture(scope="module")
def built_cells():
    """The cells chain.yaml uses, built (layout, views)."""
    from alkeep import cells, check
    d = design.load(CASES / "chain.yaml")
    for name in {i.cell for i in d.module.instances} | {d.floorplan.tap, d.floorplan.tap_vpwr, *d.floorplan.fill}:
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


@pytest.mark.parametrize("field, value", [("route_drc", 1), ("route_drc", -1), ("klayout_drc", 1),
                                          ("klayout_drc", -1), ("magic_drc", 1), ("magic_drc", -1)])
def test_tile_verdict_counts_each_side(field, value):
    """A tiled design passes with no route violation and no DRC marker (-1: not counted fails)."""
    grid = {f"{s} {n}": "ok" for s in ("pdn", "final") for n in block.GRID_NETS}

    def report(**over):
        pnr = block.PnrResult(ok=True, route_drc=over.pop("route_drc", 0), power_grid=grid)
        return tile.TileReport("t", 1, 10, 10.0, 0.5, pnr=pnr, **{"klayout_drc": 0, "magic_drc": 0, "lvs": [], **over})
    assert report().passed
    assert not report(**{field: value}).passed


def test_tiler_is_deterministic_and_taps_rows(built_cells):
    d = design.load(CASES / "chain.yaml")
    a, b = tile.tile(d), tile.tile(d)
    assert [(p.inst.name, p.row, p.x_sites) for p in a.placed] == [(p.inst.name, p.row, p.x_sites) for p in b.placed]
    assert a.rows >= tile.MIN_ROWS
    for r in range(a.rows):
        row = sorted((p for p in a.placed if p.row == r), key=lambda p: p.x_sites)
        assert row[0].inst.cell == {"kapwr": "tap", "vpwr": "tap_vpwr"}[a.row_wells[r]]
        assert sum(p.width_sites for p in row) == a.row_sites          # filled to width
        taps = [(p.x_sites, p.x_sites + p.width_sites) for p in row if p.inst.cell in ("tap", "tap_vpwr")]
        cells = [p for p in row if p.inst.cell not in ("tap", "tap_vpwr", "fill_1", "fill_2", "fill_4")]
        for p in cells:  # LU.2/LU.3: every point of a cell within 15 um of a tap
            for x in range(p.x_sites, p.x_sites + p.width_sites + 1):
                assert min(min(abs(x - a), abs(x - b)) for a, b in taps) * 0.46 <= 15.0, (r, p.inst.name)
    assert {p.orient for p in a.placed if p.row == 1} == {"MX"}


def test_tiler_splits_well_domains(built_cells):
    """wells: split (the default): the always-on cells (cbuf_ao, header, isolo) sit in KAPWR-well
    rows, the inverters in VPWR-well rows; both rows of a pair (one n-well) are one domain; each
    row's taps are its domain's; `wells: kapwr` keeps one KAPWR well."""
    import dataclasses
    d = design.load(CASES / "chain.yaml")
    t = tile.tile(d)
    assert set(t.row_wells) == {"kapwr", "vpwr"}
    for n in range(0, t.rows - 1, 2):
        assert t.row_wells[n] == t.row_wells[n + 1]
    for p in t.placed:
        assert p.well == t.row_wells[p.row]
        if p.inst.cell in ("tap", "tap_vpwr"):
            assert p.inst.cell == ("tap" if p.well == "kapwr" else "tap_vpwr")
        elif not p.inst.name.startswith("FILL_"):
            assert p.well == cells.find(p.inst.cell).well, p.inst.name
    body = t.body_nets()
    assert body["u_inv0"]["VPB"] == "VPWR" and body["u_iso"]["VPB"] == "KAPWR" and body["u_hdr"]["VPB"] == "KAPWR"
    d.floorplan = dataclasses.replace(d.floorplan, wells="kapwr")
    one = tile.tile(d)
    assert set(one.row_wells) == {"kapwr"} and {p.inst.cell for p in one.placed if p.tap} == {"tap"}


def test_tiler_refuses_always_on_cell_declared_for_vpwr_well(built_cells, tmp_path, monkeypatch):
    """Damaged copy: cbuf_ao's cell.yaml without `well: kapwr` (tests/cases/damaged/
    cbuf_ao_well_vpwr.cell.yaml). Its netlist's KAPWR pull-ups would sit in a VPWR row: the
    tiler refuses, naming the design file, the instance's line and the instance."""
    shutil.copytree(cells.CELLS_DIR, tmp_path / "cells")
    shutil.copyfile(DAMAGED / "cbuf_ao_well_vpwr.cell.yaml", tmp_path / "cells" / "cbuf" / "cell.yaml")
    monkeypatch.setattr(cells, "CELLS_DIR", tmp_path / "cells")
    d = design.load(CASES / "chain.yaml")
    with pytest.raises(AlkeepError) as err:
        tile.tile(d)
    msg = str(err.value)
    assert "chain.yaml:11:" in msg and "u_in (cbuf_ao)" in msg and "well: kapwr" in msg, msg


def test_switched_row_with_kapwr_tap_fails_lvs(built_cells, tmp_path):
    """The routed chain with the taps of its VPWR-well row swapped for the KAPWR tap (same
    footprint) while the reference still puts those cells' VPB on VPWR: LVS must fail (the row
    well now joins VPWR to KAPWR); the good routed layout matches."""
    out = tmp_path / "good"
    r = tile.run(CASES / "chain.yaml", out=out, progress=lambda m: None)
    assert r.passed, r.summary()
    t = tile.tile(design.load(CASES / "chain.yaml"))
    text = r.pnr.def_path.read_text()
    bad = text.replace(" tap_vpwr + FIXED", " tap + FIXED")
    assert bad != text
    wd = tmp_path / "bad"
    wd.mkdir()
    (wd / "alkeep_site.lef").write_text((out / "alkeep_site.lef").read_text())
    (wd / "chain8.def").write_text(bad)
    gds = block.merge_gds(wd / "chain8.def", wd / "chain8.gds", sorted(set(block.def_components(wd / "chain8.def").values())),
                          top="chain8")
    res = block.signoff_gds(gds, block.read_verilog(out / "chain8.v"), wd, body_nets=t.body_nets())
    assert res["magic"].count == 0 and res["klayout"].count == 0      # no DRC fault: LVS must catch it
    assert res["lvs"].reasons, "LVS should see the switched row's well on KAPWR"


@pytest.mark.parametrize("placer", ["tiler", "openroad"])
def test_small_design_routes_and_signs_off(built_cells, tmp_path, placer):
    r = tile.run(CASES / "chain.yaml", out=tmp_path / placer, placer=placer, progress=lambda m: None)
    assert r.passed, r.summary()
    assert r.lef.is_file()


def test_identical_inputs_reuse_the_route_and_a_changed_lef_does_not(built_cells, tmp_path, monkeypatch):
    """block.run_pnr keeps a route (0 violations) under the key of its inputs (pnr.tcl, settings,
    the contents of the LEFs, Verilog and placement): the same tiled design in another folder takes
    it; a cell LEF with one byte changed runs OpenROAD again."""
    from alkeep import block
    monkeypatch.setattr(block, "ROUTE_CACHE", tmp_path / "cache")
    first = tile.run(CASES / "chain.yaml", out=tmp_path / "a", progress=lambda m: None)
    again = tile.run(CASES / "chain.yaml", out=tmp_path / "b", progress=lambda m: None)
    assert first.passed and again.passed
    assert not first.pnr.cached and again.pnr.cached
    assert again.pnr.def_path.read_text() == first.pnr.def_path.read_text()
    shutil.copytree(cells.CELLS_DIR, tmp_path / "cells")
    monkeypatch.setattr(cells, "CELLS_DIR", tmp_path / "cells")
    monkeypatch.setattr(cells, "BUILD", tmp_path / "build")
    for name in {i.cell for i in load(CASES / "chain.yaml").module.instances} | {"tap", "tap_vpwr", "fill_1", "fill_2", "fill_4"}:
        check.build_cell(cells.find(name))
    lef = cells.find("inv").out(".lef")
    lef.write_text(lef.read_text().replace("END LIBRARY", "# changed\nEND LIBRARY"))
    changed = tile.run(CASES / "chain.yaml", out=tmp_path / "c", progress=lambda m: None)
    assert not changed.pnr.cached
