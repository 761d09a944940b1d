"""Level 6: Liberty views. The committed views/ equal a regeneration (relative 1e-3, absolute
1e-6 in file units: ns, pF, nW, pJ); OpenSTA reads them without a warning; one arc of each
logic cell re-simulated by a separate deck lands within 10 % of the tables. Damaged copies of
each check's input fail it. Needs built cells (`alkeep cells build`; test_4 builds them)."""
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from alkeep import REPO, liberty
from alkeep.errors import AlkeepError

CORNERS = ("tt", "ss")
pytestmark = pytest.mark.usefixtures("built_cells")
TOLERANCE = 0.10  # independent re-simulation vs interpolated table


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    """Both corners characterized afresh, one ngspice session each, in parallel (2 cores)."""
    cells = liberty.library_cells()
    out = tmp_path_factory.mktemp("liberty")
    timings = {}

    def run(c):
        path = out / liberty.view_path(c).name
        liberty.write_liberty(cells, c, path, progress=lambda m: timings.setdefault(c, m),
                              jobs=1, workdir=out / f"work_{c}")
        return path

    with ThreadPoolExecutor(max_workers=2) as pool:
        paths = dict(zip(CORNERS, pool.map(run, CORNERS)))
    for c in CORNERS:
        print(timings[c])
    return paths


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_view_equals_regeneration(regenerated, corner):
    committed = liberty.view_path(corner)
    assert committed.is_file(), f"{committed} missing: run `alkeep liberty` and commit views/"
    assert liberty.compare(regenerated[corner], committed) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_view_without_warning(corner):
    bad, text = liberty.sta_read(liberty.view_path(corner))
    assert bad == [], text


@pytest.mark.parametrize("corner", CORNERS)
def test_independent_arc_within_10_percent(tmp_path, corner):
    logic = [c for c in liberty.library_cells() if c.kind == "logic"]
    assert logic
    assert liberty.independent_arcs(liberty.view_path(corner), logic, corner, tmp_path, TOLERANCE) == []


def test_view_contents():
    """Every cell, its kind's attributes and the pg_pins the contract asks for."""
    g = liberty.read(liberty.view_path("tt"))
    cells = {str(c.args[0]): c for c in g.get_groups("cell")}
    assert set(cells) == {c.name for c in liberty.library_cells()}
    for name, cg in cells.items():
        pg = {str(p.args[0]): str(p["pg_type"]).strip('"') for p in cg.get_groups("pg_pin")}
        assert pg == {"VPWR": "primary_power", "VGND": "primary_ground", "KAPWR": "backup_power",
                      "VBN": "deeppwell", "VPB": "nwell", "VNB": "pwell"}, name
    assert str(cells["inv"].get_group("pin", "Y")["function"]) == '"!A"'
    assert str(cells["cbuf"].get_group("pin", "X")["function"]) == '"A"'
    assert str(cells["tie"].get_group("pin", "HI")["function"]) == '"1"'
    assert str(cells["tie"].get_group("pin", "LO")["function"]) == '"0"'
    for name in ("tap", "fill_1", "decap"):
        assert cells[name]["dont_use"] == "true" and not cells[name].get_groups("pin"), name
    timing = cells["inv"].get_group("pin", "Y").get_group("timing")
    assert timing["timing_sense"] == "negative_unate"
    rows = liberty._numbers(timing.get_group("cell_rise")["values"])
    assert len(rows) >= 25 and all(v > 0 for v in rows)
    assert float(cells["inv"]["area"]) == pytest.approx(1.38 * 4.08)
    assert float(cells["inv"].get_group("pin", "A")["capacitance"]) > 0.001  # pF
    assert len(cells["inv"].get_groups("leakage_power")) == 2


def test_arcs_of_a_two_input_table():
    """Arc extraction is table-driven: a nand2 truth table gives two negative-unate arcs, an
    xor2 two non-unate arcs with both side states."""
    subj = liberty.Subject("x", "logic", ["A", "B"], ["Y"], {"Y": "!(A & B)"}, REPO, 1.0)
    nand = {(a, b): {"Y": int(not (a and b))} for a in (0, 1) for b in (0, 1)}
    arcs = liberty.combinational_arcs(subj, nand)
    assert [(a.pin, a.sense, a.sides) for a in arcs] == [
        ("A", "negative_unate", [({"B": 1}, 0)]), ("B", "negative_unate", [({"A": 1}, 0)])]
    xor = {(a, b): {"Y": a ^ b} for a in (0, 1) for b in (0, 1)}
    assert [(a.sense, len(a.sides)) for a in liberty.combinational_arcs(subj, xor)] == [("non_unate", 2)] * 2
    assert liberty.liberty_function("~(A && B) | 1'b0") == "!(A & B) | 0"
    assert liberty.eval_function("!(A & B) | 0", {"A": 1, "B": 1}) == 0


# ---------------------------------------------------------------- damaged copies


def _damaged(tmp_path, corner, edit, name):
    text = liberty.view_path(corner).read_text()
    damaged = edit(text)
    assert damaged != text
    path = tmp_path / name
    path.write_text(damaged)
    return path


def _scale_first_table(text, table, factor):
    """Multiply every value of the first `table` group by factor."""
    start = text.index(f"{table} (")
    end = text.index(");", start)
    block = re.sub(r"-?\d+(\.\d+)?(e-?\d+)?", lambda m: f"{float(m.group(0)) * factor:.6g}",
                   text[start + len(table):end])
    return text[:start + len(table)] + block + text[end:]


def test_halved_cell_rise_fails_independent_arc(tmp_path):
    logic = [c for c in liberty.library_cells() if c.kind == "logic"]
    path = _damaged(tmp_path, "tt", lambda t: _scale_first_table(t, "cell_rise", 0.5), "halved.lib")
    problems = liberty.independent_arcs(path, logic, "tt", tmp_path / "sim", TOLERANCE)
    assert len(problems) == 1 and "cell_rise" in problems[0], problems


def test_syntax_error_fails_opensta_read(tmp_path):
    # a stray "(" in the first table (OpenSTA accepts a missing ";" at a line end, so not that)
    path = _damaged(tmp_path, "tt", lambda t: t.replace("values ( \\", "values ( (", 1), "syntax.lib")
    bad, text = liberty.sta_read(path)
    assert any("syntax error" in line for line in bad), text


def test_crash_of_opensta_fails_read(tmp_path):
    # a group without its "{" makes OpenSTA 3.1 exit abnormally: that too is a failed read
    path = _damaged(tmp_path, "tt", lambda t: t.replace("timing () {", "timing () ", 1), "crash.lib")
    bad, _ = liberty.sta_read(path)
    assert bad


def test_changed_value_fails_regeneration_compare(tmp_path, regenerated):
    # 0.5 % on one table: beyond the 1e-3 tolerance, well inside any physical plausibility
    path = _damaged(tmp_path, "tt", lambda t: _scale_first_table(t, "fall_transition", 1.005), "changed.lib")
    diffs = liberty.compare(regenerated["tt"], path)
    assert diffs and all("fall_transition" in d for d in diffs), diffs


def test_unreadable_liberty_is_an_error(tmp_path):
    path = tmp_path / "broken.lib"
    path.write_text("library (x) { cell (a) { area : 1; }\n")
    with pytest.raises(AlkeepError, match="not readable as Liberty"):
        liberty.read(path)
