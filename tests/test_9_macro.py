"""Level 9 (macro): the sleepable LFSR built from our cells, tiled by `alkeep tile` and placed
by OpenROAD, both signed off; on the Magic-extracted tiled macro one ngspice transient runs
reset, clocking, save, sleep, wake, restore and clocking on, every state against the model.
CI runs tests/cases/lfsr4.yaml (lfsr16's structure, cells and power domain cut to 4 bits) so the
bench and its planted fault fit the CI budget; lfsr16 runs in `alkeep sleep-leak lfsr16`.
The planted fault: the retention flops with their shadow save node cut
(tests/cases/damaged/rdff_save_cut.stick) must make the bench fail after wake."""
import shutil
from pathlib import Path

import pytest

from alkeep import bench, cells, check, macro, sleepleak, tile
from alkeep.design import load

CASES = Path(__file__).parent / "cases"
DAMAGED = CASES / "damaged"


def _build_used(design_path):
    d = load(design_path)
    for name in {i.cell for i in d.module.instances} | {d.floorplan.tap, d.floorplan.tap_vpwr, *d.floorplan.fill}:
        check.build_cell(cells.find(name))


@pytest.fixture(scope="module")
def lfsr4(tmp_path_factory):
    _build_used(CASES / "lfsr4.yaml")
    out = tmp_path_factory.mktemp("lfsr4")
    net, rep, lfsr = sleepleak.netlist("lfsr4", progress=print, out=out / "tiled")
    return {"net": net, "tile": rep, "lfsr": lfsr, "out": out}


def test_tiled_macro_signs_off(lfsr4):
    rep = lfsr4["tile"]
    assert rep.passed, rep.summary()
    assert rep.pnr.route_drc == 0 and rep.klayout_drc == 0 and rep.magic_drc == 0 and not rep.lvs
    # two well domains: always-on row pairs on KAPWR, switched ones on VPWR (LVS held each
    # instance's VPB on its row's net)
    assert set(rep.wells) == {"K", "V"}, rep.wells


def test_openroad_placed_macro_signs_off(lfsr4):
    rep = tile.run(CASES / "lfsr4.yaml", out=lfsr4["out"] / "openroad", placer="openroad", progress=print)
    assert rep.passed, rep.summary()
    assert set(rep.wells) == {"K"}     # tapcell places one tap: the OpenROAD placement keeps one KAPWR well


def _good_run(lfsr4):
    """The good macro's transient at tt 25 C, 10 nA (one run shared by the tests below: ~6 min)."""
    if "tran_tt" not in lfsr4:
        lfsr4["tran_tt"] = macro.run(lfsr4["net"], "tt", 1e-8, 25.0, lfsr=lfsr4["lfsr"],
                                     workdir=lfsr4["out"] / "tran_tt")
    return lfsr4["tran_tt"]


def test_states_while_running(lfsr4):
    """Reset and clocking on the extracted macro: every state equals the model's."""
    r = _good_run(lfsr4)
    running = [x for x in r["rows"] if x["label"] == "reset" or x["label"].startswith("run")]
    assert len(running) >= 13
    assert all(x["got"] == x["want"] and not x["x"] for x in running), running
    assert 0 < r["i_kapwr_total"] < 1e-9


def test_sleep_retain_wake(lfsr4):
    r = _good_run(lfsr4)
    print({k: v for k, v in r.items() if k != "rows"})
    assert r["passed"], r["failures"][:4]
    assert r["rshunt"] is None          # the good macro has an operating point without help
    assert len([x for x in r["rows"] if x["label"].startswith(("run", "after wake"))]) >= 20
    assert r["vpwr_asleep"] < 0.5 * macro.VDD          # the switched rail is down while asleep
    assert 0 < r["i_kapwr_total"] < 1e-9


def test_save_node_cut_fails_the_bench(tmp_path, monkeypatch, lfsr4):
    """The same macro with every retention flop's shadow save node cut: the good macro must pass
    the bench and this one fail it, after wake only."""
    good = _good_run(lfsr4)
    assert good["passed"], good["failures"][:3]
    shutil.copytree(cells.CELLS_DIR, tmp_path / "cells")
    monkeypatch.setattr(cells, "CELLS_DIR", tmp_path / "cells")
    monkeypatch.setattr(cells, "BUILD", tmp_path / "build")
    monkeypatch.setattr(bench, "BUILD", tmp_path / "build")
    shutil.copyfile(DAMAGED / "rdff_save_cut.stick", tmp_path / "cells" / "rdff" / "rdff.stick")
    _build_used(CASES / "lfsr4.yaml")
    # the cut leaves DRC markers in the flop (a split diffusion): the macro is extracted anyway
    net, rep, lfsr = sleepleak.netlist("lfsr4", progress=print, out=tmp_path / "tiled", require_signoff=False)
    assert rep.lvs, "LVS of the macro should also see the cut"
    r = macro.run(net, "tt", 1e-8, 25.0, lfsr=lfsr, workdir=tmp_path / "tran")
    # the cut's floating island leaves no operating point: ngspice stops there (no transient
    # operating point, spice.SPICEINIT) and the bench reruns with RSHUNT
    log = (tmp_path / "tran" / "macro.log").read_text()
    assert r["rshunt"] == macro.RSHUNT and "source stepping failed" in log and "Transient op started" not in log
    assert not r["passed"]
    assert any(f.startswith(("restored", "after wake")) for f in r["failures"]), r["failures"][:4]
    assert not any(f.startswith("run") for f in r["failures"]), r["failures"][:4]   # only retention broke


