"""Sign-off tools: each check passes on a good small layout and fails on a damaged copy.

Layouts are drawn by the Magic Tcl scripts in tests/cases/signoff/ into a tmp folder;
schematics there are hand-written SPICE."""
import time
from pathlib import Path

import pytest

from alkeep.errors import AlkeepError
from alkeep.extract import check_same_ports, extract_lvs, extract_pex, subckt_ports
import alkeep.signoff.klayout_drc as klayout_module
from alkeep.signoff import run_magic, tcl_quote
from alkeep.signoff.klayout_drc import klayout_drc, place_for_drc
from alkeep.signoff.lvs import lvs, verdict
from alkeep.signoff.magic_drc import magic_drc, magic_drc_many

CASES = Path(__file__).parent / "cases" / "signoff"
VARIANTS = [("inv", "none"), ("inv", "spacing"), ("inv", "contact"), ("inv", "width"),
            ("nand2", "none"), ("nand2", "swap"), ("empty", "none"),
            ("pair", "none")]


def timed(label, fn, *args, **kwargs):
    start = time.monotonic()
    result = fn(*args, **kwargs)
    print(f"[time] {label}: {time.monotonic() - start:.2f} s")
    return result


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    """(cell, damage) -> folder holding <cell>.mag and <cell>.gds."""
    root = tmp_path_factory.mktemp("signoff")
    folders = {}
    start = time.monotonic()
    for cell, damage in VARIANTS:
        folder = root / f"{cell}-{damage}"
        script = (f"set cell {cell}\nset damage {damage}\nset outdir [pwd]\n"
                  f"source {tcl_quote(CASES / (cell + '.tcl'))}\n")
        run_magic(script, folder, "draw")
        assert (folder / f"{cell}.mag").is_file() and (folder / f"{cell}.gds").is_file()
        folders[cell, damage] = folder
    print(f"[time] drawing {len(VARIANTS)} layouts: {time.monotonic() - start:.2f} s")
    return folders


def mag(layouts, cell, damage="none"):
    return layouts[cell, damage] / f"{cell}.mag"


def gds(layouts, cell, damage="none"):
    return layouts[cell, damage] / f"{cell}.gds"


# ---- Magic DRC ----

def test_magic_drc_good_cells_clean(layouts, tmp_path):
    results = timed("magic DRC, 3 cells in one run", magic_drc_many,
                    [(mag(layouts, "inv"), "inv"), (mag(layouts, "nand2"), "nand2"),
                     (mag(layouts, "pair"), "pair")], tmp_path)
    for r in results.values():
        assert r.clean, (r.cell, r.errors)   # taps included: no nwell.4 / LU faults


def test_magic_drc_flags_spacing(layouts):
    r = timed("magic DRC, 1 cell", magic_drc, mag(layouts, "inv", "spacing"), "inv")
    assert r.count > 0
    assert any("li.3" in rule for rule in r.by_rule()), r.errors
    rule, boxes = r.errors[0]
    assert all(len(b) == 4 and -1 < b[0] < 2 for b in boxes)   # boxes in um


def test_magic_drc_refuses_empty_cell(layouts):
    with pytest.raises(AlkeepError, match="no paint"):
        magic_drc(mag(layouts, "empty"), "empty")


def test_run_magic_reports_tcl_errors(tmp_path):
    with pytest.raises(AlkeepError, match="no_such_command"):
        run_magic("no_such_command 1 2", tmp_path, "bad")


# ---- KLayout DRC (kit deck) ----

def test_klayout_drc_good_row_clean(layouts, tmp_path):
    row = tmp_path / "row.gds"
    placed = place_for_drc([(gds(layouts, "inv"), "inv"), (gds(layouts, "nand2"), "nand2")], row)
    r = timed("klayout DRC, row of 2 cells", klayout_drc, row, "alkeep_drc_row",
              tmp_path / "row.lyrdb")
    assert r.clean, r.by_cell(placed)


def test_klayout_drc_flags_spacing(layouts, tmp_path):
    row = tmp_path / "row.gds"
    placed = place_for_drc([(gds(layouts, "nand2"), "nand2"),
                            (gds(layouts, "inv", "spacing"), "inv")], row)
    r = timed("klayout DRC, row with a damaged cell", klayout_drc, row, "alkeep_drc_row",
              tmp_path / "row.lyrdb")
    assert r.by_rule().get("li.3", 0) > 0, r.by_rule()
    assert set(r.by_cell(placed)) == {"inv"}


def test_klayout_drc_refuses_empty_gds_without_devices_too(layouts, tmp_path):
    with pytest.raises(AlkeepError, match="draws nothing"):
        klayout_drc(gds(layouts, "empty"), "empty", tmp_path / "empty.lyrdb", devices=False)


def test_klayout_drc_refuses_empty_gds(layouts, tmp_path):
    with pytest.raises(AlkeepError, match="no device"):
        klayout_drc(gds(layouts, "empty"), "empty", tmp_path / "empty.lyrdb")


def test_klayout_drc_refuses_run_without_rule_groups(layouts, tmp_path, monkeypatch):
    # Without feol/beol/offgrid the deck checks almost nothing and reports clean.
    monkeypatch.setattr(klayout_module, "DECK_FLAGS", {})
    with pytest.raises(AlkeepError, match="did not run its FEOL section"):
        klayout_drc(gds(layouts, "inv", "spacing"), "inv", tmp_path / "inv.lyrdb")


