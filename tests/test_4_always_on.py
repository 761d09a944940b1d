"""Level 4: the always-on cells isolo and cbuf_ao (powered from KAPWR while VPWR sleeps) sign off
and keep their stated asleep KAPWR current (cell.yaml `spec`: ikapwr_asleep_max_amp at
asleep_temp_c, tt and ss, KAPWR plus the KAPWR-tied well VPB) on the extracted netlist.
The damaged stick tests/cases/damaged/isolo_regular_pfet_l015.stick (hvt removed and the
inverter gate back to L 0.15: regular pfet_01v8 pull-ups, as isolo was) must exceed that limit.
isosrc, the source-side clamp on the switched VPWR (in a VPWR well): it signs off, its clamp
(ISO high) holds X low with A floating and VPWR and its well at 0 V, and it draws nothing from
KAPWR asleep; damaged copies: its pull-down drain cut from X (LVS and the clamp bench fail), A and
ISO swapped (LVS pin matching and the truth table fail), its pull-ups on KAPWR (the asleep KAPWR
current fails). Runs on copies under tmp_path (the pipeline fixture)."""
from pathlib import Path

import pytest

from alkeep import bench, cells, check
from test_4_cells import pipeline  # noqa: F401  (the level-4 sign-off fixture)

DAMAGED = Path(__file__).parent / "cases" / "damaged"
# Asleep input states: SLEEP_B low, A low / floating (None: mid-rail through 1 Tohm) / high.
# isosrc: ISO high (the clamp), A low / floating / high.
STATES = {"isolo": [{"A": 0, "SLEEP_B": 0}, {"A": None, "SLEEP_B": 0}, {"A": 1, "SLEEP_B": 0}],
          "cbuf_ao": [{"A": 0}, {"A": 1}],
          "isosrc": [{"A": 0, "ISO": 1}, {"A": None, "ISO": 1}, {"A": 1, "ISO": 1}]}
X_ASLEEP = {"isolo": [0, 0, 0], "cbuf_ao": [0, 1], "isosrc": [0, 0, 0]}   # the output held in each state


def asleep(name, corner, workdir, temp=None):
    """VPWR at 0 V; the n-well at VDD for a KAPWR-well cell, collapsed with VPWR in a VPWR well."""
    cell = cells.find(name)
    return cell, bench.dc_bench_asleep(cell.out(".pex.spice"), name, cell.inputs, cell.outputs, corner,
                                       STATES[name], max_current=cell.spec["ikapwr_asleep_max_amp"],
                                       vpb=0.0 if cell.well == "vpwr" else None,
                                       temp=cell.spec["asleep_temp_c"] if temp is None else temp, workdir=workdir)


def test_stated_limits():
    for name in ("isolo", "cbuf_ao", "isosrc"):
        spec = cells.find(name).spec
        assert 0 < spec["ikapwr_asleep_max_amp"] <= 1e-12 and spec["asleep_temp_c"] == 25, spec


@pytest.mark.parametrize("name", ["isolo", "cbuf_ao"])
def test_always_on_signoff_and_asleep_current(pipeline, name, tmp_path):
    result, kl_rules = pipeline(name)
    r = result["cells"][name]
    assert r.magic_drc == 0 and r.klayout_drc == 0 and not kl_rules, (r.figures, kl_rules)
    assert r.lvs == "match" and r.sim == {"tt": "pass", "ss": "pass"} and r.passed
    for corner in ("tt", "ss"):
        cell, res = asleep(name, corner, tmp_path / f"asleep_{corner}")
        print(corner, [(s["inputs"], f"{s['total'] * 1e12:.3f} pA") for s in res.values["states"]])
        assert res.passed, res.failures
        for s, x in zip(res.values["states"], X_ASLEEP[name]):
            assert s["total"] > 0 and bench._level(s["X"], 1.8) == x, s


def test_isolo_regular_short_pfets_exceed_asleep_limit(pipeline, tmp_path):
    lines = [l.split("#")[0].split() for l in (DAMAGED / "isolo_regular_pfet_l015.stick").read_text().splitlines()]
    assert [l for l in lines if l[:2] == ["diff", "p"]] and not any("hvt" in l for l in lines)
    assert not any(w.startswith("w=") for l in lines if l[:1] == ["poly"] for w in l)
    result, _ = pipeline("isolo", "isolo_regular_pfet_l015.stick")
    r = result["cells"]["isolo"]
    assert r.lvs != "match"                 # pfet_01v8 where the schematic has pfet_01v8_hvt
    cell, res = asleep("isolo", "tt", tmp_path / "asleep_tt")
    assert not res.passed and res.values["max"] > 10 * cell.spec["ikapwr_asleep_max_amp"], res.values


