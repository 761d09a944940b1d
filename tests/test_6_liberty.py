"""Level 6: Liberty views. The committed views/ equal a regeneration (relative 1e-3, absolute
1e-6 in file units: ns, pF, nW, pJ); OpenSTA reads them without a warning; every entry kind of
every cell (every arc of inv, cbuf, cbuf_ao, isolo, isosrc; pin capacitances; leakage per `when`
of every cell; rdff's settled per state, check 5) re-simulated by the separate benches of
alkeep.libcheck lands within libcheck.TOLERANCES of the file; rdff's clock-to-Q and setup within
10 %. The isolation clamps (isosrc on VPWR, isolo on KAPWR) characterized afresh carry their
cell.yaml enable and supply. Damaged copies of each check's input fail it: for every numeric gate
an entry scaled 1.12 and 0.88 fails and 1.08 and 0.92 passes; swapped edges and a leakage under
another `when` fail; tests/fixtures/c-4-transitions-swapped (a writer that swapped the transition
tables) fails; the regeneration compare, the setup/hold criterion and the settling guard also
on numbers just past and just inside each limit (docs/gates.md). Needs built cells (`alkeep cells build`; test_4 builds them)."""
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from alkeep import REPO, libcheck, liberty
from alkeep.errors import AlkeepError

CORNERS = ("tt", "ss")
pytestmark = pytest.mark.usefixtures("built_cells")
TOLERANCE = 0.10  # rdff clock-to-Q and setup: independent re-simulation vs interpolated table
FIXTURES = Path(__file__).parent / "fixtures"


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    """Both corners characterized afresh, in parallel, each with ALKEEP_LIBERTY_JOBS ngspice
    sessions at a time (default 3: rdff's setup/hold searches are most of the time, ~2 min)."""
    import os
    jobs = int(os.environ.get("ALKEEP_LIBERTY_JOBS", "3"))
    cells = liberty.library_cells()
    out = tmp_path_factory.mktemp("liberty")
    timings = {}

    def run(c):
        path = out / liberty.view_path(c).name
        liberty.write_liberty(cells, c, path, progress=lambda m: timings.setdefault(c, m),
                              jobs=jobs, workdir=out / f"work_{c}")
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


@pytest.fixture(scope="module")
def sims(tmp_path_factory):
    """{corner: [libcheck.Sim]}: the independent bench of every non-sequential cell, one ngspice
    session per corner, both corners at once; every comparison below reuses them."""
    out = tmp_path_factory.mktemp("independent")
    cells = liberty.library_cells()
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(CORNERS, pool.map(lambda c: libcheck.cmos_sims(cells, c, out / c), CORNERS)))


@pytest.mark.parametrize("corner", CORNERS)
def test_independent_entries_within_tolerance(sims, corner):
    """Every arc's cell_rise/fall, rise/fall_transition and rise/fall_power, every input pin's
    capacitances, every leakage_power `when` and cell_leakage_power of every cell but rdff."""
    got = {s.cell: s for s in sims[corner]}
    with_arcs = {c.name for c in liberty.library_cells() if c.kind in ("logic", "isolation")}
    assert with_arcs == {n for n, s in got.items() if s.arcs} and {"inv", "isolo", "isosrc"} <= with_arcs
    assert got["header_2"].pins and len(got["isolo"].leakage) == 4 and got["tie"].leakage
    problems, seen = libcheck.comparisons(liberty.view_path(corner), sims[corner])
    kinds = {libcheck.ENTRY_KIND[e] for _, _, e, _, _ in seen}
    assert kinds == {"delay", "transition", "power", "capacitance", "leakage"}
    assert problems == []


