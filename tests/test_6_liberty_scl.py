"""Level 6: SCL Liberty views, one per load type (cm, dt), corner and unit tail current
(views/alkeep_scl_*.lib, views/alkeep_scl_dt_*.lib). The t1 latch and flop carry clock-to-Q and
setup/hold in the libraries of liberty.SCL_SEQ_LIBS; one value of each is re-simulated in every
library that has them.
OpenSTA reads each without a warning. Every cell of every library is re-simulated by the separate
bench of alkeep.libcheck (one deck per library: its own replica-bias servo, the file's
thresholds, a point off the grid in load): the first arc of each combinational cell (every side
state: cell_rise/fall, rise/fall_transition, rise/fall_power), its input pin capacitances, and
cell_leakage_power of every cell, within libcheck.SCL_TOLERANCES; tests/fixtures/c-3-scl-lib-halved
(scl_mux2_cm_t1's first cell_rise halved) fails, as do copies scaled 1.12 / 0.88 (1.08 / 0.92 pass).
The power and bias statements are in the files.
Not in CI: a regeneration of the SCL libraries (liberty.write_views(..., scl=True), the Liberty
stage of `alkeep cells build`): its CPU time is far beyond CI's budget (docs/liberty.md, "Checks");
a library that drifts from what its cells give is caught by the independent check instead."""
import re

import pytest

from pathlib import Path

from alkeep import cells, libcheck, liberty

TOLERANCE = 0.10
# every load type x corner x ISS but liberty.SCL_SKIPPED / SCL_DT_SKIPPED (ss 1 nA)
LIBS = [(load, c, iss) for load in liberty.SCL_LOADS_WRITTEN for c, iss in liberty.scl_libraries(load=load)]
IDS = [f"{load}_{c}_{liberty.scl_name(iss)}" for load, c, iss in LIBS]


def _path(corner, iss, load="cm"):
    path = liberty.scl_view_path(corner, iss, load=load)
    assert path.is_file(), f"{path} missing: run liberty.write_views() and commit views/"
    return path


@pytest.mark.parametrize("load,corner,iss", LIBS, ids=IDS)
def test_opensta_reads_scl_library_without_warning(load, corner, iss):
    bad, text = liberty.sta_read(_path(corner, iss, load))
    assert bad == [], text


FIXTURES = Path(__file__).parent / "fixtures"


@pytest.fixture(scope="module")
def scl_sims(tmp_path_factory):
    """{library path: [libcheck.Sim]} of every committed SCL library, two ngspice sessions at a
    time; every comparison below reuses them."""
    return libcheck.scl_all_sims([(_path(c, iss, load), c) for load, c, iss in LIBS],
                                 tmp_path_factory.mktemp("scl_independent"), jobs=2)


@pytest.mark.parametrize("load,corner,iss", LIBS, ids=IDS)
def test_scl_independent_entries_within_tolerance(scl_sims, load, corner, iss):
    """Every cell of the library: the first arc's delays, transitions and internal powers, its
    pin capacitances, cell_leakage_power."""
    path = _path(corner, iss, load)
    sims = scl_sims[path]
    names = {str(c.args[0]) for c in liberty.read(path).get_groups("cell")}
    assert {s.cell for s in sims} == names and all(s.static is not None for s in sims)
    combinational = {n for n in names if not n.startswith(("scl_latch", "scl_dff"))}
    assert {s.cell for s in sims if s.arcs and s.pins} == combinational
    assert libcheck.problems(path, sims) == []


def test_halved_mux2_library_fails_independent_check(scl_sims):
    """tests/fixtures/c-3-scl-lib-halved: the tt 10 nA library with scl_mux2_cm_t1's first
    cell_rise table halved. The bench takes only the thresholds, axes and cells from a file,
    the same in both: the committed library's simulation applies."""
    damaged = FIXTURES / "c-3-scl-lib-halved" / "alkeep_scl_tt_025C_1v80_10n.lib"
    committed = _path("tt", 1e-8)
    assert libcheck.scl_bench(damaged) == libcheck.scl_bench(committed)
    problems = libcheck.problems(damaged, scl_sims[committed])
    assert len(problems) == 1 and problems[0].startswith("scl_mux2_cm_t1 A->Y cell_rise: table"), problems


