"""Level 4: the always-on cells isolo and cbuf_ao (powered from KAPWR while VPWR sleeps) sign off
and keep their stated asleep KAPWR current (cell.yaml `spec`: ikapwr_asleep_max_amp at
asleep_temp_c, tt and ss, KAPWR plus the KAPWR-tied well VPB) on the extracted netlist.
The damaged stick tests/cases/damaged/isolo_regular_pfet_l015.stick (hvt removed and the
inverter gate back to L 0.15: regular pfet_01v8 pull-ups, as isolo was) must exceed that limit. Runs on copies under tmp_path (the pipeline fixture)."""
from pathlib import Path

import pytest

from alkeep import bench, cells
from test_4_cells import pipeline  # noqa: F401  (the level-4 sign-off fixture)

DAMAGED = Path(__file__).parent / "cases" / "damaged"
# Asleep input states: SLEEP_B low, A low / floating (None: mid-rail through 1 Tohm) / high.
STATES = {"isolo": [{"A": 0, "SLEEP_B": 0}, {"A": None, "SLEEP_B": 0}, {"A": 1, "SLEEP_B": 0}],
          "cbuf_ao": [{"A": 0}, {"A": 1}]}
X_ASLEEP = {"isolo": [0, 0, 0], "cbuf_ao": [0, 1]}   # the output held in each state


def asleep(name, corner, workdir):
    cell = cells.find(name)
    return cell, bench.dc_bench_asleep(cell.out(".pex.spice"), name, cell.inputs, cell.outputs, corner,
                                       STATES[name], max_current=cell.spec["ikapwr_asleep_max_amp"],
                                       temp=cell.spec["asleep_temp_c"], workdir=workdir)


def test_stated_limits():
    for name in ("isolo", "cbuf_ao"):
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
