"""Level 4: the power headers' job in time: VPWR collapses after SLEEP and comes back after
wake (alkeep.check.switch_transient, run by sign-off at tt and ss); a header with one finger's
gate tied low (never off) must fail it."""
import pytest

from alkeep import cells, check


def _extracted(cell):
    check.build_cell(cell)
    return check.extract.extract_pex(cell.out(".mag"), cell.name, cell.build)


@pytest.mark.parametrize("name", ["header_2", "header_4"])
def test_header_collapses_and_recovers(name):
    cell = cells.find(name)
    pex = _extracted(cell)
    for corner in ("tt", "ss"):
        r = check.switch_transient(cell, pex, corner)
        print(name, corner, r.values)
        assert r.passed, r.failures


def test_header_stuck_on_fails(tmp_path):
    cell = cells.find("header_2")
    text = _extracted(cell).read_text()
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith("X0 "))
    words = lines[k].split()
    assert words[2] == "SLEEP"
    words[2] = "VGND"                    # one finger's gate on VGND: always on
    lines[k] = " ".join(words)
    bad = tmp_path / "header_2.pex.spice"
    bad.write_text("\n".join(lines) + "\n")
    r = check.switch_transient(cell, bad, "tt", tmp_path / "bench")
    assert not r.passed and "collapse" in " ".join(r.failures), r.values
