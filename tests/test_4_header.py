"""Level 4: the power headers' job in time and at rest (alkeep.check.switch_transient and
bench.dc_bench_switch, run by sign-off at tt and ss). A header turns its fingers off and actively
discharges VPWR (an nfet from VPWR to VGND on SLEEP): a 1 pF, 10 uA domain must fall below 10 % of
VDD within cell.yaml's collapse_s_per_farad x 1 pF (100 ns; the domain's own discharge takes 414 ns)
and come back within recover_s_per_finger / fingers. Damaged copies: one finger's gate tied low
(never off) fails the collapse; the discharge nfet's drain cut from VPWR in the layout
(tests/cases/damaged/header_discharge_drain_cut.stick) fails LVS and the collapse; the discharge
nfet's gate on KAPWR (always on) fails the awake VPWR-VGND leakage bound (iawake_amp). Each header
alone in a tiny design (tests/cases/route/header_<n>.yaml, SLEEP on a port) routes clean and signs
off."""
from pathlib import Path

import pytest

from alkeep import bench, cells, check, design, tile
from conftest import route_tiny
from test_4_cells import pipeline  # noqa: F401  (the level-4 sign-off fixture)

ROUTE = Path(__file__).parent / "cases" / "route"


def _extracted(cell):
    check.build_cell(cell)
    return check.extract.extract_pex(cell.out(".mag"), cell.name, cell.build)


def _rewired(cell, tmp_path, device, pin, net):
    """A copy of the extracted netlist with one terminal (d g s b: 1..4) of the first device of
    `device` type moved to `net`."""
    lines = _extracted(cell).read_text().splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith("X") and f"sky130_fd_pr__{device} " in l)
    words = lines[k].split()
    assert words[2] == "SLEEP", words
    words[pin] = net
    lines[k] = " ".join(words)
    bad = tmp_path / f"{cell.name}.pex.spice"
    bad.write_text("\n".join(lines) + "\n")
    return bad


@pytest.mark.parametrize("name", ["header_2", "header_4"])
def test_header_collapses_and_recovers(name):
    cell = cells.find(name)
    pex = _extracted(cell)
    c = cell.spec["domain_cap_f"]
    for corner in ("tt", "ss"):
        r = check.switch_transient(cell, pex, corner)
        print(name, corner, r.values)
        assert r.passed, r.failures
        # the active bound, far inside the domain's own discharge (2.3 RC = 414 ns)
        assert r.values["collapse"] <= cell.spec["collapse_s_per_farad"] * c <= 1e-7


@pytest.mark.parametrize("name", ["header_2", "header_4"])
def test_header_static(name):
    """R_on, the asleep off-current from KAPWR (VPWR held at 0 V) and the awake leakage of the
    discharge nfet (VPWR at KAPWR, into VGND and VNB), tt and ss, within cell.yaml."""
    cell = cells.find(name)
    pex = _extracted(cell)
    for corner in ("tt", "ss"):
        lim = check.switch_limits(cell)      # the bounds sign-off gives (test_4_limits pins them)
        r = bench.dc_bench_switch(pex, name, "SLEEP", corner, max_ron=lim["R_on"], max_off=lim["I_off"],
                                  max_awake=lim["awake"], workdir=cell.build / f"static_{corner}")
        print(name, corner, r.values)
        assert r.passed, r.failures
        assert 0 < r.values["Iawake"] < cell.spec["iawake_amp"]


def test_header_stuck_on_fails(tmp_path):
    cell = cells.find("header_2")
    bad = _rewired(cell, tmp_path, "pfet_01v8_hvt", 2, "VGND")    # one finger's gate on VGND: always on
    r = check.switch_transient(cell, bad, "tt", tmp_path / "bench")
    assert not r.passed and "collapse" in " ".join(r.failures), r.values


def test_discharge_always_on_fails_awake_leakage(tmp_path):
    cell = cells.find("header_2")
    bad = _rewired(cell, tmp_path, "nfet_01v8", 2, "KAPWR")       # the discharge's gate on KAPWR
    r = bench.dc_bench_switch(bad, cell.name, "SLEEP", "tt", max_awake=cell.spec["iawake_amp"],
                              workdir=tmp_path / "bench")
    assert not r.passed and "awake" in " ".join(r.failures), r.values


def test_discharge_drain_cut_fails_lvs_and_collapse(pipeline):
    result, _ = pipeline("header_2", "header_discharge_drain_cut.stick")
    r = result["cells"]["header_2"]
    assert r.magic_drc == 0 and r.klayout_drc == 0       # no DRC fault: LVS and the transient must see it
    assert r.lvs != "match", r.lvs
    for corner in ("tt", "ss"):    # VPWR falls only through the domain's load: ~414 ns > 100 ns
        assert r.sim[corner] != "pass" and "collapse" in r.sim[corner], r.sim
        assert r.figures[f"{corner}_collapse_ns"] > 300, r.figures
    assert not r.passed


@pytest.mark.parametrize("name", ["header_2", "header_4"])
def test_routes_in_a_tiny_design(tmp_path, name):
    case = ROUTE / f"{name}.yaml"
    r = route_tiny(case, tmp_path / "route")
    assert r.passed, r.summary()