def test_asleep_currents_settle(lfsr4):
    """The macro held asleep (macro.asleep): every retention latch holds a full level, VPWR is
    down, and KAPWR delivers picoamperes (lfsr4 tt 25 C: 16 pA measured)."""
    r = macro.asleep(lfsr4["net"], "tt", 25.0, lfsr=lfsr4["lfsr"], workdir=lfsr4["out"] / "asleep_tt")
    print(r)
    assert r["latches"] == 4
    assert macro.asleep_failures(r, LFSR4_KAPWR_ASLEEP_MAX) == [], r


LFSR4_KAPWR_ASLEEP_MAX = 100e-12    # lfsr4 held asleep, tt 25 C (16 pA measured)


def test_asleep_bench_sees_a_header_left_on(tmp_path, lfsr4):
    """Damaged copy: the header's gate tied to VGND, so it never opens: its fingers' gates and
    its active discharge nfet's (VPWR to VGND on the same gate net; left on SLEEP it would fight
    the open fingers, VPWR 1.60 V). The same bench must see VPWR up and the switched domain's
    current drawn from KAPWR through the header."""
    text = Path(lfsr4["net"]).read_text()
    heads = macro.header_devices(lfsr4["net"])
    gates = {w[2] for w in (line.split() for line in text.splitlines())
             if w and (w[0], w[5] if len(w) > 5 else "") in heads}
    lines, discharges = [], 0
    for line in text.splitlines():
        w = line.split()
        finger = w and (w[0], w[5] if len(w) > 5 else "") in heads
        discharge = w and w[0][0] in "Xx" and len(w) > 5 and {w[1], w[3]} == {"VPWR", "VGND"} and w[2] in gates
        if finger or discharge:
            discharges += bool(discharge)
            w[2] = "VGND"
            line = " ".join(w)
        lines.append(line)
    assert discharges == 1, discharges     # lfsr4: one header_2, one discharge nfet
    damaged = tmp_path / "header_on.spice"
    damaged.write_text("\n".join(lines) + "\n")
    r = macro.asleep(damaged, "tt", 25.0, lfsr=lfsr4["lfsr"], workdir=tmp_path / "asleep")
    print(r)
    assert r["vpwr_asleep"] > 0.9 * macro.VDD
    assert r["i_vpwr_via_headers"] > 1e-9 and r["i_kapwr_total"] > 1e-9
    failures = macro.asleep_failures(r, LFSR4_KAPWR_ASLEEP_MAX)
    assert any("VPWR" in f for f in failures) and any("KAPWR delivers" in f for f in failures), failures


ASLEEP_OK = {"latches": 4, "latches_lost": [], "vpwr_asleep": 1e-6, "i_kapwr_total": 16e-12,
             "i_vpwr_via_headers": 0.0}


@pytest.mark.parametrize("key, value, ok", [
    ("vpwr_asleep", 0.525 * macro.VDD, False), ("vpwr_asleep", 0.475 * macro.VDD, True),  # below 0.5 VDD
    ("i_kapwr_total", 105e-12, False), ("i_kapwr_total", 95e-12, True),                  # lfsr4: 100 pA
    ("i_kapwr_total", 0.0, False), ("i_kapwr_total", -1e-12, False),                      # KAPWR delivers
    ("i_vpwr_via_headers", 17e-12, False), ("i_vpwr_via_headers", 15e-12, True),          # <= KAPWR's
    ("i_vpwr_via_headers", -1e-15, False), ("latches_lost", [2], False)])
def test_asleep_gate_each_side(key, value, ok):
    """macro.asleep_failures, the gate of `alkeep sleep-leak` and of the tests above, on synthetic
    results just past and just inside each of its limits."""
    assert (macro.asleep_failures({**ASLEEP_OK, key: value}, LFSR4_KAPWR_ASLEEP_MAX) == []) is ok


@pytest.mark.parametrize("fraction, bit", [(0.19, 0), (0.21, None), (0.79, None), (0.81, 1)])
def test_output_sample_thresholds_each_side(fraction, bit):
    assert macro.sample_bit(fraction * macro.VDD) == bit


@pytest.mark.parametrize("p, q, held", [(0.89, 0.0, False), (0.91, 0.0, True), (0.0, 0.91, True),
                                         (0.0, 0.89, False), (None, 0.0, False)])
def test_latch_held_threshold_each_side(p, q, held):
    """A retention latch asleep holds a level when its two nodes are 0.9 VDD apart, either way."""
    volts = lambda f: None if f is None else f * macro.VDD
    assert macro.latch_held(volts(p), volts(q)) is held


def test_bench_saves_both_levels_over_the_other():
    """The plan saves once early, at a state that differs from the finally saved one in both
    directions, so each save level is written over a shadow holding the other (lfsr4: after 2
    clocks) ; a run too short for such a state is refused."""
    lf = macro.Lfsr(bits=4, taps=(3, 2), seed=9)
    k = macro.first_save(lf, 12)
    states = [lf.seed]
    for _ in range(12):
        states.append(lf.next(states[-1]))
    a, b = states[k], states[-1]
    assert (~a & b & 0xF) and (a & ~b & 0xF)
    p = macro.plan(macro.Timing(), lf)
    assert sum(1 for (_, v0), (_, v1) in zip(p.pwl["save"], p.pwl["save"][1:]) if v1 > v0) == 2
    with pytest.raises(macro.AlkeepError, match="both save levels"):   # x^2 + x + 1 from 0b01: 01 -> 11
        macro.first_save(macro.Lfsr(bits=2, taps=(1, 0), seed=1), 1, min_window=1)
