"""Level 5: the SCL cells on their schematic netlists (pre-layout): slope factor, the swing and
delay pass marks, logic against each cell's Verilog function, the tail bias, and planted faults
that must fail (a DTPMOS gate-to-body tie cut, scl_mux2 with select and data swapped, an input
RC the node capacitance does not explain, a net named like a port, a mis-sized bias cell).

The pass marks (document 1, shared/reference/000_1ce6c720a1e21ce6.txt): VSW > 4 n UT (line 56),
tp ISS / (VSW C) within scl.DELAY_BAND (eq. 1, line 63). Points the schematic cells are measured
to miss are listed in KNOWN_*: the test requires exactly those to fail (reports/scl-prelayout.md).
Each pass mark (scl.swing_ok, in_delay_band, pdp_ok, power_is_tail_current, tail_current_ok,
diff_logic) is also fed values just past and just inside each side of its limit (docs/gates.md).
"""
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from alkeep import cells, netlist, scl
from alkeep.errors import AlkeepError

CORNERS = ("tt", "ss")
ISS = (1e-9, 1e-8, 1e-7)
BASES = ("scl_buf", "scl_nand2", "scl_xor2", "scl_mux2", "scl_latch")
VARIANTS = [f"{b}_{load}_t1" for b in BASES for load in ("dt", "cm")] + \
           [f"scl_buf_{load}_t{t}" for load in ("dt", "cm") for t in (2, 4)]
# DTPMOS reading (a) (gate = body = drain) has a stage gain of 1.1-1.3: a chain settles to a swing
# below 4 n UT at 1 nA (tt) in the stacked cells, and the latch cannot hold at 1 nA (tt).
KNOWN_LOW_SWING = {("scl_nand2_dt_t1", "tt", 1e-9), ("scl_xor2_dt_t1", "tt", 1e-9),
                   ("scl_mux2_dt_t1", "tt", 1e-9), ("scl_nand2_dt_t1", "ss", 1e-9)}
KNOWN_LOGIC_FAIL = {("scl_latch_dt_t1", "tt", 1e-9)}


def _setup(name):
    return scl.setup_for(cells.find(name))


@pytest.fixture(scope="module")
def n_fit():
    return {c: scl.slope_factor(c) for c in CORNERS}


@pytest.fixture(scope="module")
def measured():
    """Chain bench (no gain sweep) and truth table of every VARIANT at each corner and ISS."""
    setups = {n: _setup(n) for n in VARIANTS}

    def one(point):
        name, corner, iss = point
        r = scl.chain_bench(setups[name], corner, iss, gain=False)
        r["truth"] = scl.truth_bench(setups[name], corner, iss, tau=r["tau"])
        return point, r
    points = [(n, c, i) for n in VARIANTS for c in CORNERS for i in ISS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(one, points))


# ---------------------------------------------------------------- damaged netlists

def _devices(text):
    """Joined device cards of an Hdl21 netlist: [(name, [nets...], rest)]."""
    return re.findall(r"^(x\w+)\n\+ ([^\n]+?) \n\+ (sky130\w+)", text, re.M)


def cut_dt_tie(text: str) -> str:
    """DTPMOS loads with the gate cut from the body/drain tie: the gate left on a node of its
    own, leaking to VGND through 1 Tohm (a floating poly settles low)."""
    out, extra = text, []
    for name, nets, model in _devices(text):
        d, g, s, b = nets.split()
        if name.startswith("xmload") and g == b:
            cut = f"cut_{name}"
            out = out.replace(f"{name}\n+ {nets} \n", f"{name}\n+ {d} {cut} {s} {b} \n")
            extra.append(f"Rcut_{name} {cut} VGND 1e12\n")
    assert extra, "no DTPMOS load to cut"
    return out.replace(".ENDS", "".join(extra) + ".ENDS", 1)


def swap_ports(text: str, a: str, b: str) -> str:
    """The same circuit with ports a and b exchanged on the .SUBCKT line (pins wired crossed)."""
    lines = text.split("\n")
    for k, line in enumerate(lines):
        if line.startswith("+ ") and k and lines[k - 1].startswith(".SUBCKT"):
            ports = line[2:].split()
            i, j = ports.index(a), ports.index(b)
            ports[i], ports[j] = ports[j], ports[i]
            lines[k] = "+ " + " ".join(ports) + " "
            return "\n".join(lines)
    raise AssertionError("no .SUBCKT port line")