# one entry of each kind (SCL internal power: its floor, see libcheck.SCL_TOLERANCES, is above
# 12 % of every entry: the CMOS test carries the power gate) whose agreement today is within 2 %
SCL_GATE = [("scl_nand2_cm_t2", "cell_rise", "A"), ("scl_mux2_cm_t1", "rise_transition", "A"),
            ("scl_xor2_cm_t4", "capacitance", "A"), ("scl_buf_cm_t2", "cell_leakage_power", None)]


@pytest.mark.parametrize("cell,entry,related", SCL_GATE, ids=[e[1] for e in SCL_GATE])
def test_scl_gate_fails_just_outside_passes_just_inside(scl_sims, cell, entry, related):
    path = _path("tt", 1e-8)
    lib = liberty.read(path)
    _, seen = libcheck.comparisons(lib, scl_sims[path])
    where = "" if related is None else (f"pin {related}" if entry.endswith("capacitance") else f"{related}->")
    (row,) = [r for r in seen if r[0] == cell and r[2] == entry and (r[1] == where or where.endswith("->") and r[1].startswith(where))]
    assert abs(row[3] - row[4]) < 0.02 * abs(row[4]), row
    for factor, fails in ((1.12, True), (0.88, True), (1.08, False), (0.92, False)):
        problems = libcheck.problems(libcheck.scaled(lib, cell, entry, factor, related), scl_sims[path])
        if fails:
            assert len(problems) == 1 and problems[0].startswith(cell) and f" {entry}: table" in problems[0], (factor, problems)
        else:
            assert problems == [], (factor, problems)


def test_scl_swapped_edges_fail(scl_sims):
    """scl_buf_cm_t1's rise and fall transition tables, and its internal power edges, written
    under each other's names."""
    path = _path("tt", 1e-8)
    for a, b in (("rise_transition", "fall_transition"), ("rise_power", "fall_power")):
        problems = libcheck.problems(libcheck.swapped(path, "scl_buf_cm_t1", a, b), scl_sims[path])
        assert {p.split()[2].rstrip(":") for p in problems} == {a, b}, problems


# re-simulated: the sequential check costs ~30 s a library (its cells in parallel)
SEQ_LIBS = [(load, c, iss) for load, c, iss in (("cm", "tt", 1e-9), ("cm", "ss", 1e-8), ("cm", "ss", 1e-7), ("dt", "tt", 1e-8))
            if load in liberty.SCL_LOADS_WRITTEN and (c, iss) in liberty.SCL_SEQ_LIBS]


@pytest.mark.parametrize("load,corner,iss", SEQ_LIBS, ids=[f"{l}_{c}_{liberty.scl_name(i)}" for l, c, i in SEQ_LIBS])
def test_scl_sequential_resimulated_within_10_percent(tmp_path, load, corner, iss):
    """One clock-to-Q value and one setup value of each SCL latch and flop (SCL_SEQ_CHECK),
    re-simulated by a separate deck and search (liberty.seq_independent, off-grid points),
    within 10 %."""
    problems, nums = liberty.scl_seq_independent(_path(corner, iss, load), corner, tmp_path, TOLERANCE)
    assert problems == [], nums


def _scale_cell_table(text, cell, table, factor, after):
    start = text.index(after, text.index(f"cell ({cell})"))
    at = text.index(f"{table} (", start)
    head = text.index(")", at) + 1
    end = text.index(");", head)
    block = re.sub(r"-?\d+(\.\d+)?(e-?\d+)?", lambda m: f"{float(m.group(0)) * factor:.6g}", text[head:end])
    return text[:head] + block + text[end:]


@pytest.mark.parametrize("cell,what,table,after", [
    ("scl_latch_cm_t1", "setup", "rise_constraint", "setup_falling"),
    ("scl_dff_cm_t1", "clock-to-Q", "cell_rise", "rising_edge")])
def test_halved_scl_sequential_table_fails(tmp_path, cell, what, table, after):
    text = _path("tt", 1e-9).read_text()
    damaged = _scale_cell_table(text, cell, table, 0.5, after)
    assert damaged != text
    path = tmp_path / "halved.lib"
    path.write_text(damaged)
    problems, _ = liberty.scl_seq_independent(path, "tt", tmp_path / "sim", TOLERANCE, cells=(cell,))
    assert len(problems) >= 1 and all(what in p for p in problems), problems


