"""Level 7: a placed and routed block of every row cell signs off (OpenROAD, KLayout deck,
Magic DRC, netgen LVS, power grid), and each of those checks fails on a damaged copy.

Everything is written under build/block/ (damaged copies in build/block/damaged_*)."""
import re
import time
from pathlib import Path

import klayout.db as db
import pytest

from alkeep import block, cells, lefcheck
from alkeep.errors import SourceError
from alkeep.signoff import klayout_drc, lvs, magic_drc

CASES = Path(__file__).parent / "cases" / "block"
OUT = block.OUT


def timed(label, fn, *args, **kwargs):
    start = time.monotonic()
    result = fn(*args, **kwargs)
    print(f"[time] {label}: {time.monotonic() - start:.2f} s")
    return result


@pytest.fixture(scope="module")
def built():
    """Every library cell's views (built here if missing)."""
    needed = [n for n in cells.names()
              if not all((cells.find(n).build / f"{n}{s}").is_file() for s in (".lef", ".gds", ".mag", ".sch.spice"))]
    if needed:
        from alkeep import check
        for n in needed:
            timed(f"build {n}", check.build_cell, cells.find(n))
    return cells.names()


@pytest.fixture(scope="module")
def report(built):
    r = timed("block flow", block.run)
    print(r.summary())
    return r


def damaged_dir(name) -> Path:
    out = OUT / f"damaged_{name}"
    out.mkdir(parents=True, exist_ok=True)
    return out


# --- the block ---------------------------------------------------------------------

def test_block_signs_off(report):
    assert report.pnr.route_drc == 0, report.pnr.log
    assert report.pnr.grid_connected, report.pnr.power_grid
    assert report.klayout_drc == 0, report.klayout_rules
    assert report.magic_drc == 0, report.magic_rules
    assert report.lvs == [], report.lvs
    assert report.lef_problems == [], report.lef_problems
    assert report.passed


def readme_block_exceptions(readme: str) -> set[str]:
    """The cells the README's every-cell block paragraph names as left out of the block."""
    para = readme[readme.index("- The every-cell block"):]
    para = para[:para.index("\n- ", 3)]
    return set(re.findall(r"The exception is `(\w+)`", para)) | set(re.findall(r"exceptions? (?:are|is) `(\w+)`", para))


def test_readme_names_what_the_block_leaves_out():
    """README: the every-cell block holds every library cell but the ones it names; those are
    exactly the cells block.library_cells() leaves out."""
    readme = (block.REPO / "README.md").read_text()
    left_out = set(cells.names()) - set(block.library_cells())
    assert readme_block_exceptions(readme) == left_out
    # damaged: a README that names no exception, or the wrong one
    assert readme_block_exceptions(readme.replace("The exception is `tap_vpwr`", "It holds them all")) != left_out
    assert readme_block_exceptions(readme.replace("The exception is `tap_vpwr`", "The exception is `tap`")) != left_out


def test_block_holds_every_cell(report, built):
    placed = set(report.pnr.components.values())
    # every cell but the VPWR-well tap (the block is one KAPWR well; tap_vpwr is placed and
    # signed off in the tiled macros, test_8_tile and test_9_macro)
    assert set(built) - set(block.library_cells()) == {"tap_vpwr"}
    assert set(block.library_cells()) <= placed, sorted(set(block.library_cells()) - placed)
    # instances of the Verilog are all placed, under their own cells
    module = block.read_verilog(block.FLOW / "every_cell.v")
    for inst in module.instances:
        assert report.pnr.components.get(inst.name) == inst.cell, inst.name
    # the power grid was checked for every supply, after the pdn and after routing and fill
    assert set(report.pnr.power_grid) == {f"{s} {n}" for s in ("pdn", "final") for n in block.GRID_NETS}


def test_missing_cell_is_reported(report, built):
    without_decap = {k: v for k, v in report.pnr.components.items() if v != "decap"}
    assert block.missing_cells(without_decap) == ["decap"]
    assert block.missing_cells(report.pnr.components) == []


# --- damaged copies ----------------------------------------------------------------

def test_power_grid_fails_with_rail_off_the_cells(built):
    """VBN rails drawn 0.68 um off the cells' VBN rails: the straps meet only the stray rails.
    The grid is checked right after pdngen (routing over rails that cross the cells' pins is not
    the point, and the router can spend many minutes on it)."""
    rails = {"KAPWR": (3.06, 0.28), "VBN": (1.70, 0.28)}
    r = timed("damaged pnr", block.run_pnr, damaged_dir("rail"), met2_rails=rails, stop_after="pdn")
    assert r.ok, r.log
    assert r.power_grid["pdn VBN"] != "ok", r.power_grid
    assert all(r.power_grid[f"pdn {n}"] == "ok" for n in ("VPWR", "VGND", "KAPWR")), r.power_grid
    assert "Unconnected instance" in (r.log.parent / "power_grid_pdn_VBN.rpt").read_text()


