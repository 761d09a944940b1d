"""Level 4: the retention flip-flop rdff and its sign-off bench (alkeep/retention.py).

The bench runs on the schematic netlist; a copy of that netlist with the shadow latch's save
node cut must fail it (Q wrong after wake). The layout cells/rdff/rdff.stick runs the whole
sign-off (DRC between taps, LVS, extracted simulation at tt and ss), and the damaged stick
tests/cases/damaged/rdff_save_cut.stick (the r-side save stack cut, drawn) must fail LVS and the
bench; tests/cases/damaged/rdff_island_tie_cut.stick (the KAPWR island's n-tap off KAPWR, DRC clean)
must fail LVS. The bench's expected Q at every check is rdff's Verilog model run in Icarus on the
same stimulus: the model must give the cell's stated values there, and damaged models (RESTORE
ignored, SAVE not copying) must not (against the extracted netlist: tests/test_4_library.py).
rdff sits in a VPWR row well: its only KAPWR-sourced pfets have their body on the
KAPWR island (cells.well_problems accepts it; the same pfets in VPB are refused). Routed:
the cell alone in a tiny design (tests/cases/route/rdff.yaml, every pin on a port) and three of
them in a chain (sharing CLK/SAVE/RESTORE, Q to D, abutting in a row and flipped in the next) route
with 0 violations and sign off (Magic/KLayout DRC 0, LVS match)."""
import re
from pathlib import Path

import pytest

import yaml

from alkeep import cells, check, design, netlist, retention, tile, views
from conftest import RDFF_MODEL_DAMAGE, damaged_rdff, route_tiny
from test_4_cells import pipeline  # noqa: F401  (the level-4 sign-off fixture)

DAMAGED = Path(__file__).parent / "cases" / "damaged"
ROUTE = Path(__file__).parent / "cases" / "route"


@pytest.fixture(scope="module")
def sch(tmp_path_factory):
    cell = cells.find("rdff")
    build = tmp_path_factory.mktemp("rdff")
    cells_build = cells.BUILD
    try:
        cells.BUILD = build
        netlist.write_schematic(cell)
        return cell, cell.out(".sch.spice")
    finally:
        cells.BUILD = cells_build


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_schematic_passes_retention_bench(sch, corner, tmp_path):
    cell, path = sch
    res = retention.bench(path, "rdff", corner, tmp_path)
    assert res.passed, res.failures
    assert 0 < res.clk_to_q["rise"] < 1e-9 and 0 < res.clk_to_q["fall"] < 1e-9, res.clk_to_q
    assert set(res.sleep_ikapwr) == {0, 1}
    for amps in res.sleep_ikapwr.values():
        assert 0 < amps < cell.spec["ikapwr_sleep_max_amp"], res.sleep_ikapwr
    # every check of Q (clocked values, both wakes) was made
    assert sum("RESTORE" in label for _, label, _, _ in res.checks) == 2


def test_model_gives_the_stated_q_on_the_bench_stimulus():
    """The Verilog model (Icarus, USE_POWER_PINS, VPWR off and on as in the bench) gives the
    value the cell's definition states at every check of the retention bench."""
    cell = cells.find("rdff")
    stimulus = retention.sequence()
    checks = stimulus[2]
    assert retention.model_q(cell, stimulus, cell.well) == [want for _, _, want in checks]
    labels = [label for _, label, _ in checks]
    assert sum("RESTORE" in l for l in labels) == 2 and sum("SAVE" in l for l in labels) == 4, labels
    assert retention.compare_model([(t, l, w, w * retention.VDD) for t, l, w in checks],
                                   [w for _, _, w in checks]) == []


@pytest.mark.parametrize("damage", sorted(RDFF_MODEL_DAMAGE))
def test_damaged_model_disagrees_with_the_definition(damage):
    """A model that ignores RESTORE, or whose SAVE does not copy, gives Q = x after wake and
    RESTORE (VPWR off lost the flop; nothing or nothing saved is written back)."""
    cell = cells.find("rdff")
    stimulus = retention.sequence()
    text = damaged_rdff(views.verilog(cell), damage)
    got = retention.model_q(cell, stimulus, cell.well, verilog=text)
    wrong = [label for (_, label, want), q in zip(stimulus[2], got) if q != want]
    assert len(wrong) == 2 and all("after wake and RESTORE" in l for l in wrong), wrong


def test_rdff_sits_in_a_vpwr_well(sch, monkeypatch):
    """rdff is declared for a switched (VPWR) row well: its KAPWR-sourced pfets are the shadow's
    hvt pull-ups, whose body is KAPWR (their n-well island), so well_problems accepts it."""
    cell, path = sch
    monkeypatch.setattr(cells, "BUILD", path.parent.parent.parent)
    assert cell.well == "vpwr" and cell.out(".sch.spice") == path
    assert sorted(cells.kapwr_pfets(cell)) == ["xpsh1", "xpsh2"]
    assert cells.kapwr_pfets(cell, in_row_well_only=True) == []
    assert cells.well_problems(cell) == []


