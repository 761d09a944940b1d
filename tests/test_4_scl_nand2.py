"""Level 4: scl_nand2 sign-off (check.build_cell + check.signoff) on copies under tmp_path.

Every variant (cm, and dt on `rowwell top`) passes DRC between taps and in the abutment array
(dt beside cm too), LVS and the tt/ss truth table.
Planted faults: the two pairs' inputs exchanged at the pins (A on the tail-side pair): NAND is
symmetric in A and B, so only LVS can see it; the Y_N load's VPWR drop cut (dt): LVS and the
truth table both fail."""
from pathlib import Path

import pytest

from alkeep import bench, cells, check

REPO_CELLS = cells.CELLS_DIR
DAMAGED = Path(__file__).parent / "cases" / "damaged"
CM = ["scl_nand2_cm_t1", "scl_nand2_cm_t2", "scl_nand2_cm_t4"]
DT = ["scl_nand2_dt_t1", "scl_nand2_dt_t2", "scl_nand2_dt_t4"]


@pytest.fixture
def pipeline(copied_signoff):
    """run(names, damaged_stick=None, array=False) -> signoff result (conftest.copied_signoff)."""
    return lambda names, damaged_stick=None, array=False: copied_signoff("scl_nand2", names, damaged_stick, array)


def test_stack_swapped_fails_lvs_only(pipeline):
    name = "scl_nand2_cm_t1"
    r = pipeline([name], "scl_nand2_stack_swapped.stick")["cells"][name]
    assert r.magic_drc == 0 and r.klayout_drc == 0        # no DRC fault: LVS must catch it
    assert r.lvs != "match" and "failed pin matching" in r.lvs, r.lvs
    assert r.sim == {"tt": "pass", "ss": "pass"}          # the function is symmetric in A, B
    assert not r.passed


def test_dt_load_vpwr_cut_fails_lvs_and_simulation(pipeline):
    name = "scl_nand2_dt_t1"
    r = pipeline([name], "scl_nand2_dt_vpwr_cut.stick")["cells"][name]
    assert r.magic_drc == 0 and r.klayout_drc == 0
    assert r.lvs != "match", r.lvs
    assert all(v != "pass" for v in r.sim.values()) or r.errors, (r.sim, r.errors)
    assert not r.passed


# The good variants' full sign-off (DRC both engines, LVS, tt/ss simulation, abutment array)
# runs once for the whole library in tests/test_4_library.py; this file keeps the cell's own
# damaged copies and routing checks.