def test_route_violations_are_counted():
    """OpenROAD's count and its report's list: the larger one wins; missing count is -1."""
    log = "ALKEEP_POWER_GRID final VPWR ok\nALKEEP_ROUTE_DRC 0\n"
    grid, drvs = block.parse_pnr_log(log, CASES / "route_drc_2.rpt")
    assert drvs == 2 and grid == {"final VPWR": "ok"}
    assert block.parse_pnr_log("ALKEEP_ROUTE_DRC 3\n")[1] == 3
    assert block.parse_pnr_log("no count here\n")[1] == -1
    r = block.BlockReport(block.PnrResult(ok=True, route_drc=2), klayout_drc=0, magic_drc=0, lvs=[])
    assert not r.passed



GRID_OK = {f"{s} {n}": "ok" for s in ("pdn", "final") for n in block.GRID_NETS}


@pytest.mark.parametrize("field, value", [("route_drc", 1), ("route_drc", -1), ("klayout_drc", 1),
                                          ("klayout_drc", -1), ("magic_drc", 1), ("magic_drc", -1)])
def test_block_verdict_counts_each_side(field, value):
    """Every count's limit is 0: one violation (or -1, not counted) fails the block, none passes."""
    def report(**over):
        pnr = block.PnrResult(ok=True, route_drc=over.pop("route_drc", 0), power_grid=dict(GRID_OK))
        return block.BlockReport(pnr, **{"klayout_drc": 0, "magic_drc": 0, "lvs": [], **over})
    assert report().passed
    assert not report(**{field: value}).passed


def _damaged_gds(report, name, edit) -> Path:
    out = damaged_dir(name)
    ly = db.Layout()
    ly.read(str(report.gds))
    edit(ly, ly.cell(block.TOP))
    path = out / f"{block.TOP}.gds"
    ly.write(str(path))
    return path


def test_drc_fails_on_met1_sliver(report):
    """A 0.14 x 0.14 um met1 square 0.1 um above a VGND rail: met1 spacing and area."""
    def edit(ly, top):
        dbu = ly.dbu
        x, y = 10.0, 4.08 + 0.24 + 0.10
        top.shapes(ly.layer(68, 20)).insert(db.Box(*(round(v / dbu) for v in (x, y, x + 0.14, y + 0.14))))
    gds = _damaged_gds(report, "sliver", edit)
    kl = timed("klayout drc damaged", klayout_drc.klayout_drc, gds, block.TOP, gds.with_suffix(".lyrdb"))
    assert kl.count > 0
    assert any(r.startswith("m1.") for r in kl.by_rule()), kl.by_rule()
    mag = block.magic_layout(gds, gds.parent / "mag")
    md = timed("magic drc damaged", magic_drc.magic_drc, mag, block.TOP)
    assert md.count > 0 and any("met1" in r.lower() or "metal1" in r.lower() for r in md.by_rule()), md.by_rule()


def test_magic_drc_fails_without_taps(report):
    """The routed block with its tap cells taken out of the DEF: LU.2/LU.3 and nwell.4."""
    out = damaged_dir("notap")
    text = report.pnr.def_path.read_text()
    text = "".join(l for l in text.splitlines(True) if not re.match(r"\s*- (TAP|END)_\S+ tap ", l))
    comps = len(block.def_components_text(text))
    text = re.sub(r"^COMPONENTS \d+ ;", f"COMPONENTS {comps} ;", text, flags=re.M)
    (out / f"{block.TOP}.def").write_text(text)
    (out / "alkeep_site.lef").write_text((OUT / "alkeep_site.lef").read_text())
    used = sorted(set(block.def_components(out / f"{block.TOP}.def").values()))
    assert "tap" not in used
    gds = block.merge_gds(out / f"{block.TOP}.def", out / f"{block.TOP}.gds", used)
    md = timed("magic drc without taps", magic_drc.magic_drc, block.magic_layout(gds, out / "mag"), block.TOP)
    rules = md.by_rule()
    assert any("(LU.2)" in r for r in rules) and any("(LU.3)" in r for r in rules), rules


