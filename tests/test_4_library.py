"""Level 4: the whole library signs off: every cell between taps and the abutment array.
rdff's sign-off compared its extracted Q with its Verilog model at every check of the retention
bench at tt and ss; damaged models (RESTORE ignored, SAVE not copying) fail against those same
extracted runs (retention.compare_saved: the stimulus is the model's too, so ngspice is not rerun)."""
import os
import time

import pytest

from alkeep import cells, check, retention, views
from conftest import RDFF_MODEL_DAMAGE, damaged_rdff


@pytest.fixture(scope="module")
def library():
    t0 = time.monotonic()
    selected = cells.all_cells()
    with_tap = {c.name: c for c in selected}
    for cell in with_tap.values():
        check.build_cell(cell)
    result = check.signoff(selected, progress=print, jobs=min(8, len(os.sched_getaffinity(0))))
    result["t0"] = t0
    return result


def test_every_cell_signs_off(library):
    result, t0, selected = library, library["t0"], list(library["cells"])
    failed = {n: r.verdict() + " " + "; ".join(r.errors) + " " + r.lvs
              for n, r in result["cells"].items() if not r.passed}
    assert not failed, failed
    assert result["array"]["magic_drc"] == 0 and result["array"]["klayout_drc"] == 0, result["array"]
    print(f"library sign-off: {len(selected)} cells in {time.monotonic() - t0:.1f} s; array {result['array']}")


@pytest.mark.parametrize("corner", check.CORNERS)
def test_rdff_extracted_q_matches_its_model(library, corner):
    rdff = cells.find("rdff")
    n = len(retention.sequence()[2])
    assert library["cells"]["rdff"].figures[f"{corner}_Q_checks_matching_model"] == f"{n}/{n}"
    assert retention.compare_saved(rdff.build / f"bench_{corner}", rdff) == []


@pytest.mark.parametrize("corner", check.CORNERS)
@pytest.mark.parametrize("damage", sorted(RDFF_MODEL_DAMAGE))
def test_damaged_rdff_model_fails_against_the_extraction(library, corner, damage):
    rdff = cells.find("rdff")
    text = damaged_rdff(views.verilog(rdff), damage)
    failures = retention.compare_saved(rdff.build / f"bench_{corner}", rdff, verilog=text)
    against = [f for f in failures if "V, the Verilog model gives x" in f]
    assert len(against) == 2 and all("after wake and RESTORE" in f for f in against), failures