def test_kapwr_pfet_in_row_well_refused_in_vpwr_cell(sch, tmp_path, monkeypatch):
    """Damaged copy of rdff's netlist: the shadow pull-ups' body moved from their KAPWR island to
    the row well (VPB). A KAPWR-sourced pfet in VPB must not sit in a VPWR well: refused."""
    cell, path = sch
    text = path.read_text()
    bad, n = re.subn(r"(xpsh\d\n\+ \S+ \S+ KAPWR) KAPWR", r"\1 VPB", text)
    assert n == 2, "shadow pull-ups not found"
    build = tmp_path / "build"
    (build / "cells" / "rdff").mkdir(parents=True)
    (build / "cells" / "rdff" / "rdff.sch.spice").write_text(bad)
    monkeypatch.setattr(cells, "BUILD", build)
    problems = cells.well_problems(cell)
    assert len(problems) == 1 and "xpsh1" in problems[0] and "row well (VPB)" in problems[0], problems


def test_shadow_nodes_found(sch):
    _, path = sch
    assert sorted(retention.shadow_nodes(path, "rdff")) == ["r", "rb"]


def test_save_node_cut_fails_bench(sch, tmp_path):
    """The save stack's drain cut off the shadow node r: a saved 0 is never written, so Q is
    wrong after wake."""
    _, path = sch
    text = path.read_text()
    cut, n = re.subn(r"(xnsq\n\+ )r ", r"\1r_cut ", text)
    assert n == 1, "save device of node r not found"
    damaged = tmp_path / "rdff_save_cut.sch.spice"
    damaged.write_text(cut)
    res = retention.bench(damaged, "rdff", "tt", tmp_path / "bench")
    assert not res.passed
    assert any("after wake" in f for f in res.failures), res.failures


def test_rdff_stick_and_damaged_exist():
    """A laid-out cell is tested: neither the stick nor the planted faults may go missing."""
    assert (cells.CELLS_DIR / "rdff" / "rdff.stick").is_file()
    assert (DAMAGED / "rdff_save_cut.stick").is_file()
    assert (DAMAGED / "rdff_island_tie_cut.stick").is_file()
    assert not cells.find("rdff").pending and "rdff" in cells.names()


def test_rdff_save_cut_caught(pipeline):
    result, _ = pipeline("rdff", "rdff_save_cut.stick")
    r = result["cells"]["rdff"]
    assert r.lvs != "match"
    assert r.sim.get("tt") != "pass" and "after wake" in r.sim.get("tt", ""), r.sim
    assert not r.passed


def test_rdff_island_tie_cut_caught(pipeline):
    """The KAPWR island's n-tap cut off KAPWR (tests/cases/damaged/rdff_island_tie_cut.stick): the
    island floats under its own label, the pull-ups' body is no longer KAPWR. DRC is clean, so LVS
    must catch it."""
    result, _ = pipeline("rdff", "rdff_island_tie_cut.stick")
    r = result["cells"]["rdff"]
    assert r.magic_drc == 0 and r.klayout_drc == 0, r.figures
    assert r.lvs != "match"
    assert not r.passed


def _route(case, out):
    r = route_tiny(case, out)
    assert r.passed, r.summary()
    return r


def test_rdff_routes_in_a_tiny_design(tmp_path):
    r = _route(ROUTE / "rdff.yaml", tmp_path / "route")


def test_rdff_chain_routes(tmp_path):
    """Three flip-flops from the tiny design, Q of each on D of the next: two abut in a row, one sits
    in the flipped row above (a router via1 beside a CLK via1 of the cell, invisible in the LEF, once
    made a via.2 error here)."""
    d = yaml.safe_load((ROUTE / "rdff.yaml").read_text())
    u0 = d["instances"][0]
    nets = ["d_i", "q0", "q1", "q_o"]
    d["name"] = "pa_rdff_chain"
    d["instances"] = [{**u0, "name": f"u{k}", "pins": {**u0["pins"], "D": nets[k], "Q": nets[k + 1]}}
                      for k in range(3)]
    case = tmp_path / "rdff_chain.yaml"
    case.write_text(yaml.safe_dump(d, sort_keys=False))
    r = _route(case, tmp_path / "route")


# The good variants' full sign-off (DRC both engines, LVS, tt/ss simulation, abutment array)
# runs once for the whole library in tests/test_4_library.py; this file keeps the cell's own
# damaged copies and routing checks.