def swap_nets(text: str, a: str, b: str) -> str:
    """The same cell with nets a and b exchanged on every device (its pins wired crossed inside)."""
    out = text
    for name, nets, model in _devices(text):
        swapped = " ".join({a: b, b: a}.get(n, n) for n in nets.split())
        out = out.replace(f"{name}\n+ {nets} \n", f"{name}\n+ {swapped} \n")
    assert out != text
    return out


def input_rc(text: str, port: str = "A", ohms: float = 1e9) -> str:
    """A series resistor between input `port` and the gates it drives."""
    inner, out = f"{port.lower()}_rc", text
    for name, nets, model in _devices(text):
        d, g, s, b = nets.split()
        if g == port:
            out = out.replace(f"{name}\n+ {nets} \n", f"{name}\n+ {d} {inner} {s} {b} \n")
    assert out != text
    return out.replace(".ENDS", f"Rin_{port} {port} {inner} {ohms:g}\n.ENDS", 1)


def _damaged(tmp_path, name, transform) -> scl.Setup:
    good = _setup(name)
    path = tmp_path / f"{name}.sch.spice"
    path.write_text(transform(good.netlist.read_text()))
    good.netlist = path
    return good


# ---------------------------------------------------------------- slope factor

def test_slope_factor(n_fit, tmp_path):
    # nfet_01v8 W 1 um, Vds 0.9 V, Vsb 0, ln Id fitted over 10 pA - 1 nA (SCL-NOTES: 1.49 tt, 1.38 ss)
    assert 1.40 < n_fit["tt"][scl.PAIR_FIT] < 1.60
    assert 1.30 < n_fit["ss"][scl.PAIR_FIT] < 1.50
    assert 0.140 < scl.vsw_min(n_fit["tt"][scl.PAIR_FIT]) < 0.165
    # damaged: a fit window the sweep never reaches
    with pytest.raises(AlkeepError, match="points"):
        scl.slope_factor("tt", fit=(1e-3, 1e-2), workdir=tmp_path)


# ---------------------------------------------------------------- pass marks

def test_swing_above_4nUT(measured, n_fit):
    low = {p for p, r in measured.items() if not scl.swing_ok(r["vsw"], n_fit[p[1]][scl.PAIR_FIT])}
    for p, r in sorted(measured.items()):
        print(p, f"VSW {r['vsw'] * 1e3:.0f} mV (DC {r['vsw_dc'] * 1e3:.0f} mV)")
    assert low == KNOWN_LOW_SWING


def test_delay_within_band(measured):
    out = {p: round(r["delay_ratio"], 2) for p, r in measured.items() if not scl.in_delay_band(r["delay_ratio"])}
    assert not out, out
    for p, r in measured.items():
        assert scl.power_is_tail_current(r), p
        # the replica copies the DC levels; DT chains draw up to 3% less while switching (their
        # levels 300 tau after an edge are not the DC ones)
        assert scl.tail_current_ok(r), p
        # PDP of the order of ln2 VDD VSW C (eq. 6)
        assert scl.pdp_ok(r["pdp_ratio"]), p


# The pass marks as document 1 and this file's docstring state them: VSW > 4 n UT (UT = kT/q),
# tp ISS / (VSW C) within 0.5 x 0.9 .. 2 ln2 x 1.1, PDP / (ln2 VDD VSW C) within 0.6 .. 2.5, power
# = VDD x tail current within 1 %, mean tail current = ISS within 5 %. Each side of each limit:
# just past must fail, just inside must pass, through the functions the benches and the report use.
STATED_VSW_MIN = 4 * 1.5 * 1.380649e-23 * (27 + 273.15) / 1.602176634e-19     # n = 1.5, 27 C: 155.2 mV


