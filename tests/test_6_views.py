"""Level 6: the committed LEF and Verilog views equal what the built cells give; OpenROAD reads them."""

import pytest

from alkeep import REPO, views

pytestmark = pytest.mark.usefixtures("built_cells")


def regenerated(cells, tmp_path):
    return {p.name: p.read_text() for p in views.write_library_views(cells, tmp_path)}


def test_committed_views_equal_regeneration(built_cells, tmp_path):
    for name, text in regenerated(built_cells, tmp_path).items():
        committed = REPO / "views" / name
        assert committed.is_file(), f"{committed} missing: run `alkeep cells build`"
        assert committed.read_text() == text, f"{committed} differs from the built cells' view"


def test_library_lef_has_every_cell_with_our_site(built_cells):
    text = (REPO / "views" / "alkeep.lef").read_text()
    for cell in built_cells:
        block = text[text.index(f"MACRO {cell.name}\n"):text.index(f"END {cell.name}\n")]
        assert "SITE alkeep_site ;" in block and "SIZE " in block
        for pin in cell.ports:
            assert f"PIN {pin}\n" in block
    assert "SITE alkeep_site" in (REPO / "views" / "alkeep_site.lef").read_text()


@pytest.mark.parametrize("off, ok", [(2e-6, False), (-2e-6, False), (0.5e-6, True), (-0.5e-6, True),
                                     (0.005, False)])
def test_lef_size_against_boundary_each_side(off, ok):
    """lefcheck: a LEF SIZE equals the layout boundary within 1e-6 um (rounding), in x and in y;
    one 5 nm grid step off fails."""
    from alkeep import lefcheck
    assert lefcheck.size_matches((1.38 + off, 4.08), (1.38, 4.08)) is ok
    assert lefcheck.size_matches((1.38, 4.08 + off), (1.38, 4.08)) is ok
    assert not lefcheck.size_matches((1.38,), (1.38, 4.08))


def test_damaged_lef_differs(built_cells, tmp_path):
    text = (REPO / "views" / "alkeep.lef").read_text()
    damaged = text.replace("SIZE 1.380 BY 4.080", "SIZE 1.380 BY 2.720", 1)
    assert damaged != regenerated(built_cells, tmp_path)["alkeep.lef"]


def test_library_lef_obstructs_every_cut(built_cells):
    """Every mcon and via1 cut of every cell is an OBS rectangle of its cut layer in the LEF."""
    from alkeep import lefcheck
    text = (REPO / "views" / "alkeep.lef").read_text()
    problems = []
    cut_cells = 0
    for cell in built_cells:
        problems += lefcheck.missing_cut_obs(text, cell.out(".gds"), cell.name)
        cut_cells += any(views.cut_rects(cell.out(".gds"), cell.name).values())
    assert problems == [] and cut_cells > 10


def test_lef_without_cut_obs_is_caught(built_cells):
    """A LEF as Magic writes it (no cut OBS) fails the cut check for a cell with cuts."""
    from alkeep import lefcheck
    cell = next(c for c in built_cells if c.name == "rdff")
    text = (REPO / "views" / "alkeep.lef").read_text()
    start = text.index("MACRO rdff\n")
    end = text.index("END rdff\n", start)
    section = text[start:end]
    import re
    stripped = re.sub(r"      LAYER (mcon|via) ;\n(        RECT [^\n]*\n)+", "", section)
    assert stripped != section
    damaged = text[:start] + stripped + text[end:]
    problems = lefcheck.missing_cut_obs(damaged, cell.out(".gds"), "rdff")
    assert len(problems) == 2 and "mcon" in problems[0] and "via" in problems[1], problems


def test_client_case_c2_rdff_verilog():
    """The client's case shared/cases/c-2-rdff-verilog (beside the repository, as CI lays it): its
    own testbench and script against the committed views/alkeep.v must print "c-2 pass"."""
    import subprocess
    case = REPO.parent / "shared" / "cases" / "c-2-rdff-verilog"
    assert (case / "run.sh").is_file(), f"{case}: the client's case is missing"
    r = subprocess.run(["sh", str(case / "run.sh")], cwd=REPO, capture_output=True, text=True, timeout=120)
    assert r.returncode == 0 and "c-2 pass" in r.stdout, r.stdout + r.stderr