# ---- Extraction ----

def test_extract_lvs_ports_and_devices(layouts, tmp_path):
    out = timed("extract_lvs", extract_lvs, mag(layouts, "nand2"), "nand2", tmp_path)
    assert out == tmp_path / "nand2.lvs.spice"
    assert subckt_ports(out, "nand2") == ["A", "B", "Y", "VPWR", "VGND"]
    assert (tmp_path / "nand2.ext").is_file()


def test_extract_flattens_parent_labels(layouts, tmp_path):
    out = extract_lvs(mag(layouts, "pair"), "pair", tmp_path)
    assert subckt_ports(out, "pair") == ["A", "Y", "VPWR", "VGND"]
    devices = [l.split() for l in out.read_text().splitlines() if l.startswith("X")]
    assert len(devices) == 4
    assert sum(d[1:3] == ["Y", "A"] for d in devices) == 2   # the first inverter's pins


def test_extract_refuses_empty_and_missing(layouts, tmp_path):
    with pytest.raises(AlkeepError, match="no netlist|no devices"):
        extract_lvs(mag(layouts, "empty"), "empty", tmp_path)
    with pytest.raises(AlkeepError, match="not found"):
        extract_lvs(tmp_path / "missing.mag", "missing", tmp_path)


@pytest.mark.parametrize("resistance", [False, True])
def test_extract_pex(layouts, tmp_path, resistance):
    out = timed(f"extract_pex resistance={resistance}", extract_pex,
                mag(layouts, "nand2"), "nand2", tmp_path, resistance=resistance)
    lvs_out = extract_lvs(mag(layouts, "nand2"), "nand2", tmp_path / "lvs")
    assert subckt_ports(out, "nand2") == subckt_ports(lvs_out, "nand2")
    lines = out.read_text().splitlines()
    assert any(l.startswith("C") for l in lines)
    assert any(l.startswith("R") for l in lines) == resistance


def test_check_same_ports_flags_reordered_ports(tmp_path):
    a, b = tmp_path / "a.spice", tmp_path / "b.spice"
    a.write_text(".subckt c A B VPWR\nX0 A B VPWR VPWR p w=1 l=0.15\n.ends\n")
    b.write_text(".subckt c B A\n+ VPWR\nX0 A B VPWR VPWR p w=1 l=0.15\n.ends\n")
    check_same_ports(a, a, "c")
    with pytest.raises(AlkeepError, match="differ"):
        check_same_ports(a, b, "c")


# ---- LVS ----

def run_lvs(layouts, tmp_path, cell, damage):
    lay = extract_lvs(mag(layouts, cell, damage), cell, tmp_path / "ext")
    return timed(f"lvs {cell}/{damage}", lvs, lay, cell, CASES / f"{cell}.sch.spice", cell,
                 tmp_path / f"{cell}.lvs.out")


@pytest.mark.parametrize("cell", ["inv", "nand2"])
def test_lvs_good_cells_pass(layouts, tmp_path, cell):
    r = run_lvs(layouts, tmp_path, cell, "none")
    assert r.passed, r.reason


def test_lvs_fails_missing_contact(layouts, tmp_path):
    r = run_lvs(layouts, tmp_path, "inv", "contact")
    assert not r.passed
    assert "badnets" in r.reason


def test_lvs_fails_swapped_inputs(layouts, tmp_path):
    r = run_lvs(layouts, tmp_path, "nand2", "swap")
    assert not r.passed
    assert "failed pin matching" in r.reason


def test_lvs_fails_width_change(layouts, tmp_path):
    r = run_lvs(layouts, tmp_path, "inv", "width")
    assert not r.passed
    assert "Property errors were found" in r.reason and "0.55" in r.reason


def test_lvs_verdict_needs_every_condition(tmp_path):
    report = "Final result: Circuits match uniquely.\n"
    clean = tmp_path / "clean.json"
    clean.write_text('[{"name": ["c", "c"], "badnets": [], "badelements": []}]')
    assert verdict(report, clean) == []
    assert verdict("Final result: Netlists do not match.\n", clean)
    assert verdict(report + "Property errors were found.\n", clean)
    assert verdict(report + "Final result: Top level cell failed pin matching.\n", clean)
    assert verdict(report, tmp_path / "missing.json")
    bad = tmp_path / "bad.json"
    bad.write_text('[{"name": ["c", "c"], "badnets": [], "badelements": [["X0", "X1"]]}]')
    assert "badelements" in " ".join(verdict(report, bad))


def test_parasitic_capacitors_sorted_whatever_magic_order(tmp_path):
    from alkeep.extract import sort_capacitors
    head = "* x\n.subckt c A B VGND\nX0 A B VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
    one, two = tmp_path / "1.spice", tmp_path / "2.spice"
    one.write_text(head + "C0 B VGND 2f\nC1 A B 1f\n.ends\n")
    two.write_text(head + "C0 A B 1f\nC1 B VGND 2f\n.ends\n")
    sort_capacitors(one), sort_capacitors(two)
    assert one.read_text() == two.read_text()
    assert "C0 A B 1f\nC1 B VGND 2f\n.ends" in one.read_text()