def test_swing_mark_each_side():
    assert scl.vsw_min(1.5, 27.0) == pytest.approx(STATED_VSW_MIN, rel=1e-6)
    assert not scl.swing_ok(0.98 * STATED_VSW_MIN, 1.5, 27.0)
    assert scl.swing_ok(1.02 * STATED_VSW_MIN, 1.5, 27.0)
    hot = 4 * 1.4 * 1.380649e-23 * (100 + 273.15) / 1.602176634e-19              # UT follows T
    assert not scl.swing_ok(0.98 * hot, 1.4, 100.0) and scl.swing_ok(1.02 * hot, 1.4, 100.0)


@pytest.mark.parametrize("ratio, inside", [(0.44, False), (0.46, True), (1.51, True), (1.53, False)])
def test_delay_band_each_side(ratio, inside):
    assert scl.in_delay_band(ratio) is inside


@pytest.mark.parametrize("ratio, inside", [(0.58, False), (0.62, True), (2.45, True), (2.55, False)])
def test_pdp_ratio_each_side(ratio, inside):
    assert scl.pdp_ok(ratio) is inside


@pytest.mark.parametrize("factor, ok", [(1.012, False), (0.988, False), (1.008, True), (0.992, True)])
def test_power_is_tail_current_each_side(factor, ok):
    i = 10e-9
    assert scl.power_is_tail_current({"power": factor * scl.VDD * i, "i_tail_avg": i}) is ok


@pytest.mark.parametrize("factor, ok", [(1.055, False), (0.945, False), (1.045, True), (0.955, True)])
def test_tail_current_each_side(factor, ok):
    assert scl.tail_current_ok({"i_tail_avg": factor * 10e-9, "iss": 10e-9}) is ok


@pytest.mark.parametrize("fraction, level", [(0.51, 1), (0.49, None), (-0.49, None), (-0.51, 0)])
def test_truth_threshold_each_side(fraction, level):
    """truth_bench: an output pair is 1 above +0.5 swing, 0 below -0.5 swing, X between."""
    assert scl.diff_logic(fraction * 0.3, 0.3) == level


def test_logic_against_verilog(measured):
    failed = {p for p, r in measured.items() if not r["truth"]["passed"]}
    assert failed == KNOWN_LOGIC_FAIL, {p: measured[p]["truth"]["failures"][:2] for p in failed}
    assert all(r["truth"]["compared"] >= 3 for r in measured.values())


def test_chain_plans():
    # the first output must follow the active input: latch transparent, nand2 with B = 1
    assert scl.chain_plan(cells.find("scl_latch_cm_t1")).side == {"CLK": 1}
    assert scl.chain_plan(cells.find("scl_nand2_cm_t1")).side == {"B": 1}
    assert scl.chain_plan(cells.find("scl_mux2_cm_t1")).side == {"B": 0, "S": 0}


# ---------------------------------------------------------------- planted faults

def test_cut_dtpmos_tie_collapses_swing(tmp_path, n_fit):
    bad = _damaged(tmp_path, "scl_buf_dt_t1", cut_dt_tie)
    r = scl.chain_bench(bad, "tt", 1e-8, gain=False, workdir=tmp_path / "chain")
    assert not scl.swing_ok(r["vsw"], n_fit["tt"][scl.PAIR_FIT]), r["vsw"]
    t = scl.truth_bench(bad, "tt", 1e-8, workdir=tmp_path / "truth")
    assert not t["passed"]


@pytest.mark.parametrize("name", ["scl_mux2_cm_t1", "scl_mux2_dt_t1"])
def test_mux2_select_and_data_swapped_fails(tmp_path, name):
    bad = _damaged(tmp_path, name, lambda t: swap_nets(swap_nets(t, "S", "A"), "S_N", "A_N"))
    r = scl.truth_bench(bad, "tt", 1e-8, workdir=tmp_path / "truth")
    assert not r["passed"]
    assert any("expected" in f for f in r["failures"]), r["failures"]


def test_delay_band_catches_unexplained_delay(tmp_path):
    # 1 Gohm before the A gates: an RC the output node's C does not hold
    bad = _damaged(tmp_path, "scl_buf_cm_t1", lambda t: input_rc(input_rc(t, "A"), "A_N"))
    r = scl.chain_bench(bad, "tt", 1e-8, gain=False, workdir=tmp_path / "chain")
    assert not scl.in_delay_band(r["delay_ratio"]), r["delay_ratio"]
    assert not scl.pdp_ok(r["pdp_ratio"]), r["pdp_ratio"]


