"""Level 6: SCL Liberty views, one per corner and unit tail current (views/alkeep_scl_*.lib).
OpenSTA reads each without a warning; one arc of each, re-simulated by a separate deck (its own
replica-bias servo, the file's thresholds, an off-grid point), lands within 10 % of the tables;
a copy with that arc's delay halved fails; the power and bias statements are in the files.
Regenerating the six libraries takes ~15 min on 2 cores: `liberty.write_views` (the Liberty
stage of `alkeep cells build`) does it, not CI."""
import re

import pytest

from alkeep import cells, check, extract, liberty

TOLERANCE = 0.10
LIBS = liberty.scl_libraries()   # every corner x ISS but liberty.SCL_SKIPPED (ss 1 nA)
IDS = [f"{c}_{liberty.scl_name(iss)}" for c, iss in LIBS]


@pytest.fixture(scope="module")
def check_cells():
    """The re-simulated cell and the replica's reference cell, built and extracted."""
    out = []
    for name in (liberty.SCL_CHECK_CELL, liberty.SCL_REFERENCE):
        cell = cells.find(name)
        if not cell.out(".pex.spice").is_file() or not cell.out(".lef").is_file():
            check.build_cell(cell)
            extract.extract_pex(cell.out(".mag"), cell.name, cell.build, devices=True)
        out.append(cell)
    return out


def _path(corner, iss):
    path = liberty.scl_view_path(corner, iss)
    assert path.is_file(), f"{path} missing: run liberty.write_views() and commit views/"
    return path


@pytest.mark.parametrize("corner,iss", LIBS, ids=IDS)
def test_opensta_reads_scl_library_without_warning(corner, iss):
    bad, text = liberty.sta_read(_path(corner, iss))
    assert bad == [], text


@pytest.mark.parametrize("corner,iss", LIBS, ids=IDS)
def test_scl_independent_arc_within_10_percent(check_cells, tmp_path, corner, iss):
    assert liberty.scl_independent_arc(_path(corner, iss), corner, tmp_path, TOLERANCE) == []


def _halve_cell_rise(text, cell):
    """Halve every value of the first cell_rise table of `cell`."""
    start = text.index(f"cell ({cell})")
    at = text.index("cell_rise (", start)
    end = text.index(");", at)
    block = re.sub(r"-?\d+(\.\d+)?(e-?\d+)?", lambda m: f"{float(m.group(0)) * 0.5:.6g}",
                   text[at + len("cell_rise (delay_template)"):end])
    return text[:at + len("cell_rise (delay_template)")] + block + text[end:]


def test_halved_delay_fails_scl_independent_arc(check_cells, tmp_path):
    text = _path("tt", 1e-8).read_text()
    damaged = _halve_cell_rise(text, liberty.SCL_CHECK_CELL)
    assert damaged != text
    path = tmp_path / "halved.lib"
    path.write_text(damaged)
    problems = liberty.scl_independent_arc(path, "tt", tmp_path / "sim", TOLERANCE)
    assert len(problems) == 1 and "cell_rise" in problems[0], problems


def _q(v):
    return str(v).strip('"')


@pytest.mark.parametrize("corner,iss", LIBS, ids=IDS)
def test_scl_library_contents(corner, iss):
    """Name, VBN and levels in the header and voltage_map, thresholds from the levels, 5 x 5
    tables, differential pins, leakage = VDD x K x ISS, the power intent of every cell."""
    path = _path(corner, iss)
    text = path.read_text()
    g = liberty.read(path)
    c = liberty.corner(corner)
    assert str(g.args[0]) == liberty.scl_library(corner, iss) == f"alkeep_scl_{c.name}_{liberty.scl_name(iss)}"
    head = re.search(r"VBN = ([\d.]+) V;\s+t1 chain levels hi = ([\d.]+) V, lo = ([\d.]+) V", text)
    assert head, "header states VBN and the levels"
    vbn, hi, lo = map(float, head.groups())
    vmap = {str(a.value[0]): float(str(a.value[1])) for a in g.attributes if a.name == "voltage_map"}
    assert vmap["VBN"] == pytest.approx(vbn, abs=1e-4) and 0.2 < vbn < 0.8
    assert vmap["VPWR"] == c.vdd and hi <= c.vdd and 0.15 < hi - lo < 0.7
    pct = lambda name: float(str(g[name])) / 100 * c.vdd
    assert pct("input_threshold_pct_rise") == pytest.approx((hi + lo) / 2, abs=2e-4)
    assert pct("output_threshold_pct_fall") == pytest.approx((hi + lo) / 2, abs=2e-4)
    assert pct("slew_lower_threshold_pct_rise") == pytest.approx(lo + 0.2 * (hi - lo), abs=2e-4)
    assert pct("slew_upper_threshold_pct_fall") == pytest.approx(lo + 0.8 * (hi - lo), abs=2e-4)
    template = g.get_group("lu_table_template", "delay_template")
    slews, loads = liberty._numbers(template["index_1"]), liberty._numbers(template["index_2"])
    assert len(slews) >= 5 and len(loads) >= 5
    unit = (hi - lo) * 1e-15 / iss * 1e9     # ns: VSW x 1 fF / ISS
    assert slews[0] == pytest.approx(liberty.SCL_SLEW_UNITS[0] * unit, rel=1e-2)
    cgs = {str(x.args[0]): x for x in g.get_groups("cell")}
    assert {"scl_buf_cm_t1", "scl_buf_cm_t2", "scl_buf_cm_t4"} <= set(cgs)
    for name, cg in cgs.items():
        assert cells.find(name).kind == "scl"
        tail = int(cells.find(name).params["tail"])
        leak = float(str(cg["cell_leakage_power"]))          # nW
        # t1: the replica's tail current exactly; tK: K units on the same VBN, per unit -23 %
        # (tt 1 nA) to +15 % (ss 100 nA) of t1's (their extracted tails differ): as simulated
        if tail == 1:
            assert leak == pytest.approx(c.vdd * iss * 1e9, rel=0.02), name
        else:
            assert 0.7 <= leak / (c.vdd * tail * iss * 1e9) <= 1.2, name
        pg = {str(p.args[0]): _q(p["pg_type"]) for p in cg.get_groups("pg_pin")}
        assert pg["VPWR"] == "primary_power" and pg["VGND"] == "primary_ground"
        assert pg["KAPWR"] == "backup_power" and pg["VBN"] == "deeppwell"
        assert _q(cg.get_group("pg_pin", "VBN")["physical_connection"]) == "routing_pin"
        pins = {str(p.args[0]): p for p in cg.get_groups("pin")}
        for pin, p in pins.items():
            other = pin[:-2] if pin.endswith("_N") else pin + "_N"
            assert _q(p["complementary_pin"]) == other and other in pins, (name, pin)
            if p["direction"] == "input":
                assert float(str(p["capacitance"])) > 1e-4   # pF
        y = pins["Y"]
        timing = y.get_groups("timing")
        assert timing and not pins["Y_N"].get_groups("timing")
        rows = liberty._numbers(timing[0].get_group("cell_rise")["values"])
        assert len(rows) == len(slews) * len(loads)
        assert y.get_groups("internal_power")
