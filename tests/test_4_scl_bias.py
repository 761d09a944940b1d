"""Level 4: scl_bias sign-off (DRC between taps, LVS, the extracted tail-bias accuracy at
1/10/100 nA, tt and ss) and planted faults that LVS and the bias check must catch."""
import pytest

from alkeep import scl

from test_4_cells import pipeline  # noqa: F401  (fixture)


def test_scl_bias_passes_everything(pipeline):
    result, kl_rules = pipeline("scl_bias")
    r = result["cells"]["scl_bias"]
    assert r.magic_drc == 0 and r.klayout_drc == 0 and not kl_rules, (r.figures, kl_rules)
    assert r.lvs == "match"
    assert r.sim == {"tt": "pass", "ss": "pass"}
    for corner in ("tt", "ss"):
        for na in (1, 10, 100):
            err = r.figures[f"{corner}_tail_error_{na}nA_pct"]
            assert abs(err) <= scl.BIAS_ACCURACY * 100, (corner, na, err)
    assert not r.errors and r.passed


@pytest.mark.parametrize("stick, lvs_says", [
    ("scl_bias_follower_cut.stick", "badnets"),           # mf's gate floats, off IREF
    ("scl_bias_vbn_off_rail.stick", "failed pin matching"),  # no via1: VBN port off the devices
])
def test_damage_fails_lvs_and_bias(pipeline, stick, lvs_says):
    result, _ = pipeline("scl_bias", stick)
    r = result["cells"]["scl_bias"]
    assert r.magic_drc == 0 and r.klayout_drc == 0       # no DRC fault: LVS must catch it
    assert r.lvs != "match" and lvs_says in r.lvs, r.lvs
    # the bias check fails: no corner passes, and a corner reports a fault or ngspice cannot solve
    assert "pass" not in r.sim.values() and (r.sim or r.errors), (r.sim, r.errors)
    assert not r.passed