def test_power_check_catches_a_leak(tmp_path):
    # 1 Gohm from VPWR to the p-well: supply current that is not tail current
    bad = _damaged(tmp_path, "scl_buf_cm_t1", lambda t: t.replace(".ENDS", "Rleak VPWR VNB 1e9\n.ENDS", 1))
    r = scl.chain_bench(bad, "tt", 1e-8, gain=False, workdir=tmp_path / "chain")
    assert not scl.power_is_tail_current(r)


def test_net_named_like_a_port_is_caught():
    for name in VARIANTS + ["scl_bias"]:
        c = cells.find(name)
        assert scl.case_collisions(netlist.write_schematic(c)) == [], name
    # damaged: the tail node named `s` in a cell with an S input (scl_mux2 had it)
    text = netlist.write_schematic(cells.find("scl_mux2_cm_t1")).replace(" ntail ", " s ")
    assert scl.case_collisions(text) == ["scl_mux2_cm_t1: net 's' is port 'S' to SPICE"]


def test_ports_follow_the_contract(tmp_path):
    for name in VARIANTS:
        s = _setup(name)
        scl.check_netlist(s)  # the contract's ports exactly: no VP port on a library cell
    bad = _damaged(tmp_path, "scl_buf_cm_t1", lambda t: swap_ports(t, "VBN", "KAPWR"))
    with pytest.raises(AlkeepError, match="expected A A_N Y Y_N VPWR VGND KAPWR VBN VPB VNB"):
        scl.check_netlist(bad)
    with pytest.raises(AlkeepError, match="pairs"):
        scl.diff_pairs(["A", "B_N"])


def test_complement_outputs_must_be_complements(tmp_path):
    s = _setup("scl_buf_cm_t1")
    s.cell.function = {"Y": "A", "Y_N": "A"}
    with pytest.raises(AlkeepError, match="complements"):
        scl.truth_bench(s, "tt", 1e-8, workdir=tmp_path)


def test_latch_model_holds():
    latch = cells.find("scl_latch_cm_t1")
    seq = [{"D": 0, "CLK": 0}, {"D": 1, "CLK": 1}, {"D": 0, "CLK": 0}, {"D": 0, "CLK": 1}]
    got = scl.model_sequence(latch, seq)
    assert [g["Q"] for g in got] == [None, 1, 1, 0]


# ---------------------------------------------------------------- bias

def _bias_error(setup, corner, iss, mode, wd):
    r = scl.chain_bench(setup, corner, iss, bias=mode, gain=False, workdir=wd)
    return r["i_tail"] / (setup.tail * iss) - 1


def test_bias_cell_sets_the_tail_current(tmp_path):
    s = _setup("scl_buf_cm_t1")
    for corner in CORNERS:
        for iss in ISS:
            err = _bias_error(s, corner, iss, "cell", tmp_path / f"{corner}{iss:g}")
            assert scl.bias_ok(err), (corner, iss, err)
    # the simple mirror of SCL-NOTES is worse at low current
    assert _bias_error(s, "tt", 1e-9, "mirror", tmp_path / "mirror") > 0.12
    # damaged: the reference tail unit drawn twice as wide
    bias = cells.find("scl_bias")
    text = netlist.write_schematic(bias)
    bad = tmp_path / "scl_bias_bad.sch.spice"
    bad.write_text(text.replace("xmref\n+ nref VBN VGND VNB \n+ sky130_fd_pr__nfet_01v8\n+ w='0.51'",
                                "xmref\n+ nref VBN VGND VNB \n+ sky130_fd_pr__nfet_01v8\n+ w='1.02'"))
    assert bad.read_text() != text
    s.bias_netlist = bad
    assert not scl.bias_ok(_bias_error(s, "tt", 1e-8, "cell", tmp_path / "bad"))


# ---------------------------------------------------------------- DTPMOS reading (b)

