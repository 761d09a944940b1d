"""Level 4: scl_buf sign-off (check.build_cell + check.signoff) on copies under tmp_path.

cm variants: DRC (between taps and in the abutment array), LVS and tt/ss truth table pass.
dt variants: the layout (rowwell none) has no VPB port while the schematic keeps an unused one,
and the shared flow cannot sign that off yet (see test_dt_full_signoff). Until it can, the dt
checks here run LVS against the schematic without its unconnected VPB pin and simulate the
extracted netlist through an adapter subckt that adds VPB back unconnected.
Planted fault (issue 3): the Y island's n-tap strap cut (body of one DTPMOS load floating):
LVS finds it (the islands carry their own labels, well_y / well_y_n: labelled Y they would be
joined to Y by name and hide the cut); the simulation shows split output levels, not a failure."""
import re
import shutil
import time
from pathlib import Path

import pytest

from alkeep import bench, cells, check, extract, scl
from alkeep.signoff import lvs

REPO_CELLS = cells.CELLS_DIR
DAMAGED = Path(__file__).parent / "cases" / "damaged"
CM = ["scl_buf_cm_t1", "scl_buf_cm_t2", "scl_buf_cm_t4"]
DT = ["scl_buf_dt_t1", "scl_buf_dt_t2"]          # dt_t4 is not drawn yet


@pytest.fixture
def pipeline(tmp_path, monkeypatch):
    """run(names, damaged_stick=None, array=False) -> signoff result, on copies of scl_buf and tap."""
    build = tmp_path / "build"
    monkeypatch.setattr(cells, "CELLS_DIR", tmp_path / "cells")
    monkeypatch.setattr(cells, "BUILD", build)
    monkeypatch.setattr(bench, "BUILD", build)
    monkeypatch.setattr(check, "SIGNOFF", build / "signoff")

    def run(names, damaged_stick=None, array=False):
        for folder in ("scl_buf", "scl_bias", check.TAP):
            shutil.copytree(REPO_CELLS / folder, tmp_path / "cells" / folder)
        if damaged_stick:
            shutil.copyfile(DAMAGED / damaged_stick, tmp_path / "cells" / "scl_buf" / "scl_buf.stick")
        t0 = time.monotonic()
        for name in (*names, check.TAP):
            check.build_cell(cells.find(name))
        selected = [cells.find(n) for n in names]
        assert all(tmp_path in c.build.parents for c in selected)
        result = check.signoff(selected, progress=lambda msg: None, jobs=2, array=array)
        print(f"[time] {names} {damaged_stick or 'good'}: {time.monotonic() - t0:.1f} s")
        for r in result["cells"].values():
            print(r.verdict(), r.lvs if r.lvs != "match" else "", r.errors or "", r.figures)
        return result
    return run


def without_vpb(cell):
    """(LVS result, {corner: truth_bench result}) of a dt variant, VPB left out (see module doc)."""
    sch = cell.out(".sch.spice").read_text()
    lines, head = sch.splitlines(), False
    for k, line in enumerate(lines):
        if line.lower().startswith(f".subckt {cell.name.lower()}"):
            head = True
        elif not line.startswith("+"):
            head = False
        if head:
            lines[k] = re.sub(r"\bVPB\b ?", "", line)
        else:
            assert not re.search(r"\bVPB\b", line), f"VPB is used in the dt schematic: {line}"
    stripped = cell.build / f"{cell.name}.novpb.sch.spice"
    stripped.write_text("\n".join(lines) + "\n")
    lay = extract.extract_lvs(cell.out(".mag"), cell.name, cell.build, devices=True)
    res = lvs.lvs(lay, cell.name, stripped, cell.name, cell.build / "lvs_novpb.out")
    pex = extract.extract_pex(cell.out(".mag"), cell.name, cell.build, devices=True)
    ports = cell.inputs + cell.outputs
    adapt = cell.build / f"{cell.name}.adapt.spice"
    adapt.write_text(f".include {pex.resolve()}\n"
                     f".subckt {cell.name}_adapt {' '.join(ports)} VPWR VGND KAPWR VBN VPB VNB\n"
                     f"X1 {' '.join(ports)} VPWR VGND KAPWR VBN VNB {cell.name}\n.ends\n")
    setup = scl.setup_for(cell, pex)
    setup.netlist, setup.subckt = adapt, f"{cell.name}_adapt"
    sims = {c: scl.truth_bench(setup, c, check.SCL_SIGNOFF_ISS, workdir=cell.build / f"bench_novpb_{c}")
            for c in check.CORNERS}
    return res, sims


def test_cm_variants_pass_signoff(pipeline):
    result = pipeline(CM, array=True)
    for name in CM:
        r = result["cells"][name]
        assert r.passed, r.verdict()
        assert r.lvs == "match"
    assert result["array"]["magic_drc"] == 0 and result["array"]["klayout_drc"] == 0, result["array"]


def test_dt_variants_without_vpb(pipeline):
    result = pipeline(DT)
    for name in DT:
        r = result["cells"][name]
        assert r.magic_drc == 0 and r.klayout_drc == 0, r.verdict()
        res, sims = without_vpb(cells.find(name))
        assert res.passed, res.reasons
        for corner, s in sims.items():
            assert s["passed"], (corner, s["failures"][:5])


@pytest.mark.xfail(strict=True, reason="shared flow: a rowwell-none cell has no VPB port (LVS pin "
                   "matching, bench port list), and neighbours' row-well overhang across VPWR meets "
                   "its p-well in the abutment array")
def test_dt_full_signoff(pipeline):
    result = pipeline(DT, array=True)
    assert all(r.passed for r in result["cells"].values())
    assert result["array"]["magic_drc"] == 0 and result["array"]["klayout_drc"] == 0


def test_dt_island_tie_cut_fails_lvs_and_simulation(pipeline):
    name = "scl_buf_dt_t1"
    result = pipeline([name], "scl_buf_dt_tie_cut.stick")
    r = result["cells"][name]
    assert r.magic_drc == 0 and r.klayout_drc == 0       # no DRC fault: LVS must catch it
    assert r.lvs != "match" and not r.passed
    res, sims = without_vpb(cells.find(name))
    assert not res.passed, "LVS misses the floating island"
    assert any("badnets" in x or "badelements" in x or "match uniquely" in x for x in res.reasons), res.reasons
    # Simulation: with the kit models the floating island settles near VPWR (about 1.77 V at tt)
    # instead of following Y, so the Y load loses its forward body bias: the truth table still
    # passes and the swing does not collapse, but the two output levels split apart. The good
    # cell's differential output is symmetric (|Y-Y_N| for Y=0 and Y=1 within 3 %); the damaged
    # one differs by 37 % (tt) and 48 % (ss).
    for corner, s in sims.items():
        assert asymmetry(s) > 1.2, (corner, asymmetry(s), s["failures"][:3])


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
    _, sims = without_vpb(cells.find(name))
    for corner, s in sims.items():
        assert 1 / 1.05 < asymmetry(s) < 1.05, (corner, asymmetry(s))
