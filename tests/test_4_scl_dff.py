"""Level 4: per-cell sign-off of scl_dff (the cell between taps: Magic and KLayout DRC, netgen
LVS, extracted sequence at tt and ss against the Verilog model), and a planted layout fault:
clock pins swapped (tests/cases/damaged/scl_dff_clock_swapped.stick; the drawn flop samples on
the falling edge) must be caught by LVS and by the extracted simulation. cm_t4 and the dt variants
carry a tap between the latches (cells/scl_dff/gen_stick.py); on dt_t1: a slave island's n-tap cut
from its drain (scl_dff_dt_island_tie_cut.stick) must fail LVS; the inner tap removed
(scl_dff_dt_no_inner_tap.stick) must give Magic LU.2/LU.3 faults between taps; the inner n-tap's
via to KAPWR removed (scl_dff_dt_kapwr_tie_cut.stick) must fail the joins check (LVS). And every
laid-out variant, alone in a tiny design (tests/cases/route/scl_dff_<variant>.yaml, every pin on
a port), must route clean and sign off in a few seconds of OpenROAD. Every sign-off run works on
copies under tmp_path."""
from pathlib import Path

import pytest

from alkeep import bench, cells, check, design, placement, tile
from conftest import route_tiny
from alkeep.signoff import magic_drc

DAMAGED = Path(__file__).parent / "cases" / "damaged"
ROUTE = Path(__file__).parent / "cases" / "route"
FOLDER = "scl_dff"
REPO_CELLS = cells.CELLS_DIR
LAID_OUT = ["scl_dff_cm_t1", "scl_dff_cm_t2", "scl_dff_cm_t4",
            "scl_dff_dt_t1", "scl_dff_dt_t2", "scl_dff_dt_t4"]


@pytest.fixture
def signoff(copied_signoff):
    """run(variant, damaged_stick=None) -> its CellReport (conftest.copied_signoff)."""
    return lambda variant, damaged_stick=None: copied_signoff("scl_dff", [variant], damaged_stick)["cells"][variant]


def test_clock_swap_caught_by_lvs_and_simulation(signoff):
    r = signoff("scl_dff_cm_t1", "scl_dff_clock_swapped.stick")
    assert r.magic_drc == 0 and r.klayout_drc == 0      # no DRC fault: LVS and simulation must see it
    assert r.lvs != "match" and "pin matching" in r.lvs, r.lvs
    assert r.sim.get("tt") != "pass" and r.sim.get("ss") != "pass", r.sim
    assert not r.passed


def test_dt_island_tie_cut_caught_by_lvs(signoff):
    r = signoff("scl_dff_dt_t1", "scl_dff_dt_island_tie_cut.stick")
    assert r.magic_drc == 0 and r.klayout_drc == 0      # the island still has its n-tap: DRC is clean
    assert r.lvs != "match", r.lvs                       # the load's body is no longer its drain
    assert not r.passed


def test_dt_without_inner_tap_caught_by_magic_lu(signoff):
    r = signoff("scl_dff_dt_t1", "scl_dff_dt_no_inner_tap.stick")
    rules = r.figures["magic_drc_rules"]
    assert r.magic_drc > 0 and any("LU" in k for k in rules), rules   # too far from the row's taps
    assert r.lvs != "match", r.lvs                       # and the declared joins are not there
    assert not r.passed


def test_dt_inner_tap_kapwr_cut_caught_by_joins(signoff):
    r = signoff("scl_dff_dt_t1", "scl_dff_dt_kapwr_tie_cut.stick")
    assert "VPB" in r.lvs and "KAPWR" in r.lvs, r.lvs    # VPB no longer shares KAPWR's net
    assert not r.passed


INNER_TAP = ["scl_dff_cm_t4", "scl_dff_dt_t1", "scl_dff_dt_t2", "scl_dff_dt_t4"]


def _tapless_row(tmp_path, names, stem):
    """Magic DRC of `names` abutted in one row, alternately X-mirrored, with no tap cell."""
    found = {n: cells.find(n) for n in names}
    for c in found.values():
        check.build_cell(c)
    placed = placement.row([(n, check._width(found[n]), k % 2 == 1) for k, n in enumerate(names)])
    mag = placement.write_mag(stem, placed, {n: c.build for n, c in found.items()}, tmp_path)
    return magic_drc.magic_drc_many([(mag, stem)], workdir=tmp_path)[stem]


def test_inner_tap_flops_need_no_row_taps(tmp_path):
    """The flops with an inner tap keep every diffusion within LU.2/LU.3 whatever sits beside
    them: a row of them alone, without a tap cell, is clean in Magic (its LU rules are on: the
    same row of cm_t1, which has no tap of its own, is not)."""
    clean = _tapless_row(tmp_path, INNER_TAP + INNER_TAP[::-1], "tapless_inner")
    assert clean.count == 0, clean.by_rule()
    bad = _tapless_row(tmp_path, ["scl_dff_cm_t1"] * 3, "tapless_cm_t1")
    assert any("LU" in k for k in bad.by_rule()), bad.by_rule()


def test_every_laid_out_variant_has_a_route_case():
    assert sorted(cells.names_in(REPO_CELLS / FOLDER / "cell.yaml")) == sorted(LAID_OUT)
    for v in LAID_OUT:
        assert (ROUTE / f"{v}.yaml").is_file(), v


@pytest.mark.parametrize("variant", ["cm_t1", "cm_t2", "cm_t4", "dt_t1", "dt_t2", "dt_t4"])
def test_routes_in_a_tiny_design(tmp_path, variant):
    case = ROUTE / f"scl_dff_{variant}.yaml"
    r = route_tiny(case, tmp_path / "route")
    assert r.passed, r.summary()


# The good variants' full sign-off (DRC both engines, LVS, tt/ss simulation, abutment array)
# runs once for the whole library in tests/test_4_library.py; this file keeps the cell's own
# damaged copies and routing checks.
