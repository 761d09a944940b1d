"""Level 6: the retention flop's Verilog model in the committed views/alkeep.v, run in Icarus
against a testbench of our own (tests/cases/verilog/tb_rdff.v: several clocks, D moving without
an edge, saves of 1 and of 0, RESTORE with CLK low, SAVE/RESTORE idle through clocks, SAVE held
through a clock, RESTORE with CLK high unknown; with USE_POWER_PINS also VPWR off and on). A
copy of views/alkeep.v whose rdff ignores RESTORE, or whose SAVE does not copy, must fail it.
The model against the extracted netlist: tests/test_4_library.py and tests/test_4_rdff.py."""
import subprocess
from pathlib import Path

import pytest

from alkeep import REPO, pdk
from conftest import RDFF_MODEL_DAMAGE, damaged_rdff

TB = Path(__file__).parent / "cases" / "verilog" / "tb_rdff.v"
VIEW = REPO / "views" / "alkeep.v"


def run_tb(view: Path, tmp_path, power: bool) -> str:
    flags = ["-DUSE_POWER_PINS"] if power else []
    sim = tmp_path / f"tb{'_pp' if power else ''}"
    subprocess.run([pdk.tool("iverilog"), *flags, "-o", str(sim), str(TB), str(view)], check=True,
                   capture_output=True, text=True)
    return subprocess.run([pdk.tool("vvp"), "-n", str(sim)], check=True, capture_output=True, text=True).stdout


@pytest.mark.parametrize("power", [False, True], ids=["plain", "power_pins"])
def test_committed_rdff_model_passes_our_testbench(tmp_path, power):
    out = run_tb(VIEW, tmp_path, power)
    assert "tb_rdff: PASS" in out, out


@pytest.mark.parametrize("power", [False, True], ids=["plain", "power_pins"])
@pytest.mark.parametrize("damage", sorted(RDFF_MODEL_DAMAGE))
def test_damaged_rdff_model_fails_our_testbench(tmp_path, damage, power):
    bad = tmp_path / "alkeep.v"
    bad.write_text(damaged_rdff(VIEW.read_text(), damage))
    out = run_tb(bad, tmp_path, power)
    assert "tb_rdff: FAIL" in out and "RESTORE" in out, out