def test_swapped_transition_writer_fails_independent_check(sims):
    """tests/fixtures/c-4-transitions-swapped: a writer that swapped each combinational arc's
    rise and fall transition tables (the file equals its own regeneration)."""
    problems = libcheck.problems(FIXTURES / "c-4-transitions-swapped" / "alkeep_tt_025C_1v80.lib", sims["tt"])
    assert any(p.startswith("inv A->Y rise_transition: table") for p in problems), problems
    assert any(p.startswith("inv A->Y fall_transition: table") for p in problems), problems
    assert all(re.match(r"\w+ \w+->\w+ (rise|fall)_transition: table", p) for p in problems), problems
    assert {p.split()[0] for p in problems} == {"inv", "cbuf", "cbuf_ao", "isolo", "isosrc"}


# One entry of each numeric kind whose agreement today is within 1.5 % (asserted: the four
# scalings test the gate alone only while |agreement| < 1.79 %): (cell, entry,
# related pin, when). Scaled by 1.12 or 0.88 it must fail the 10 % gate, by 1.08 or 0.92 pass.
GATE_ENTRIES = [("cbuf_ao", "cell_fall", "A", None), ("isolo", "rise_transition", "A", None),
                ("isolo", "fall_power", "A", None), ("inv", "capacitance", "A", None),
                ("inv", "leakage_power", None, "A"), ("cbuf", "cell_leakage_power", None, None)]


def _agreement(lib, sims, cell, entry, related, when):
    _, seen = libcheck.comparisons(lib, sims)
    where = f"{related}->" if related and not entry.endswith("capacitance") else (f"pin {related}" if related else "")
    if when:
        where = f'when "{when}"'
    (row,) = [r for r in seen if r[0] == cell and r[2] == entry and (r[1] == where or where.endswith("->") and r[1].startswith(where))]
    return (row[3] - row[4]) / abs(row[4])


@pytest.mark.parametrize("cell,entry,related,when", GATE_ENTRIES, ids=[e[1] for e in GATE_ENTRIES])
def test_gate_fails_just_outside_passes_just_inside(sims, cell, entry, related, when):
    lib = liberty.read(liberty.view_path("tt"))
    assert abs(_agreement(lib, sims["tt"], cell, entry, related, when)) < 0.015
    for factor, fails in ((1.12, True), (0.88, True), (1.08, False), (0.92, False)):
        problems = libcheck.problems(libcheck.scaled(lib, cell, entry, factor, related, when), sims["tt"])
        if fails:
            assert len(problems) == 1 and problems[0].startswith(cell) and f" {entry}: table" in problems[0], (factor, problems)
        else:
            assert problems == [], (factor, problems)


@pytest.mark.parametrize("a,b", [("rise_transition", "fall_transition"), ("rise_power", "fall_power"),
                                 ("cell_rise", "cell_fall"), ("A", "!A")])
def test_swapped_entries_fail_independent_check(sims, a, b):
    """inv's rise and fall tables written under each other's names (transition, internal power
    edge, delay), and its two leakage values under each other's `when`."""
    problems = libcheck.problems(libcheck.swapped(liberty.view_path("tt"), "inv", a, b), sims["tt"])
    assert len(problems) == 2 and all(p.startswith("inv ") for p in problems), problems
    if a == "A":
        assert all("leakage_power: table" in p for p in problems), problems
    else:
        assert {p.split()[2].rstrip(":") for p in problems} == {a, b}, problems