def test_isosrc_declared_switched_with_its_clamp():
    cell = cells.find("isosrc")
    assert cell.kind == "isolation" and cell.well == "vpwr" and cell.params.get("supply") is None
    assert cells.clamp_state(cell) == ({"ISO": 1}, ["A"])
    assert 0 in cell.clamp["vpwr"]              # the clamp test collapses VPWR
    assert cells.clamp_state(cells.find("isolo")) == ({"SLEEP_B": 0}, ["A"])


def test_isosrc_signoff_clamp_and_asleep_current(pipeline, tmp_path):
    result, kl_rules = pipeline("isosrc")
    r = result["cells"]["isosrc"]
    assert r.magic_drc == 0 and r.klayout_drc == 0 and not kl_rules, (r.figures, kl_rules)
    assert r.lvs == "match" and r.sim == {"tt": "pass", "ss": "pass"} and r.passed, (r.lvs, r.sim)
    cell = cells.find("isosrc")
    for corner in ("tt", "ss"):
        # the sign-off clamp bench, re-run: VPWR and the VPWR well really at 0 V, X held low
        # against 1 Mohm to VDD with A floating, no KAPWR current
        expect, runs = check.clamp_benches(cell, cell.out(".pex.spice"), corner, wd=tmp_path / f"clamp_{corner}")
        assert expect == {"X": 0}
        collapsed = [res for vpwr, res in runs if vpwr == 0]
        assert collapsed, runs
        for res in collapsed:
            print(corner, res.values)
            assert res.passed and res.values["VPWR"] == 0 and res.values["VPB"] == 0, res.values
            assert bench._level(res.values["X"], 1.8) == 0 and res.values["X"] < 0.05
            assert abs(res.values["I(KAPWR)"]) < 1e-12
        assert abs(r.figures[f"{corner}_clamp_V"]) < 0.05 and abs(r.figures[f"{corner}_clamp_IKAPWR_pA"]) < 1
        # asleep: VPWR and its well at 0 V, ISO high; KAPWR current below the stated 1 pA
        _, res = asleep("isosrc", corner, tmp_path / f"asleep_{corner}")
        print(corner, [(s["inputs"], f"{s['KAPWR'] * 1e12:.4f} pA", s["IN"]) for s in res.values["states"]])
        assert res.passed, res.failures
        for s, x in zip(res.values["states"], X_ASLEEP["isosrc"]):
            assert abs(s["total"]) < cell.spec["ikapwr_asleep_max_amp"] and bench._level(s["X"], 1.8) == x, s


def test_isosrc_pulldown_drain_cut_fails_lvs_and_clamp(pipeline, tmp_path):
    # the n drain on column 6 (the ISO nfet's; the A_n nfet shares that diffusion) cut from X
    result, _ = pipeline("isosrc", "isosrc_pulldown_drain_cut.stick")
    r = result["cells"]["isosrc"]
    assert r.magic_drc == 0 and r.klayout_drc == 0
    assert r.lvs != "match", r.lvs
    cell = cells.find("isosrc")
    _, runs = check.clamp_benches(cell, cell.out(".pex.spice"), "tt", wd=tmp_path / "clamp")
    collapsed = [res for vpwr, res in runs if vpwr == 0][0]
    assert not collapsed.passed and bench._level(collapsed.values["X"], 1.8) != 0, collapsed.values
    assert r.sim["tt"] != "pass" and any("floating" in f for f in r.sim["tt"].split("; ")), r.sim
    assert not r.passed


def test_isosrc_inputs_swapped_fails_lvs_and_truth_table(pipeline):
    result, _ = pipeline("isosrc", "isosrc_inputs_swapped.stick")
    r = result["cells"]["isosrc"]
    assert r.magic_drc == 0 and r.klayout_drc == 0
    assert "failed pin matching" in r.lvs, r.lvs
    for corner in ("tt", "ss"):      # X = ISO & !A: the truth table sees it
        assert r.sim[corner] != "pass" and "expected" in r.sim[corner], r.sim
    assert not r.passed


def test_isosrc_pullups_on_kapwr_exceed_asleep_limit(pipeline, tmp_path):
    # the shared p source strapped to KAPWR: asleep its p+ junction on KAPWR faces the collapsed well
    result, _ = pipeline("isosrc", "isosrc_pullups_on_kapwr.stick")
    r = result["cells"]["isosrc"]
    assert r.lvs != "match", r.lvs
    cell, res = asleep("isosrc", "tt", tmp_path / "asleep_tt")
    assert not res.passed and res.values["max"] > 1000 * cell.spec["ikapwr_asleep_max_amp"], res.values
