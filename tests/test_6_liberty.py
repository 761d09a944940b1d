"""Level 6: Liberty views. The committed views/ equal a regeneration (relative 1e-3, absolute
1e-6 in file units: ns, pF, nW, pJ); OpenSTA reads them without a warning; every entry kind of
every cell (every arc of inv, cbuf, cbuf_ao, isolo, isosrc; pin capacitances; leakage per `when`
of every cell, rdff's by its own clocked bench) re-simulated by the separate benches of
alkeep.libcheck lands within libcheck.TOLERANCES of the file; rdff's clock-to-Q and setup within
10 %. The isolation clamps (isosrc on VPWR, isolo on KAPWR) characterized afresh carry their
cell.yaml enable and supply. Damaged copies of each check's input fail it: for every numeric gate
an entry scaled 1.12 and 0.88 fails and 1.08 and 0.92 passes; swapped edges and a leakage under
another `when` fail; tests/fixtures/c-4-transitions-swapped (a writer that swapped the transition
tables) fails. Needs built cells (`alkeep cells build`; test_4 builds them)."""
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


@pytest.mark.parametrize("corner", CORNERS)
def test_rdff_leakage_resimulated(tmp_path, corner):
    """rdff's six leakage_power states (and their mean), each state reached by clocking an
    instance of its own (libcheck.rdff_leakage_sim), within libcheck.TOLERANCES."""
    sim = libcheck.rdff_leakage_sim(corner, tmp_path)
    assert len(sim.leakage) == 6
    assert libcheck.problems(liberty.view_path(corner), [sim]) == []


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
