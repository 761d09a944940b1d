"""Level 4: per-cell sign-off of scl_xor2 (the cell between taps: Magic and KLayout DRC, netgen
LVS, extracted truth table at tt and ss against the Verilog model), and a planted layout fault:
pins A and A_N swapped (tests/cases/damaged/scl_xor2_a_pins_swapped.stick, the drawn cell is
Y = !(A ^ B)) must be caught by LVS and by the extracted simulation, and a cut dt island
tie (tests/cases/damaged/scl_xor2_dt_tie_cut.stick) by LVS. Every run works on copies
under tmp_path."""
from pathlib import Path

import pytest

from alkeep import bench, cells, check

DAMAGED = Path(__file__).parent / "cases" / "damaged"
FOLDER = "scl_xor2"
REPO_CELLS = cells.CELLS_DIR
LAID_OUT = [f"scl_xor2_{load}_t{tail}" for load in ("cm", "dt") for tail in (1, 2, 4)]


@pytest.fixture
def signoff(copied_signoff):
    """run(variant, damaged_stick=None) -> its CellReport (conftest.copied_signoff)."""
    return lambda variant, damaged_stick=None: copied_signoff("scl_xor2", [variant], damaged_stick)["cells"][variant]


def test_a_pins_swapped_caught_by_lvs_and_simulation(signoff):
    r = signoff("scl_xor2_cm_t1", "scl_xor2_a_pins_swapped.stick")
    assert r.magic_drc == 0 and r.klayout_drc == 0      # no DRC fault: LVS and simulation must see it
    assert r.lvs != "match", r.lvs
    assert r.sim.get("tt") != "pass" and r.sim.get("ss") != "pass", r.sim
    assert not r.passed


def test_dt_island_tie_cut_caught_by_lvs(signoff):
    # The Y island's n-tap is cut from the drain (tests/cases/damaged/scl_xor2_dt_tie_cut.stick):
    # the load's body floats on well_y. DRC stays clean, LVS must fail.
    r = signoff("scl_xor2_dt_t1", "scl_xor2_dt_tie_cut.stick")
    assert r.magic_drc == 0 and r.klayout_drc == 0, r.figures
    assert r.lvs != "match", r.lvs
    assert not r.passed


# The good variants' full sign-off (DRC both engines, LVS, tt/ss simulation, abutment array)
# runs once for the whole library in tests/test_4_library.py; this file keeps the cell's own
# damaged copies and routing checks.
