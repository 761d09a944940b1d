"""Level 4: the whole per-cell sign-off (check.build_cell + check.signoff: the cell between
taps, Magic and KLayout DRC, extraction, netgen LVS, tt/ss simulation) on real cells.
A good inv passes everything; each damaged stick in tests/cases/damaged/ is caught by the
check it names. Every run works on copies under tmp_path: nothing is written to cells/ or build/."""
import shutil
import time
from pathlib import Path

import pytest

from alkeep import bench, cells, check
from alkeep.signoff.klayout_drc import parse_lyrdb

REPO_CELLS = cells.CELLS_DIR
DAMAGED = Path(__file__).parent / "cases" / "damaged"


def _folder(name):
    """The repository folder holding cell `name` (a variant lives in its base folder)."""
    for path in REPO_CELLS.glob("*/cell.yaml"):
        if name == path.parent.name or name in cells.names_in(path):
            return path.parent.name
    raise KeyError(name)


@pytest.fixture
def pipeline(tmp_path, monkeypatch):
    """run(subject, damaged_stick=None, also=()) -> (signoff result, KLayout rule names).
    Copies the cells into tmp_path/cells (the damaged stick replacing the subject's), points
    the registry, build folder and sign-off folder at tmp_path, builds and signs off."""
    build = tmp_path / "build"
    monkeypatch.setattr(cells, "CELLS_DIR", tmp_path / "cells")
    monkeypatch.setattr(cells, "BUILD", build)
    monkeypatch.setattr(bench, "BUILD", build)
    monkeypatch.setattr(check, "SIGNOFF", build / "signoff")

    def run(subject, damaged_stick=None, also=()):
        names = {subject, check.TAP, *also}
        folders = {n: _folder(n) for n in names}           # a variant's folder
        for folder in set(folders.values()):
            shutil.copytree(REPO_CELLS / folder, tmp_path / "cells" / folder)
        if damaged_stick:
            base = folders[subject]
            shutil.copyfile(DAMAGED / damaged_stick, tmp_path / "cells" / base / f"{base}.stick")
        t0 = time.monotonic()
        for name in names:
            check.build_cell(cells.find(name))
        selected = [cells.find(n) for n in (subject, *also)]
        assert all(tmp_path in c.build.parents and tmp_path in c.folder.parents for c in selected)
        result = check.signoff(selected, progress=lambda msg: None, jobs=2, array=False)
        print(f"[time] {subject} {damaged_stick or 'good'}: {time.monotonic() - t0:.1f} s")
        for r in result["cells"].values():
            print(r.verdict(), r.lvs if r.lvs != "match" else "", r.errors or "")
        kl_rules = {m.rule for m in parse_lyrdb(check.SIGNOFF / "alkeep_signoff.lyrdb")}
        return result, kl_rules
    return run


def test_good_inv_passes_everything(pipeline):
    result, kl_rules = pipeline("inv")
    r = result["cells"]["inv"]
    assert r.magic_drc == 0 and r.klayout_drc == 0 and not kl_rules, (r.figures, kl_rules)
    assert r.lvs == "match"
    assert r.sim == {"tt": "pass", "ss": "pass"}
    assert not r.errors and r.passed


def test_li_spacing_caught_by_both_drc_engines(pipeline):
    result, kl_rules = pipeline("inv", "inv_li_spacing.stick")
    r = result["cells"]["inv"]
    assert r.magic_drc > 0 and any("li.3" in rule for rule in r.figures["magic_drc_rules"]), r.figures
    assert r.klayout_drc > 0 and "li.3" in kl_rules, kl_rules
    assert not r.passed


@pytest.mark.parametrize("subject, stick, lvs_says, sim_fails", [
    ("inv", "inv_no_ndrain_contact.stick", "badnets", True),        # nfet drain on a net of its own
    ("tie", "tie_pins_swapped.stick", "failed pin matching", True),
    ("cbuf", "cbuf_inner_cut.stick", "badnets", True),              # stage-2 gate floats
    ("cbuf_ao", "cbuf_ao_on_vpwr.stick", "failed pin matching", True),  # pull-ups drawn to VPWR
    # two inputs of an asymmetric cell (stack position) swapped: A & SLEEP_B is a symmetric
    # function, so only LVS can see it
    ("isolo", "isolo_inputs_swapped.stick", "failed pin matching", False),
])
def test_damage_fails_lvs_and_simulation(pipeline, subject, stick, lvs_says, sim_fails):
    result, _ = pipeline(subject, stick)
    r = result["cells"][subject]
    assert r.magic_drc == 0 and r.klayout_drc == 0       # no DRC fault: LVS must catch it
    assert r.lvs != "match" and lvs_says in r.lvs, r.lvs
    if sim_fails:   # a corner fails its truth table, or ngspice cannot solve (floating gate)
        assert r.sim.get("tt") != "pass" and r.sim.get("ss") != "pass", r.sim
        assert any(v != "pass" for v in r.sim.values()) or r.errors, (r.sim, r.errors)
    assert not r.passed


def test_tap_without_via1_fails_port_join(pipeline):
    # A tap alone is refused by the KLayout step (no device to check), so the damaged tap is
    # signed off beside an inv, which also sits between the damaged taps.
    result, _ = pipeline("tap", "tap_no_via1.stick", also=("inv",))
    r = result["cells"]["tap"]
    assert "VPB" in r.lvs and "KAPWR" in r.lvs, r.lvs
    assert not r.passed


def test_tap_vpwr_without_strap_fails_port_join(pipeline):
    # the VPWR-well tap (a `?well=vpwr` variant of tap.stick) with its li1 strap to the VPWR rail
    # removed: its n-tap (VPB) is on no supply, and the join VPB = VPWR fails
    result, _ = pipeline("tap_vpwr", "tap_vpwr_no_strap.stick", also=("inv",))
    r = result["cells"]["tap_vpwr"]
    assert "VPB" in r.lvs and "VPWR" in r.lvs, r.lvs
    assert not r.passed


def test_tap_vpwr_signs_off(pipeline):
    result, _ = pipeline("tap_vpwr", also=("inv",))
    r = result["cells"]["tap_vpwr"]
    assert r.magic_drc == 0 and r.klayout_drc == 0 and r.lvs == "match" and r.passed, r.verdict()
