"""Level 4: per-cell sign-off of scl_latch (the cell between taps: Magic and KLayout DRC, netgen
LVS, extracted sequence at tt and ss against the Verilog model), and a planted layout fault:
pins CLK and CLK_N swapped (tests/cases/damaged/scl_latch_clk_swapped.stick; the drawn latch is
transparent while CLK = 0) must be caught by LVS and by the extracted simulation. Every run works
on copies under tmp_path. A dt fault: island Q's n-tap cut from Q
(tests/cases/damaged/scl_latch_dt_island_tie_cut.stick) must fail LVS. And cm_t1 and dt_t1, each
alone in a tiny design (tests/cases/route/scl_latch_<variant>.yaml, every pin on a port), must
route clean and sign off (route DRC 0, Magic/KLayout DRC 0, LVS match) in a few seconds of OpenROAD."""
from pathlib import Path

import pytest

from alkeep import bench, cells, check, design, tile
from conftest import route_tiny

DAMAGED = Path(__file__).parent / "cases" / "damaged"
ROUTE = Path(__file__).parent / "cases" / "route"
FOLDER = "scl_latch"
REPO_CELLS = cells.CELLS_DIR
LAID_OUT = ["scl_latch_cm_t1", "scl_latch_cm_t2", "scl_latch_cm_t4",
            "scl_latch_dt_t1", "scl_latch_dt_t2", "scl_latch_dt_t4"]


@pytest.fixture
def signoff(copied_signoff):
    """run(variant, damaged_stick=None) -> its CellReport (conftest.copied_signoff)."""
    return lambda variant, damaged_stick=None: copied_signoff("scl_latch", [variant], damaged_stick)["cells"][variant]


def test_clock_pins_swapped_caught_by_lvs_and_simulation(signoff):
    r = signoff("scl_latch_cm_t1", "scl_latch_clk_swapped.stick")
    assert r.magic_drc == 0 and r.klayout_drc == 0      # no DRC fault: LVS and simulation must see it
    assert r.lvs != "match" and "pin matching" in r.lvs, r.lvs
    assert r.sim.get("tt") != "pass" and r.sim.get("ss") != "pass", r.sim
    assert not r.passed


def test_dt_island_tie_cut_caught_by_lvs(signoff):
    r = signoff("scl_latch_dt_t1", "scl_latch_dt_island_tie_cut.stick")
    assert r.magic_drc == 0 and r.klayout_drc == 0      # the island still has its n-tap: DRC is clean
    assert r.lvs != "match", r.lvs                       # the load's body is no longer its drain
    assert not r.passed


@pytest.mark.parametrize("variant", ["cm_t1", "dt_t1"])
def test_routes_in_a_tiny_design(tmp_path, variant):
    case = ROUTE / f"scl_latch_{variant}.yaml"
    r = route_tiny(case, tmp_path / "route")
    assert r.passed, r.summary()


# The good variants' full sign-off (DRC both engines, LVS, tt/ss simulation, abutment array)
# runs once for the whole library in tests/test_4_library.py; this file keeps the cell's own
# damaged copies and routing checks.
