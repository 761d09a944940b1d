"""Level 4: per-cell sign-off of scl_mux2 (the cell between taps: Magic and KLayout DRC, netgen
LVS, extracted truth table at tt and ss against the Verilog model), and a planted layout fault:
select and data swapped (tests/cases/damaged/scl_mux2_select_data_swapped.stick, pins S/S_N on
the A pair's gates and A/A_N on the select pair's, so the drawn cell is Y = A ? B : S) must be
caught by LVS and by the extracted simulation; and, on dt_t1, the Y_N island's n-tap cut from
Y_N (tests/cases/damaged/scl_mux2_dt_tie_cut.stick) must be caught by LVS. Sign-off runs work on
copies under tmp_path. And dt_t1 alone in a tiny design (tests/cases/route/scl_mux2_dt_t1.yaml, every
pin on a port) must route clean and sign off (route DRC 0, Magic/KLayout DRC 0, LVS match)."""
from pathlib import Path

import pytest

from alkeep import bench, cells, check, design, tile
from conftest import route_tiny

DAMAGED = Path(__file__).parent / "cases" / "damaged"
ROUTE = Path(__file__).parent / "cases" / "route"
FOLDER = "scl_mux2"
REPO_CELLS = cells.CELLS_DIR


@pytest.fixture
def signoff(copied_signoff):
    """run(variant, damaged_stick=None) -> its CellReport (conftest.copied_signoff)."""
    return lambda variant, damaged_stick=None: copied_signoff("scl_mux2", [variant], damaged_stick)["cells"][variant]


def test_select_data_swap_caught_by_lvs_and_simulation(signoff):
    r = signoff("scl_mux2_cm_t1", "scl_mux2_select_data_swapped.stick")
    assert r.magic_drc == 0 and r.klayout_drc == 0      # no DRC fault: LVS and simulation must see it
    assert r.lvs != "match" and "failed pin matching" in r.lvs, r.lvs
    assert r.sim.get("tt") != "pass" and r.sim.get("ss") != "pass", r.sim
    assert not r.passed


def test_dt_island_tie_cut_caught_by_lvs(signoff):
    # The Y_N island's n-tap is no longer strapped to Y_N: the load's body floats on well_y_n.
    # DRC stays clean, LVS must fail.
    r = signoff("scl_mux2_dt_t1", "scl_mux2_dt_tie_cut.stick")
    assert r.magic_drc == 0 and r.klayout_drc == 0, r.figures
    assert r.lvs != "match", r.lvs
    assert not r.passed


def test_dt_t1_routes_in_a_tiny_design(tmp_path):
    case = ROUTE / "scl_mux2_dt_t1.yaml"
    r = route_tiny(case, tmp_path / "route")
    assert r.passed, r.summary()


# The good variants' full sign-off (DRC both engines, LVS, tt/ss simulation, abutment array)
# runs once for the whole library in tests/test_4_library.py; this file keeps the cell's own
# damaged copies and routing checks.
