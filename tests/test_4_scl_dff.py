"""Level 4: per-cell sign-off of scl_dff (the cell between taps: Magic and KLayout DRC, netgen
LVS, extracted sequence at tt and ss against the Verilog model), and a planted layout fault:
clock pins swapped (tests/cases/damaged/scl_dff_clock_swapped.stick; the drawn flop samples on
the falling edge) must be caught by LVS and by the extracted simulation; a dt fault: island
well_m's n-tap cut from M (tests/cases/damaged/scl_dff_dt_island_tie_cut.stick) must fail LVS.
Every run works on copies under tmp_path. dt t2/t4 have no layout (cell.yaml layout: pending:
the LU.2 window leaves no room for their tail fingers, see the stick's dt comment)."""
import shutil
from pathlib import Path

import pytest

from alkeep import bench, cells, check

DAMAGED = Path(__file__).parent / "cases" / "damaged"
FOLDER = "scl_dff"
REPO_CELLS = cells.CELLS_DIR
LAID_OUT = ["scl_dff_cm_t1", "scl_dff_cm_t2", "scl_dff_cm_t4", "scl_dff_dt_t1"]


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    """run(variant, damaged_stick=None) -> CellReport, built and signed off under tmp_path."""
    build = tmp_path / "build"
    monkeypatch.setattr(cells, "CELLS_DIR", tmp_path / "cells")
    monkeypatch.setattr(cells, "BUILD", build)
    monkeypatch.setattr(bench, "BUILD", build)
    monkeypatch.setattr(check, "SIGNOFF", build / "signoff")

    def run(variant, damaged_stick=None):
        for folder in (FOLDER, check.TAP, "scl_bias", "scl_buf"):   # the SCL bench uses their schematics
            shutil.copytree(REPO_CELLS / folder, tmp_path / "cells" / folder)
        if damaged_stick:
            shutil.copyfile(DAMAGED / damaged_stick, tmp_path / "cells" / FOLDER / f"{FOLDER}.stick")
        for name in (variant, check.TAP):
            check.build_cell(cells.find(name))
        cell = cells.find(variant)
        assert tmp_path in cell.build.parents and tmp_path in cell.folder.parents
        result = check.signoff([cell], progress=lambda msg: None, jobs=2, array=False)
        r = result["cells"][variant]
        print(r.verdict(), r.figures, r.lvs if r.lvs != "match" else "", r.errors or "")
        return r
    return run


@pytest.mark.parametrize("variant", LAID_OUT)
def test_variant_signs_off(signoff, variant):
    r = signoff(variant)
    assert r.magic_drc == 0 and r.klayout_drc == 0, r.figures
    assert r.lvs == "match", r.lvs
    assert r.sim == {"tt": "pass", "ss": "pass"}, r.sim
    assert not r.errors and r.passed


def test_clock_swap_caught_by_lvs_and_simulation(signoff):
    r = signoff("scl_dff_cm_t1", "scl_dff_clock_swapped.stick")
    assert r.magic_drc == 0 and r.klayout_drc == 0      # no DRC fault: LVS and simulation must see it
    assert r.lvs != "match" and "pin matching" in r.lvs, r.lvs
    assert r.sim.get("tt") != "pass" and r.sim.get("ss") != "pass", r.sim
    assert not r.passed


def test_dt_island_tie_cut_caught_by_lvs(signoff):
    r = signoff("scl_dff_dt_t1", "scl_dff_dt_island_tie_cut.stick")
    assert r.magic_drc == 0 and r.klayout_drc == 0      # the island keeps its n-tap: DRC is clean
    assert r.lvs != "match", r.lvs                       # the load's body is no longer its drain
    assert not r.passed
