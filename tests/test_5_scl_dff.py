"""scl_dff (schematic): edge-triggered truth table against its Verilog model (levels and
fan-out from scl_buf of the same load and tail); a master clocked on the wrong phase fails."""
import pytest

from alkeep import cells, scl

from test_5_scl import _damaged, swap_nets


@pytest.mark.parametrize("name,corner,iss", [("scl_dff_cm_t1", "tt", 1e-9), ("scl_dff_cm_t1", "ss", 1e-9),
                                             ("scl_dff_cm_t4", "tt", 1e-8), ("scl_dff_dt_t1", "tt", 1e-8),
                                             ("scl_dff_dt_t1", "ss", 1e-8)])
def test_dff_truth(tmp_path, name, corner, iss):
    r = scl.truth_bench(scl.setup_for(cells.find(name)), corner, iss, workdir=tmp_path)
    assert r["passed"], r["failures"]
    assert r["compared"] >= 8


def test_dff_is_not_a_latch(tmp_path):
    # master transparent on CLK = 1 (its clock pair swapped): both latches track together
    def wrong_phase(text):
        out = text.replace("xmmcp\n+ mtrack CLK_N", "xmmcp\n+ mtrack CLK").replace("xmmcn\n+ mhold CLK ", "xmmcn\n+ mhold CLK_N ")
        assert out != text
        return out
    bad = _damaged(tmp_path, "scl_dff_cm_t1", wrong_phase)
    r = scl.truth_bench(bad, "tt", 1e-8, workdir=tmp_path / "truth")
    assert not r["passed"]


def test_dff_is_not_chainable():
    assert not scl.chainable(cells.find("scl_dff_cm_t1"))
    assert scl.chainable(cells.find("scl_latch_cm_t1"))
