"""Level 4: scl_buf sign-off (check.build_cell + check.signoff) on copies under tmp_path.

cm and dt variants: DRC (between taps and in the abutment array), LVS and tt/ss truth table pass.
dt variants hold their loads in n-well islands under a row-well strip (stick `rowwell top`,
VPB port), which keeps the row's n-well whole in the abutment array.
Planted fault (issue 3): the Y island's n-tap strap cut (body of one DTPMOS load floating):
LVS finds it (the islands carry their own labels, well_y / well_y_n: labelled Y they would be
joined to Y by name and hide the cut); the simulation shows split output levels, not a failure."""
import re
from pathlib import Path

import pytest

from alkeep import bench, cells, check, extract, scl

REPO_CELLS = cells.CELLS_DIR
DAMAGED = Path(__file__).parent / "cases" / "damaged"
CM = ["scl_buf_cm_t1", "scl_buf_cm_t2", "scl_buf_cm_t4"]
DT = ["scl_buf_dt_t1", "scl_buf_dt_t2", "scl_buf_dt_t4"]


@pytest.fixture
def pipeline(copied_signoff):
    """run(names, damaged_stick=None, array=False) -> signoff result (conftest.copied_signoff)."""
    return lambda names, damaged_stick=None, array=False: copied_signoff("scl_buf", names, damaged_stick, array)


def truth(cell):
    """{corner: truth_bench result} on the cell's extracted netlist (as sign-off runs it)."""
    pex = extract.extract_pex(cell.out(".mag"), cell.name, cell.build, devices=True)
    setup = scl.setup_for(cell, pex)
    return {c: scl.truth_bench(setup, c, check.SCL_SIGNOFF_ISS, workdir=cell.build / f"bench_sym_{c}")
            for c in check.CORNERS}


def test_dt_island_tie_cut_fails_lvs_and_simulation(pipeline):
    name = "scl_buf_dt_t1"
    result = pipeline([name], "scl_buf_dt_tie_cut.stick")
    r = result["cells"][name]
    assert r.magic_drc == 0 and r.klayout_drc == 0       # no DRC fault: LVS must catch it
    assert r.lvs != "match" and not r.passed
    # Simulation: with the kit models the floating island settles near VPWR (about 1.77 V at tt)
    # instead of following Y, so the Y load loses its forward body bias: the truth table still
    # passes and the swing does not collapse, but the two output levels split apart. The good
    # cell's differential output is symmetric (|Y-Y_N| for Y=0 and Y=1 within 5 %); the damaged
    # one differs by 37 % (tt) and 49 % (ss).
    for corner, s in truth(cells.find(name)).items():
        print(f"[asymmetry] tie cut {corner}: {asymmetry(s):.3f}")
        assert asymmetry(s) > 1.2 and not scl.levels_symmetric(asymmetry(s)), (corner, asymmetry(s), s["failures"][:3])


def asymmetry(sim) -> float:
    """|Y - Y_N| with Y low over |Y - Y_N| with Y high, from the truth bench's samples."""
    text = (Path(sim["workdir"]) / "truth.log").read_text()
    od = [float(v) for v in re.findall(r"^s_y_\d+\s*=\s*(\S+)", text, re.M)]
    low = [-v for v in od if v < 0]
    high = [v for v in od if v > 0]
    assert low and high, od
    return max(low) / min(high)


def test_dt_levels_symmetric(pipeline):
    """The reference for the tie-cut test: a good dt cell's output levels are symmetric."""
    name = "scl_buf_dt_t1"
    pipeline([name])
    for corner, s in truth(cells.find(name)).items():
        print(f"[asymmetry] good {corner}: {asymmetry(s):.3f}")
        assert scl.levels_symmetric(asymmetry(s)), (corner, asymmetry(s))


@pytest.mark.parametrize("ratio, ok", [(1.06, False), (1.04, True), (1 / 1.06, False), (1 / 1.04, True)])
def test_level_symmetry_limit_each_side(ratio, ok):
    """The good dt cell's levels agree within 5 % either way (the tie cut: 37-49 % apart)."""
    assert scl.levels_symmetric(ratio) is ok


# The good variants' full sign-off (DRC both engines, LVS, tt/ss simulation, abutment array)
# runs once for the whole library in tests/test_4_library.py; this file keeps the cell's own
# damaged copies and routing checks.