def test_replica_vp_sets_the_swing(tmp_path):
    for target in (0.3, 0.5):
        s = scl.vp_setup("scl_buf", 1, target)
        r = scl.chain_bench(s, "tt", 1e-8, gain=False, workdir=tmp_path / f"vp{target}")
        assert r["vsw"] == pytest.approx(target, rel=0.05)
        assert VDD_MINUS_CLAMP <= r["vp"] <= scl.VDD
    # damaged: the load gates cut from VP
    s = scl.vp_setup("scl_buf", 1, 0.4)
    s.netlist.write_text(s.netlist.read_text().replace("xmload_yp\n+ Y VP VPWR VP", "xmload_yp\n+ Y VGND VPWR VP")
                         .replace("xmload_yn\n+ Y_N VP VPWR VP", "xmload_yn\n+ Y_N VGND VPWR VP"))
    try:
        r = scl.chain_bench(s, "tt", 1e-8, gain=False, workdir=tmp_path / "cut")
    except AlkeepError as exc:  # no edge gets through
        assert "did not propagate" in str(exc)
    else:
        assert r["vsw"] != pytest.approx(0.4, rel=0.05)


VDD_MINUS_CLAMP = scl.VDD - scl.VP_CLAMP


# ---------------------------------------------------------------- the report

def test_sim_report(tmp_path):
    out = tmp_path / "scl.md"
    lines = []
    summary = scl.sim_report(["scl_buf_cm_t1", "scl_buf_dt_t1"], ("tt",), ("10n",), out, lines.append,
                             bias_check=False)
    text = out.read_text()
    assert "| scl_buf_dt_t1 | tt | 27 | 10 nA |" in text
    assert (tmp_path / "scl" / "scl_buf.png").stat().st_size > 10000
    assert "| scl_buf_cm_t1 | tt | 27 | 10 nA |" in text
    assert all(r["vsw_ok"] and r["band_ok"] and r["truth"] == "pass" for r in summary["results"])
    assert any(line.startswith("wrote") for line in lines)
    with pytest.raises(AlkeepError, match="cannot read current"):
        scl.sim_report(["scl_buf_cm_t1"], ("tt",), ("ten nA",), out, lines.append)


# ---------------------------------------------------------------- the extracted dt cells at 1 nA

def test_extracted_dt_cells_at_1nA_miss_exactly_the_stated_points(tmp_path):
    """README "What the SCL cells meet": on the Magic-extracted dt cells at 1 nA per tail unit
    (tt and ss, 27 C) the points that miss a pass mark are exactly scl.STATED_MISSES, each for
    its stated mark; a mended cell or a new miss fails this until the README and the list say so."""
    from alkeep import sim
    names = [n for n in cells.names() if cells.find(n).kind == "scl" and "_dt_" in n
             and scl.chainable(cells.find(n))]
    summary = sim.run(names, corners=CORNERS, iss=("1n",), out_md=tmp_path / "scl.md", jobs=2,
                      kit_compare=False, bias_check=False)
    missed = {(r["cell"], r["corner"], r["iss_unit"]): scl.missed_marks(r) for r in summary["results"]
              if scl.missed_marks(r)}
    for r in summary["results"]:
        print(r["cell"], r["corner"], f"VSW {r.get('vsw', 0) * 1e3:.0f} mV", r.get("truth"))
    assert missed == {p: {mark} for p, mark in scl.STATED_MISSES.items()}
    text = (tmp_path / "scl.md").read_text()
    assert f"{len(summary['results']) - len(missed)} of {len(summary['results'])} points meet" in text


def test_sim_exits_1_on_a_missed_pass_mark(monkeypatch, tmp_path):
    """`alkeep sim` exits 1 when any point misses a pass mark, 0 when none does."""
    from alkeep import cli, sim
    good = {"cell": "x", "corner": "tt", "temp": 27.0, "iss_unit": 1e-9, "vsw_ok": True, "band_ok": True,
            "truth": "pass"}
    for results, code in (([good], 0), ([good, {**good, "vsw_ok": False, "vsw": 0.1, "vsw_min": 0.154}], 1),
                          ([{**good, "band_ok": False, "delay_ratio": 1.6}], 1),
                          ([{**good, "truth": "FAIL: step 9"}], 1), ([{**good, "error": "no edge"}], 1)):
        monkeypatch.setattr(sim, "run", lambda *a, **k: {"results": results})
        assert cli.main(["sim", "--out", str(tmp_path / "scl.md")]) == code, results