def test_view_contents():
    """Every cell, its kind's attributes and the pg_pins the contract asks for."""
    g = liberty.read(liberty.view_path("tt"))
    cells = {str(c.args[0]): c for c in g.get_groups("cell")}
    assert set(cells) == {c.name for c in liberty.library_cells()}
    for name, cg in cells.items():
        pg = {str(p.args[0]): str(p["pg_type"]).strip('"') for p in cg.get_groups("pg_pin")}
        vpwr = "internal_power" if name.startswith("header_") else "primary_power"
        assert pg == {"VPWR": vpwr, "VGND": "primary_ground", "KAPWR": "backup_power",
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


def _q(value):
    return str(value).strip('"')


def test_power_intent_attributes():
    """Always-on, isolation and switch cells say so, and relate their pins to KAPWR."""
    for corner in CORNERS:
        cells = {str(c.args[0]): c for c in liberty.read(liberty.view_path(corner)).get_groups("cell")}
        # always-on buffer: pins and internal power on KAPWR
        ao = cells["cbuf_ao"]
        assert ao["always_on"] == "true"
        assert {_q(p["related_power_pin"]) for p in ao.get_groups("pin")} == {"KAPWR"}
        assert _q(ao.get_group("pin", "X")["power_down_function"]) == "!KAPWR + VGND"
        assert _q(ao.get_group("pin", "X").get_group("internal_power")["related_pg_pin"]) == "KAPWR"
        assert cells["cbuf"].get("always_on") is None
        assert {_q(p["related_power_pin"]) for p in cells["cbuf"].get_groups("pin")} == {"VPWR"}
        # isolation clamp
        iso = cells["isolo"]
        assert iso["is_isolation_cell"] == "true"
        assert iso.get_group("pin", "SLEEP_B")["isolation_cell_enable_pin"] == "true"
        assert iso.get_group("pin", "A")["isolation_cell_data_pin"] == "true"
        assert _q(iso.get_group("pin", "X")["function"]) == "A & SLEEP_B"
        assert {_q(p["related_power_pin"]) for p in iso.get_groups("pin")} == {"KAPWR"}
        assert iso.get_group("pin", "X").get_groups("timing")
        # coarse-grain headers: leakage and the SLEEP pin only
        for name in ("header_2", "header_4"):
            hd = cells[name]
            assert hd["switch_cell_type"] == "coarse_grain"
            out = hd.get_group("pg_pin", "VPWR")
            assert out["direction"] == "output"
            assert _q(out["switch_function"]) == "SLEEP" and _q(out["pg_function"]) == "KAPWR"
            assert [str(p.args[0]) for p in hd.get_groups("pin")] == ["SLEEP"]
            assert hd.get_group("pin", "SLEEP")["switch_pin"] == "true"
            assert float(hd.get_group("pin", "SLEEP")["capacitance"]) > 0.001
            off = [float(l["value"]) for l in hd.get_groups("leakage_power") if _q(l["when"]) == "SLEEP"]
            assert off and 0 < off[0] < 1.0, name   # nW: the off-current from KAPWR, VPWR collapsed


def _isolation_problems(cg, enable, data, supply, function):
    """Why an isolation cell group is not what its cell.yaml says: the enable and data pins,
    function, and every pin, internal power and power-down function on `supply`."""
    out = []
    pins = {str(p.args[0]): p for p in cg.get_groups("pin")}
    if cg.get("is_isolation_cell") != "true":
        out.append("not is_isolation_cell")
    if pins[enable].get("isolation_cell_enable_pin") != "true" or pins[data].get("isolation_cell_data_pin") != "true":
        out.append(f"enable/data pins not {enable}/{data}")
    x = pins["X"]
    if _q(x["function"]) != function:
        out.append(f"function {_q(x['function'])}")
    if {_q(p["related_power_pin"]) for p in pins.values()} != {supply}:
        out.append(f"related_power_pin {[_q(p['related_power_pin']) for p in pins.values()]}")
    if _q(x["power_down_function"]) != f"!{supply} + VGND":
        out.append(f"power_down_function {_q(x['power_down_function'])}")
    if {_q(g["related_pg_pin"]) for g in x.get_groups("internal_power")} != {supply} or len(x.get_groups("timing")) != 2:
        out.append("internal power or arcs")
    return out


@pytest.fixture(scope="module")
def clamps_lib(tmp_path_factory):
    """isosrc and isolo characterized afresh at tt (not the committed views: those are regenerated
    after a merge), read by OpenSTA."""
    from alkeep import cells
    path = tmp_path_factory.mktemp("clamps") / "clamps_tt.lib"
    liberty.write_liberty([cells.find("isosrc"), cells.find("isolo")], "tt", path, progress=print, jobs=2,
                          workdir=path.parent / "work")
    return path


def test_isolation_clamps_on_their_own_supply(clamps_lib):
    """isosrc (switched VPWR) relates to VPWR with ISO as its enable; isolo keeps KAPWR and
    SLEEP_B; OpenSTA reads both without a warning."""
    bad, text = liberty.sta_read(clamps_lib)
    assert bad == [], text
    cells_ = {str(c.args[0]): c for c in liberty.read(clamps_lib).get_groups("cell")}
    assert _isolation_problems(cells_["isosrc"], "ISO", "A", "VPWR", "A & !ISO") == []
    assert _isolation_problems(cells_["isolo"], "SLEEP_B", "A", "KAPWR", "A & SLEEP_B") == []
    # awake leakage (every rail at VDD): hvt pull-ups, a few pW a state at tt 25 C
    leaks = [float(l["value"]) for l in cells_["isosrc"].get_groups("leakage_power")]
    assert len(leaks) == 4 and all(0 < v < 0.05 for v in leaks), leaks      # nW


def test_isolation_attributes_follow_cell_yaml(clamps_lib):
    """Damaged declarations move the attributes: isosrc declared on KAPWR (supply kapwr), or its
    clamp enable declared as A, and the checks above fail."""
    from alkeep import cells
    cg = {str(c.args[0]): c for c in liberty.read(clamps_lib).get_groups("cell")}["isosrc"]
    moved = _isolation_problems(cg, "A", "ISO", "VPWR", "A & !ISO")     # the checker sees a swap
    assert moved and "enable/data" in moved[0], moved
    cell = cells.find("isosrc")
    subj = liberty.subject(cell)
    assert not subj.always_on and subj.supply == "VPWR" and liberty.isolation_enable(subj) == "ISO"
    cell.params = {**cell.params, "supply": "kapwr"}
    assert liberty.subject(cell).supply == "KAPWR"
    cell = cells.find("isosrc")
    cell.clamp = {**cell.clamp, "enable": "A"}
    subj = liberty.subject(cell)
    assert liberty.isolation_enable(subj) == "A"
    assert [a.name for a in liberty._input_kind_attributes(subj, "A")] == ["isolation_cell_enable_pin"]
    assert [a.name for a in liberty._input_kind_attributes(subj, "ISO")] == ["isolation_cell_data_pin"]


def test_rdff_sequential_view():
    """rdff: retention attributes, ff group, clock-to-Q on Q, setup/hold on D, pins on VPWR but
    SAVE/RESTORE on KAPWR (the always-on rail of the shadow latch)."""
    for corner in CORNERS:
        cg = liberty.read(liberty.view_path(corner)).get_group("cell", "rdff")
        assert _q(cg["retention_cell"]) == "rdff"
        ff = cg.get_group("ff")
        assert [_q(a) for a in ff.args] == ["IQ", "IQN"]
        assert _q(ff["clocked_on"]) == "CLK" and _q(ff["next_state"]) == "D"
        pins = {str(p.args[0]): p for p in cg.get_groups("pin")}
        assert [str(v) for v in pins["SAVE"]["retention_pin"]] == ["save", "0"]
        assert [str(v) for v in pins["RESTORE"]["retention_pin"]] == ["restore", "0"]
        assert pins["CLK"]["clock"] == "true"
        assert {n: _q(p["related_power_pin"]) for n, p in pins.items()} == {
            "D": "VPWR", "CLK": "VPWR", "SAVE": "KAPWR", "RESTORE": "KAPWR", "Q": "VPWR"}
        assert _q(pins["Q"]["function"]) == "IQ"
        (c2q,) = pins["Q"].get_groups("timing")
        assert _q(c2q["related_pin"]) == "CLK" and str(c2q["timing_type"]) == "rising_edge"
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            rows = liberty._numbers(c2q.get_group(table)["values"])
            assert len(rows) == len(liberty.SLEWS_NS) * len(liberty.LOADS_PF) and all(v > 0 for v in rows), table
        kinds = {str(t["timing_type"]): t for t in pins["D"].get_groups("timing")}
        assert set(kinds) == {"setup_rising", "hold_rising"}
        for t in kinds.values():
            assert _q(t["related_pin"]) == "CLK"
            for table in ("rise_constraint", "fall_constraint"):
                assert len(liberty._numbers(t.get_group(table)["values"])) == 9
        setup = liberty._numbers(kinds["setup_rising"].get_group("rise_constraint")["values"])
        assert 0.01 < setup[0] < 1.0          # ns: a flop, not a stray number
        # leakage in the six clocked states, SAVE/RESTORE idle, a few nW at most (no contention)
        leaks = [float(l["value"]) for l in cg.get_groups("leakage_power")]
        assert len(leaks) == 6 and all(0 <= v < 20 for v in leaks), leaks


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


def test_halved_cell_rise_fails_independent_check(tmp_path, sims):
    path = _damaged(tmp_path, "tt", lambda t: _scale_first_table(t, "cell_rise", 0.5), "halved.lib")
    problems = libcheck.problems(path, sims["tt"])
    assert len(problems) == 1 and "cell_rise" in problems[0], problems


def test_leakage_under_an_unknown_when_fails(tmp_path, sims):
    path = _damaged(tmp_path, "tt", lambda t: t.replace('when : "A";', 'when : "B";', 1), "when.lib")
    problems = libcheck.problems(path, sims["tt"])
    assert any('when "A" leakage_power: not in the file' in p for p in problems), problems
    assert any('when "B" leakage_power' in p and "state the bench does not have" in p for p in problems), problems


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


# The regeneration gate's stated limits (docstring above, docs/liberty.md): relative 1e-3 and
# absolute 1e-6 in file units. A number changed just past either limit, on either side, must
# fail; one changed just inside must pass (liberty.compare -> liberty.numbers_agree).
STATED_RTOL, STATED_ATOL = 1e-3, 1e-6
TINY_LIB = """library (gate) {
  cell (a) {
    area : 1.5;
    cell_leakage_power : %s;
    pin (A) { direction : input; capacitance : %s; }
    pin (Y) { direction : output; internal_power () { fall_power (scalar) { values ( "%s" ); } } }
  }
}
"""
TINY = {"leak": 0.5, "cap": 0.0027, "energy": -0.0019}   # one value of each sign; nW, pF, pJ


def _tiny(tmp_path, name, **values):
    path = tmp_path / f"{name}.lib"
    v = {**TINY, **values}
    path.write_text(TINY_LIB % (repr(v["leak"]), repr(v["cap"]), repr(v["energy"])))
    return path


@pytest.mark.parametrize("what", sorted(TINY))
@pytest.mark.parametrize("factor, agrees", [(1 + 2 * STATED_RTOL, False), (1 - 2 * STATED_RTOL, False),
                                            (1 + 0.5 * STATED_RTOL, True), (1 - 0.5 * STATED_RTOL, True)])
def test_regeneration_compare_relative_limit(tmp_path, what, factor, agrees):
    base = _tiny(tmp_path, "base")
    changed = _tiny(tmp_path, "changed", **{what: TINY[what] * factor})
    assert liberty.numbers_agree(TINY[what], TINY[what] * factor) is agrees
    for a, b in ((base, changed), (changed, base)):
        diffs = liberty.compare(a, b)
        assert (diffs == []) is agrees, (what, factor, diffs)


@pytest.mark.parametrize("delta, agrees", [(1.2 * STATED_ATOL, False), (-1.2 * STATED_ATOL, False),
                                           (0.8 * STATED_ATOL, True), (-0.8 * STATED_ATOL, True)])
def test_regeneration_compare_absolute_limit(tmp_path, delta, agrees):
    # a zero (a tap's leakage) against a small number: only the absolute term can pass it
    base = _tiny(tmp_path, "base", leak=0.0)
    changed = _tiny(tmp_path, "changed", leak=delta)
    assert liberty.numbers_agree(0.0, delta) is agrees
    assert (liberty.compare(base, changed) == []) is agrees
    assert liberty.RTOL == STATED_RTOL and liberty.ATOL == STATED_ATOL   # the defaults compare uses


@pytest.mark.parametrize("factor, agrees", [(1 + 2 * STATED_RTOL, False), (1 - 2 * STATED_RTOL, False),
                                            (1 + 0.5 * STATED_RTOL, True), (1 - 0.5 * STATED_RTOL, True)])
def test_committed_view_compare_each_side(tmp_path, factor, agrees):
    """The committed tt view against a copy with one table (the first fall_transition) scaled just
    past and just inside the relative limit, either way."""
    path = _damaged(tmp_path, "tt", lambda t: _scale_first_table(t, "fall_transition", factor), "scaled.lib")
    diffs = liberty.compare(liberty.view_path("tt"), path)
    assert (diffs == []) is agrees, diffs
    assert all("fall_transition" in d for d in diffs), diffs


@pytest.mark.parametrize("latch_hold, measure, ok", [
    (False, 1.11, False), (False, 1.09, True),      # delay against 1.1 x the relaxed one (1.0)
    (True, 0.11, False), (True, 0.09, True)])       # latch hold: excursion against 10 % of the swing (1.0)
def test_setup_hold_criterion_each_side(latch_hold, measure, ok):
    """docs/liberty.md: a setup/hold trial passes when Q ends at the captured value and its delay is
    at most 1.1 x the relaxed one (a latch's hold: Q moves less than 10 % of the swing)."""
    from alkeep import seqchar
    limit = seqchar.pass_limit(latch_hold, 1.0, 1.0)
    assert seqchar.trial_passes(True, measure, limit) is ok
    assert (seqchar.margin(True, measure, limit) <= 0) is ok
    assert not seqchar.trial_passes(False, 0.5, limit)      # Q ended on the wrong side
    assert not seqchar.trial_passes(True, None, limit)      # nothing measured


@pytest.mark.parametrize("off, ok", [(0.0105, False), (-0.0105, False), (0.0095, True), (-0.0095, True)])
def test_settling_guard_each_side(off, ok):
    """docs/liberty.md: an output must end within 1 % of VDD of its rail (CMOS sweep), and move
    less than 1 % of VSW over the last 2 tau (SCL sweep), or characterization stops."""
    assert liberty.settled(1.8 + off * 1.8, 1.8, 1.8) is ok
    assert liberty.settled(off * 1.8, 0.0, 1.8) is ok
    assert liberty.settled(1.5 + off * 0.3, 1.5, 0.3, liberty.SCL_SETTLED) is ok
    assert not liberty.settled(None, 0.0, 1.8)


@pytest.fixture(scope="module")
def rdff_runs(tmp_path_factory):
    """{corner: (problems, numbers)} of liberty.rdff_independent on the committed views, once."""
    out = tmp_path_factory.mktemp("rdff")
    return {c: liberty.rdff_independent(liberty.view_path(c), c, out / c, TOLERANCE) for c in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_rdff_resimulated_within_10_percent(rdff_runs, corner):
    """One clock-to-Q value and one setup value of rdff, re-simulated by a separate deck and
    search (liberty.seq_independent, off-grid points), within 10 % of the tables."""
    problems, nums = rdff_runs[corner]
    assert problems == [], nums


def _scale_cell_table(text, cell, table, factor, after=None):
    """Multiply every value of the first `table` group of `cell` (after the text `after`)."""
    start = text.index(f"cell ({cell})")
    if after:
        start = text.index(after, start)
    at = text.index(f"{table} (", start)
    head = text.index(")", at) + 1
    end = text.index(");", head)
    block = re.sub(r"-?\d+(\.\d+)?(e-?\d+)?", lambda m: f"{float(m.group(0)) * factor:.6g}", text[head:end])
    return text[:head] + block + text[end:]


@pytest.mark.parametrize("what,table,after", [("setup", "rise_constraint", "setup_rising"),
                                              ("clock-to-Q", "cell_rise", "rising_edge")])
def test_halved_rdff_table_fails_resimulation(tmp_path, what, table, after):
    path = _damaged(tmp_path, "tt", lambda t: _scale_cell_table(t, "rdff", table, 0.5, after), "halved_rdff.lib")
    problems, _ = liberty.rdff_independent(path, "tt", tmp_path / "sim", TOLERANCE)
    assert len(problems) >= 1 and all(what in p for p in problems), problems


@pytest.mark.parametrize("what,table,after", [("setup", "rise_constraint", "setup_rising"),
                                              ("clock-to-Q", "cell_rise", "rising_edge")])
def test_rdff_gate_fails_just_outside_passes_just_inside(tmp_path, rdff_runs, what, table, after):
    """The simulated values of rdff_runs against copies with the table scaled: 1.12 and 0.88
    fail the 10 % gate, 1.08 and 0.92 pass (today's agreement within 1.5 %, asserted)."""
    _, nums = rdff_runs["tt"]
    key = "setup" if what == "setup" else "c2q"
    assert abs(nums[f"{key}_table"] - nums[f"{key}_sim"]) < 0.015 * abs(nums[f"{key}_sim"]), nums
    for factor, fails in ((1.12, True), (0.88, True), (1.08, False), (0.92, False)):
        path = _damaged(tmp_path, "tt", lambda t: _scale_cell_table(t, "rdff", table, factor, after), f"rdff_{factor}.lib")
        problems = liberty.seq_compare(path, "rdff", nums, TOLERANCE)
        assert (problems != [] and all(p.startswith(f"rdff {what}:") for p in problems)) if fails else problems == [], (factor, problems)


def test_unreadable_liberty_is_an_error(tmp_path):
    path = tmp_path / "broken.lib"
    path.write_text("library (x) { cell (a) { area : 1; }\n")
    with pytest.raises(AlkeepError, match="not readable as Liberty"):
        liberty.read(path)


# ---------------------------------------------------------------- rdff's leakage: settled


@pytest.fixture(scope="module")
def rdff_settled():
    """rdff's settled static power per clocked state, tt and ss, from a deck independent of the
    writer's operating points (liberty.seq_state_leakage: the state reached by clocking of its own,
    then held 200 us, refused unless two windows agree within 0.5 %); one session a state."""
    import tempfile
    from pathlib import Path
    with tempfile.TemporaryDirectory() as tmp:
        yield {c: liberty.rdff_settled_leakage(c, Path(tmp) / c, jobs=2) for c in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_rdff_leakage_is_settled(rdff_settled, corner):
    """Each state's leakage_power (and cell_leakage_power, their mean) within 1 % of the settled
    power (the writer's operating points agree within 0.03 %)."""
    assert liberty.leakage_problems(liberty.view_path(corner), "rdff", rdff_settled[corner]) == []


EARLY_WHEN = "!D&!CLK&!SAVE&!RESTORE&!Q"
EARLY_NW = 3.91451   # what the 20 ns transient read for that state (tt) before issue 15: 16 x settled


def _rdff_leak_edit(text, edit):
    """Apply edit(block) to the text of the rdff cell group."""
    start = text.index("cell (rdff)")
    end = text.index("\n  cell (", start) if "\n  cell (" in text[start:] else len(text)
    return text[:start] + edit(text[start:end]) + text[end:]


def _early_value(block):
    at = block.index(f'when : "{EARLY_WHEN}";')
    return block[:at] + re.sub(r"value : [^;]+;", f"value : {EARLY_NW};", block[at:], count=1)


def _swapped_when(block):
    other = "!D&CLK&!SAVE&!RESTORE&!Q"
    assert f'"{EARLY_WHEN}"' in block and f'"{other}"' in block
    return block.replace(f'"{EARLY_WHEN}"', '"@"').replace(f'"{other}"', f'"{EARLY_WHEN}"').replace('"@"', f'"{other}"')


def _old_mean(block):
    return re.sub(r"cell_leakage_power : [^;]+;", "cell_leakage_power : 1.19436;", block, count=1)


def _renamed_when(block):
    return block.replace(f'"{EARLY_WHEN}"', '"!D&!CLK&SAVE&!RESTORE&!Q"')


# damage -> (edit of rdff's group in the tt view, what the problems must name)
LEAK_DAMAGE = {
    "read_early": (_early_value, {f"rdff when {EARLY_WHEN}"}),   # cell_leakage_power left at the settled mean
    "when_swapped": (_swapped_when, {f"rdff when {EARLY_WHEN}", "rdff when !D&CLK&!SAVE&!RESTORE&!Q"}),
    "old_mean": (_old_mean, {"rdff cell_leakage_power"}),       # the 20 ns reads' mean (1.19 nW)
    "when_renamed": (_renamed_when, {f"rdff when {EARLY_WHEN}", "rdff when !D&!CLK&SAVE&!RESTORE&!Q"}),
}


@pytest.mark.parametrize("damage", list(LEAK_DAMAGE))
def test_damaged_rdff_leakage_fails(tmp_path, rdff_settled, damage):
    """The value read 20 ns after the edge, two states' values under each other's `when`, the
    old mean, a state written under a `when` that was not measured."""
    edit, named = LEAK_DAMAGE[damage]
    path = _damaged(tmp_path, "tt", lambda t: _rdff_leak_edit(t, edit), f"{damage}.lib")
    problems = liberty.leakage_problems(path, "rdff", rdff_settled["tt"])
    assert {p.split(":")[0] for p in problems} == named, problems


def test_operating_points_refuse_another_state(tmp_path):
    """The writer's operating points start from the clocked transient's node voltages. Started
    from another state's (D = CLK = 0 on the voltages of Q = 1) the solution settles there and Q
    is not at the state; with only Q's start at 0 on those voltages it lands near the metastable
    point (Q 0.82 V at tt) and the moved-node check refuses it."""
    from alkeep import cells
    subj = liberty.subject(cells.find("rdff"))
    c = liberty.corner("tt")
    points = {(st["D"], st["CLK"], st["Q"]): (st, v) for _, st, v in liberty.seq_states([subj], c, tmp_path)}
    (st0, v0), (_, v1) = points[0, 0, 0], points[0, 0, 1]
    (w,) = liberty.seq_operating_points([(subj, st0, v0)], c, tmp_path)
    assert 0.2e-9 < w < 0.3e-9      # settled: 0.243 nW
    with pytest.raises(AlkeepError, match="Q at 1.800 V"):
        liberty.seq_operating_points([(subj, st0, v1)], c, tmp_path)
    with pytest.raises(AlkeepError, match="node Q set to 0.000 V"):
        liberty.seq_operating_points([(subj, st0, {**v1, "Q": v0["Q"]})], c, tmp_path)


def test_hold_refuses_unsettled_or_other_state(tmp_path):
    """The independent hold: a 1 us hold of D = CLK = Q = 0 is not settled (its windows differ by
    17 % at tt), and RESTORE held high writes the shadow's 1 back, so Q = 0 is not held."""
    from alkeep import cells
    subj = liberty.subject(cells.find("rdff"))
    idle = {"D": 0, "CLK": 0, "SAVE": 0, "RESTORE": 0, "Q": 0}
    with pytest.raises(AlkeepError, match="not settled after 1 us"):
        liberty.seq_state_leakage(subj, idle, "tt", tmp_path, hold_us=1)
    with pytest.raises(AlkeepError, match="not in state"):
        liberty.seq_state_leakage(subj, {**idle, "RESTORE": 1}, "tt", tmp_path, hold_us=1)