def test_lvs_fails_on_miswired_reference(report):
    """The reference with inv u_inv2 fed from HI instead of LO."""
    out = damaged_dir("lvs")
    src = (block.FLOW / "every_cell.v").read_text()
    bad = src.replace("u_inv2  (.A(lo)", "u_inv2  (.A(hi)")
    assert bad != src
    (out / "every_cell.v").write_text(bad)
    ref = block.reference_spice(block.read_verilog(out / "every_cell.v"), out / "every_cell.ref.spice")
    res = lvs.lvs(OUT / "lvs" / f"{block.TOP}.lvs.spice", block.TOP, ref, block.TOP, out / "lvs.out")
    assert not res.passed and res.reasons
    # and the good reference passes against the same layout netlist
    good = lvs.lvs(OUT / "lvs" / f"{block.TOP}.lvs.spice", block.TOP, OUT / "lvs" / f"{block.TOP}.ref.spice",
                   block.TOP, out / "lvs_good.out")
    assert good.passed, good.reasons


def test_verilog_reader_rejects_bad_input(tmp_path):
    bad = tmp_path / "bad.v"
    bad.write_text("module m (Y);\n  output Y;\n  inv u0 (n1, Y);\nendmodule\n")
    with pytest.raises(SourceError, match=r"bad.v:3: .*named pins"):
        block.read_verilog(bad)


# --- LEF pins against the layout -----------------------------------------------------

def _cell_paths(name):
    c = cells.find(name)
    return c.out(".lef"), c.out(".gds"), c.out(".mag")


def test_every_lef_matches_its_layout(built):
    for name in built:
        lef, gds, mag = _cell_paths(name)
        assert lefcheck.check_lef_pins(lef, gds, name, mag) == [], name


def test_shifted_lef_pin_fails(built):
    """Each pin of each cell, its first RECT moved by 1 um (x, then y): the check must fail."""
    tmp = damaged_dir("lef")
    count = 0
    for name in built:
        lef, gds, mag = _cell_paths(name)
        text = lef.read_text()
        for pin in lefcheck.parse_lef(lef)[name].pins:
            for dx, dy in ((1.0, 0.0), (0.0, 1.0)):
                bad = tmp / f"{name}_{pin}_{dx:g}_{dy:g}.lef"
                bad.write_text(lefcheck.shift_pin_rect(text, pin, dx, dy))
                problems = lefcheck.check_lef_pins(bad, gds, name, mag)
                assert any(f"pin {pin} " in p for p in problems), (name, pin, dx, dy)
                count += 1
    print(f"{count} shifted pin rects rejected")


@pytest.mark.parametrize("grow, ok", [(0.005, False), (-0.005, True)])
def test_lef_pin_one_grid_step_off_its_paint(grow, ok):
    """Every pin of inv, its first RECT grown by one 5 nm grid step to the right (one sliver off
    the paint: must fail), or shrunk by one step on every side (still on it: must pass)."""
    lef, gds, mag = _cell_paths("inv")
    text = lef.read_text()
    for pin in lefcheck.parse_lef(lef)["inv"].pins.values():
        _, x1, y1, x2, y2, _ = pin.rects[0]
        old = f"RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;"
        assert old in text, old
        new = (x1, y1, x2 + grow, y2) if grow > 0 else (x1 - grow, y1 - grow, x2 + grow, y2 + grow)
        bad = damaged_dir("lef") / f"inv_{pin.name}_grid_{grow:g}.lef"
        bad.write_text(text.replace(old, "RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*new), 1))
        problems = lefcheck.check_lef_pins(bad, gds, "inv", mag)
        assert (problems == []) is ok, (pin.name, problems)


def test_lef_pin_on_another_net_fails(built):
    """inv's pin A RECT replaced by a rect on Y's li1: paint is there, but of the wrong net."""
    lef, gds, mag = _cell_paths("inv")
    pins = lefcheck.parse_lef(lef)["inv"].pins
    a = pins["A"].rects[0]
    y = pins["Y"].rects[0]
    text = lef.read_text()
    old = f"RECT {a[1]:.3f} {a[2]:.3f} {a[3]:.3f} {a[4]:.3f} ;"
    assert old in text
    bad = damaged_dir("lef") / "inv_A_on_Y.lef"
    bad.write_text(text.replace(old, f"RECT {y[1]:.3f} {y[2]:.3f} {y[3]:.3f} {y[4]:.3f} ;", 1))
    problems = lefcheck.check_lef_pins(bad, gds, "inv", mag)
    assert any("pin A " in p and "net A" in p for p in problems), problems


def test_lef_size_mismatch_fails(built):
    lef, gds, mag = _cell_paths("inv")
    bad = damaged_dir("lef") / "inv_size.lef"
    bad.write_text(lef.read_text().replace("SIZE 1.380 BY 4.080", "SIZE 1.840 BY 4.080"))
    assert any("SIZE" in p for p in lefcheck.check_lef_pins(bad, gds, "inv", mag))
