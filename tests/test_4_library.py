"""Level 4: the whole library signs off: every cell between taps and the abutment array."""
import os
import time

from alkeep import cells, check


def test_every_cell_signs_off():
    t0 = time.monotonic()
    selected = cells.all_cells()
    with_tap = {c.name: c for c in selected}
    for cell in with_tap.values():
        check.build_cell(cell)
    result = check.signoff(selected, progress=print, jobs=min(8, len(os.sched_getaffinity(0))))
    failed = {n: r.verdict() + " " + "; ".join(r.errors) + " " + r.lvs
              for n, r in result["cells"].items() if not r.passed}
    assert not failed, failed
    assert result["array"]["magic_drc"] == 0 and result["array"]["klayout_drc"] == 0, result["array"]
    print(f"library sign-off: {len(selected)} cells in {time.monotonic() - t0:.1f} s; array {result['array']}")
