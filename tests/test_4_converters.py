"""Level 4: the CMOS<->SCL converters c2s and s2c signed off from their layouts (DRC between taps,
LVS, the converter benches on the extracted netlists at 1 and 100 nA, tt and ss), and a planted
fault (the s2c sink's gate cut off the VBN rail) that LVS and the bench must catch."""
import shutil

import pytest

from alkeep import converter

from test_4_cells import REPO_CELLS, _folder, pipeline  # noqa: F401  (fixture)


@pytest.fixture
def run(pipeline, tmp_path):
    """The pipeline with the benches' driver cell (scl_buf_cm_t1, a schematic) in the copied library."""
    folder = _folder(converter.DRIVER)
    shutil.copytree(REPO_CELLS / folder, tmp_path / "cells" / folder)
    return pipeline


@pytest.mark.parametrize("name", ["c2s", "s2c"])
def test_converter_passes_everything(run, name):
    result, kl_rules = run(name)
    r = result["cells"][name]
    assert r.magic_drc == 0 and r.klayout_drc == 0 and not kl_rules, (r.figures, kl_rules)
    assert r.lvs == "match"
    assert r.sim == {"tt": "pass", "ss": "pass"}, r.sim
    for corner in ("tt", "ss"):
        for na in (1, 100):
            assert r.figures[f"{corner}_{na}nA_delay_us"], (corner, na, r.figures)
    assert not r.errors and r.passed


def test_s2c_sink_off_vbn_fails_lvs_and_bench(run):
    result, _ = run("s2c", "s2c_sink_off_vbn.stick")
    r = result["cells"]["s2c"]
    assert r.magic_drc == 0 and r.klayout_drc == 0       # no DRC fault: LVS must catch it
    assert r.lvs != "match" and "failed pin matching" in r.lvs, r.lvs
    assert "pass" not in r.sim.values() and (r.sim or r.errors), (r.sim, r.errors)
    assert not r.passed
