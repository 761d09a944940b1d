"""Shared fixtures."""
import os
from pathlib import Path

# each pytest-xdist worker builds in a folder of its own (set before alkeep is imported)
if os.environ.get("PYTEST_XDIST_WORKER") and not os.environ.get("ALKEEP_BUILD"):
    os.environ["ALKEEP_BUILD"] = str(Path(__file__).resolve().parent.parent / "build" / "test" / os.environ["PYTEST_XDIST_WORKER"])

import pytest  # noqa: E402

from alkeep import cells, check, extract  # noqa: E402


@pytest.fixture(scope="session", autouse=True)
def built_cells():
    """Every cell built and extracted with parasitics (the inputs of Liberty and block tests),
    once per test process, before any test: a worker of pytest-xdist may run any file first."""
    for cell in cells.all_cells():
        if not cell.out(".pex.spice").is_file():
            check.build_cell(cell)
            extract.extract_pex(cell.out(".mag"), cell.name, cell.build,
                                devices=cell.kind not in check.NO_DEVICES)
    return cells.all_cells()


@pytest.fixture
def copied_signoff(tmp_path, monkeypatch):
    """run(folder, names, damaged_stick=None, array=False) -> check.signoff result, on copies
    (under tmp_path) of the cell folder, the tap, and scl_bias/scl_buf (the SCL benches read
    their schematics); damaged_stick (a file in tests/cases/damaged) replaces the folder's stick."""
    import shutil
    from pathlib import Path
    from alkeep import bench
    repo_cells = cells.CELLS_DIR
    damaged = Path(__file__).parent / "cases" / "damaged"
    build = tmp_path / "build"
    monkeypatch.setattr(cells, "CELLS_DIR", tmp_path / "cells")
    monkeypatch.setattr(cells, "BUILD", build)
    monkeypatch.setattr(bench, "BUILD", build)
    monkeypatch.setattr(check, "SIGNOFF", build / "signoff")

    def run(folder, names, damaged_stick=None, array=False):
        for f in {folder, check.TAP, "scl_bias", "scl_buf"}:
            if not (tmp_path / "cells" / f).exists():
                shutil.copytree(repo_cells / f, tmp_path / "cells" / f)
        if damaged_stick:
            shutil.copyfile(damaged / damaged_stick, tmp_path / "cells" / folder / f"{folder}.stick")
        for name in (*names, check.TAP):
            check.build_cell(cells.find(name))
        selected = [cells.find(n) for n in names]
        assert all(tmp_path in c.build.parents for c in selected)
        result = check.signoff(selected, progress=lambda msg: None, jobs=2, array=array)
        for r in result["cells"].values():
            print(r.verdict(), r.figures, r.lvs if r.lvs != "match" else "", r.errors or "")
        return result
    return run


# The longest files first, so that with two workers (pytest-xdist --dist loadfile) neither is
# left with a long file at the end: their seconds on a clean 2-core run (2026-12-17, before the
# mend of issue 13) were 807, 582, 568, 545, 432, 418 and 172; every other file took under 110 s.
# Order only, names keep their level numbers.
_LONG_FIRST = ("test_9_macro.py", "test_6_liberty.py", "test_4_rdff.py", "test_5_scl.py",
               "test_4_library.py", "test_7_block.py", "test_6_liberty_scl.py")


def pytest_configure(config):
    # pytest-xdist (3.9 here) reorders --dist loadfile's files by their number of tests unless told
    # not to, which put test_9 fourth and test_4_library near the end: keep the order below.
    if hasattr(config.option, "loadscopereorder"):
        config.option.loadscopereorder = False


def pytest_collection_modifyitems(config, items):
    rank = {name: k for k, name in enumerate(_LONG_FIRST)}
    items.sort(key=lambda item: rank.get(item.path.name, len(rank)))


def route_tiny(case, out):
    """A tiny design (tests/cases/route/*.yaml) built, tiled, routed and signed off; the used cells
    are built into the repository's build/ first (the tiler reads the views there)."""
    from alkeep import design, tile
    d = design.load(case)
    for name in {i.cell for i in d.module.instances} | {d.floorplan.tap, d.floorplan.tap_vpwr, *d.floorplan.fill}:
        check.build_cell(cells.find(name))
    r = tile.run(case, out=out, progress=lambda m: None)
    print(r.summary())
    assert r.pnr.route_drc == 0 and r.magic_drc == 0 and r.klayout_drc == 0, r.summary()
    return r


# Damaged copies of rdff's Verilog model (cells/rdff/cell.yaml `model`): (statement, replacement).
RDFF_MODEL_DAMAGE = {
    "restore_ignored": ("else if (RESTORE === 1'b1) q <= (CLK === 1'b0) ? shadow : 1'bx;", ""),
    "save_not_copying": ("else if (SAVE === 1'b1) shadow <= q;", ""),
}


def damaged_rdff(text: str, damage: str) -> str:
    """`text` (rdff's model, or a Verilog file holding module rdff) with one RDFF_MODEL_DAMAGE."""
    old, new = RDFF_MODEL_DAMAGE[damage]
    assert text.count(old) == 1, f"rdff model statement not found: {old}"
    return text.replace(old, new)