def _q(v):
    return str(v).strip('"')


@pytest.mark.parametrize("load,corner,iss", LIBS, ids=IDS)
def test_scl_library_contents(load, corner, iss):
    """Name, VBN and levels in the header and voltage_map, thresholds from the levels, 5 x 5
    tables, differential pins, leakage = VDD x K x ISS, the power intent of every cell."""
    path = _path(corner, iss, load)
    text = path.read_text()
    g = liberty.read(path)
    c = liberty.corner(corner)
    prefix = "alkeep_scl_" if load == "cm" else f"alkeep_scl_{load}_"
    assert str(g.args[0]) == liberty.scl_library(corner, iss, load) == f"{prefix}{c.name}_{liberty.scl_name(iss)}"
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
    assert {f"scl_buf_{load}_t1", f"scl_buf_{load}_t2", f"scl_buf_{load}_t4"} <= set(cgs)
    for name, cg in cgs.items():
        assert cells.find(name).kind == "scl" and cells.find(name).params["load"] == load
        tail = int(cells.find(name).params["tail"])
        leak = float(str(cg["cell_leakage_power"]))          # nW
        # t1: the replica's tail current exactly; tK: K units on the same VBN, per unit -23 %
        # (tt 1 nA) to +15 % (ss 100 nA) of t1's (their extracted tails differ): as simulated
        # a flop is two latches, each with its own tail (cell.yaml: the flop draws 2 x tail x IREF)
        units = tail * (2 if name.startswith("scl_dff") else 1)
        if tail == 1:
            assert leak == pytest.approx(c.vdd * units * iss * 1e9, rel=0.02), name
        else:
            assert 0.7 <= leak / (c.vdd * units * iss * 1e9) <= 1.2, name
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
        out, out_n = ("Q", "Q_N") if "Q" in pins else ("Y", "Y_N")
        y = pins[out]
        timing = y.get_groups("timing")
        assert timing and not pins[out_n].get_groups("timing")
        rows = liberty._numbers(timing[0].get_group("cell_rise")["values"])
        assert len(rows) == len(slews) * len(loads)
        assert y.get_groups("internal_power")
        if out == "Q":
            _check_sequential(name, cg, pins)
    # the t1 latch and flop are in the libraries of SCL_SEQ_LIBS (t2/t4 wait: SCL_SEQ_TAILS), and
    # no sequential cell is in the others (their header says so)
    seq = {n for n in cgs if n.startswith(("scl_latch", "scl_dff"))}
    if (corner, iss) in liberty.SCL_SEQ_LIBS:
        assert seq == set(liberty.SCL_SEQ_CHECK[load]) and "Latch and flop" in text
    else:
        assert seq == set() and "Not in this file: sequential SCL cells" in text


def _check_sequential(name, cg, pins):
    kind = "latch" if name.startswith("scl_latch") else "flop"
    group = cg.get_group("latch" if kind == "latch" else "ff")
    assert [_q(a) for a in group.args] == ["IQ", "IQN"]
    if kind == "latch":
        assert _q(group["enable"]) == "CLK" and _q(group["data_in"]) == "D"
    else:
        assert _q(group["clocked_on"]) == "CLK" and _q(group["next_state"]) == "D"
    assert _q(pins["Q"]["function"]) == "IQ" and _q(pins["Q_N"]["function"]) == "IQN"
    assert pins["CLK"]["clock"] == "true"
    types = {(_q(t["related_pin"]), str(t["timing_type"])) for t in pins["Q"].get_groups("timing")}
    assert types == ({("CLK", "rising_edge"), ("D", "combinational")} if kind == "latch" else {("CLK", "rising_edge")})
    edge = "falling" if kind == "latch" else "rising"
    cons = {str(t["timing_type"]) for t in pins["D"].get_groups("timing")}
    assert cons == {f"setup_{edge}", f"hold_{edge}"}, name
    assert not pins["D_N"].get_groups("timing") and not pins["CLK_N"].get_groups("timing")
