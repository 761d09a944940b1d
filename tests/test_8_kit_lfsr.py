"""Kit LFSR baseline: RTL sequence, ORFS + Magic extraction, and the leakage bench, each with
a damaged input that must fail. ORFS runs here (about 45 s on 2 cores); outputs go to
build/kit_lfsr16/ (damaged copies to tmp)."""
import re
import time

import pytest

from alkeep import kitlfsr
from alkeep.errors import AlkeepError

FLOPS = {"sky130_fd_sc_hd__dfrtp_1": 28, "sky130_fd_sc_hd__dfstp_1": 32}  # transistors each (kit SPICE)


def test_rtl_runs_through_65535_states():
    result = kitlfsr.check_rtl()
    assert result["distinct"] == kitlfsr.PERIOD == 65535


def test_rtl_check_fails_on_a_wrong_tap(tmp_path):
    rtl = (kitlfsr.FLOW / "lfsr16.v").read_text()
    bad = tmp_path / "lfsr16.v"
    bad.write_text(rtl.replace("q[15] ^ q[14] ^ q[12] ^ q[3];", "q[15] ^ q[14] ^ q[12] ^ q[4];"))
    assert bad.read_text() != rtl
    with pytest.raises(AlkeepError, match="reference gives"):
        kitlfsr.check_rtl(bad, tmp_path / "run")


@pytest.mark.parametrize("fraction, ok", [(0.09, True), (0.11, False), (0.89, False), (0.91, True)])
def test_state_read_levels_each_side(fraction, ok):
    """A flop output is read as a bit only below 0.1 VDD or above 0.9 VDD (kitlfsr._read_q)."""
    volts = lambda i: fraction * kitlfsr.VDD if i == 5 else 0.0
    if ok:
        assert kitlfsr._read_q(volts, "here") == (1 << 5 if fraction > 0.5 else 0)
    else:
        with pytest.raises(AlkeepError, match="not a logic level"):
            kitlfsr._read_q(volts, "here")


def test_reference_model_is_maximal():
    q, seen = kitlfsr.SEED, set()
    while q not in seen:
        seen.add(q)
        q = kitlfsr.lfsr_next(q)
    assert len(seen) == 65535 and q == kitlfsr.SEED


@pytest.fixture(scope="module")
def kit():
    start = time.monotonic()
    orfs = kitlfsr.run_orfs()
    ext = kitlfsr.extract(orfs["gds"])
    devices = kitlfsr.check_extraction(ext, orfs["def"])
    net = kitlfsr.bench_netlist(ext, kitlfsr.BENCH_DIR / "lfsr16_bench.spice")
    print(f"[time] ORFS {orfs['seconds']:.0f} s, ORFS+extraction {time.monotonic() - start:.0f} s")
    return {"orfs": orfs, "ext": ext, "devices": devices, "net": net}


def test_extraction_holds_the_flops_transistors(kit):
    cells = kitlfsr.placed_cells(kit["orfs"]["def"])
    assert sum(cells[c] for c in FLOPS) == 16
    flop_devices = sum(cells[c] * n for c, n in FLOPS.items())
    assert flop_devices == 8 * 28 + 8 * 32
    # the special nfets sit only in the flops: 4 per dfrtp_1, 2 per dfstp_1
    assert kit["devices"]["sky130_fd_pr__special_nfet_01v8"] == 4 * cells["sky130_fd_sc_hd__dfrtp_1"] + 2 * cells["sky130_fd_sc_hd__dfstp_1"]
    assert sum(kit["devices"].values()) >= flop_devices
    assert kitlfsr.def_core_area(kit["orfs"]["def"]) > 0


def test_extraction_check_fails_on_a_missing_transistor(kit, tmp_path):
    lines = kit["ext"].read_text().splitlines()
    first = next(i for i, l in enumerate(lines) if l.startswith("X"))
    bad = tmp_path / "missing.spice"
    bad.write_text("\n".join(lines[:first] + lines[first + 1:]) + "\n")
    with pytest.raises(AlkeepError, match="differ from the kit cells"):
        kitlfsr.check_extraction(bad, kit["orfs"]["def"])


def test_bench_netlist_fails_with_vdd_cut_from_half_the_cells(kit, tmp_path):
    out, n = [], 0
    for line in kit["ext"].read_text().splitlines():
        if line.startswith("X"):
            n += 1
            if n % 2:
                line = re.sub(r"\bVDD\b", "VDD_cut", line)
        out.append(line)
    bad = tmp_path / "cut.spice"
    bad.write_text("\n".join(out) + "\n")
    with pytest.raises(AlkeepError, match="body on VDD_cut"):
        kitlfsr.bench_netlist(bad, tmp_path / "bench.spice")


@pytest.fixture(scope="module")
def leak_tt(kit):
    return kitlfsr.kit_lfsr_leakage("tt", 25)


def test_leakage_bench_tt(leak_tt):
    r = leak_tt
    print({s: round(v["i_vdd_nA"], 4) for s, v in r["states"].items()}, f"{r['runtime_s']:.1f} s")
    assert list(r["states"]) == [f"{kitlfsr.lfsr_state(k):04x}" for k in kitlfsr.STATE_CLOCKS]
    for state in r["states"].values():
        assert 0.01 < state["i_vdd_nA"] < 10.0        # ~0.2 nA measured for 32 cells
    # what leaves through VSS is what came in through the three copies' VDD sources, but for
    # the gmin (1e-15 S) every node has to ground: < 3 copies x ~2000 nodes x 1.8 V x 1e-15 = 0.011 nA
    assert r["i_vss_nA"] == pytest.approx(sum(s["i_vdd_nA"] for s in r["states"].values()), abs=0.011)


def _one_state(nodesets, label, source):
    return {"states": [nodesets["states"][label]], "clocks": [nodesets["clocks"][label]],
            "nodesets": [nodesets["nodesets"][source]]}


def test_leakage_bench_fails_when_the_state_is_not_held(kit, leak_tt, tmp_path):
    sets = kitlfsr.state_nodesets(kit["net"])
    wrong = _one_state(sets, 0, 1)   # labelled as the reset state, set up as the state after 3 clocks
    with pytest.raises(AlkeepError, match="not held"):
        kitlfsr.leakage(kit["net"], "tt", [25], tmp_path, nodesets=wrong)


def test_leakage_bench_fails_without_the_model_include(kit, leak_tt, tmp_path):
    sets = _one_state(kitlfsr.state_nodesets(kit["net"]), 0, 0)
    with pytest.raises(AlkeepError, match="ngspice failed"):
        kitlfsr.leakage(kit["net"], "tt", [25], tmp_path, models="* models left out", nodesets=sets)
    with pytest.raises(AlkeepError, match="is missing"):
        kitlfsr.leakage(tmp_path / "no_such_netlist.spice", "tt", [25], tmp_path, nodesets=sets)


def test_leakage_bench_fails_on_a_supply_short(kit, leak_tt, tmp_path):
    sets = _one_state(kitlfsr.state_nodesets(kit["net"]), 0, 0)
    bad = tmp_path / "short.spice"
    bad.write_text(kit["net"].read_text().replace(f".ends {kitlfsr.SUBCKT}", f"Rshort VDD VSS 1meg\n.ends {kitlfsr.SUBCKT}"))
    with pytest.raises(AlkeepError, match="outside"):
        kitlfsr.leakage(bad, "tt", [25], tmp_path, nodesets=sets)
