"""Kit comparison cells measured by our own ngspice runs of the kit SPICE (alkeep.kitcells):
sane values at tt 25 C, and damaged benches that must fail or move. Our cbuf and rdff by the same
benches on their extractions, their asleep currents, and damaged declarations and netlist copies
of ours that must be refused."""
import dataclasses
import re

import pytest

from alkeep import BUILD, REPO, cells, kitcells, library_report, pdk, retention, scl, spice
from alkeep.errors import AlkeepError

P = kitcells.PREFIX
PS, FJ, PA = 1e-12, 1e-15, 1e-12


@pytest.fixture(scope="module")
def tt():
    return kitcells.measure()


@pytest.mark.parametrize("fraction, level", [(0.09, 0), (0.11, None), (0.89, None), (0.91, 1)])
def test_bench_logic_levels_each_side(fraction, level):
    """The kit-cell benches read a level only below 0.1 VDD or above 0.9 VDD; between is an error."""
    v = fraction * kitcells.VDD
    if level is None:
        with pytest.raises(AlkeepError, match="not a logic level"):
            kitcells._level(v, "here")
    else:
        assert kitcells._level(v, "here") == level


def test_every_cell_measured_with_lef_area(tt):
    assert set(tt) == set(kitcells.CELLS)
    assert tt[P + "buf_2"]["area_um2"] == pytest.approx(1.84 * 2.72)
    assert tt[P + "inv_1"]["area_um2"] == pytest.approx(1.38 * 2.72)
    assert tt[P + "dfxtp_1"]["area_um2"] == pytest.approx(7.36 * 2.72)


def test_values_in_sane_ranges(tt):
    assert 20 * PS < tt[P + "buf_2"]["delay_fo1_s"] < 200 * PS
    for name, r in tt.items():
        for key in ("delay_fo1_s", "delay_2f_s"):
            assert 5 * PS < r[key] < 500 * PS, (name, key, r[key])
            assert r[key.replace("_s", "_rise_s")] > 0 and r[key.replace("_s", "_fall_s")] > 0
        # Static: pA for these small cells at 25 C with gmin 1e-15 (spice.GMIN).
        assert 0.1 * PA < r["static_mean_A"] <= r["static_max_A"] < 100e-9, name
        assert 0.5 * FJ < r["energy_J"] < 200 * FJ, name
        assert r["energy_with_leak_J"] > r["energy_J"], name
        # subtracted leakage is tiny beside switching energy
        assert r["energy_with_leak_J"] - r["energy_J"] < 1e-3 * r["energy_J"], name
    for name in (P + "dfxtp_1", P + "dlxtp_1"):
        r = tt[name]
        assert r["static_q0_A"] > 0 and r["static_q1_A"] > 0
        assert 30 * PS < r["delay_fo1_s"] < 500 * PS
    # The flop does more per clock than an inverter per transition.
    assert tt[P + "dfxtp_1"]["energy_J"] > 3 * tt[P + "inv_1"]["energy_J"]


def test_report_written(tt):
    path = kitcells.write_report(tt, REPO / "reports" / "kit-cells.md")
    text = path.read_text()
    for name in kitcells.CELLS:
        assert f"| {name.replace(P, '')} |" in text


def _heavy_input_copy(cell: str, out, copies: int = 9):
    """The kit netlist with `copies` MOS capacitors per input transistor of `cell` (gate on the
    input, drain/source/body on the device's own body rail): its input load x (1 + copies)."""
    text = pdk.kit_cell_spice().read_text()
    m = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S)
    spec = kitcells.CELLS[cell]
    extra = []
    for line in m.group(0).splitlines():
        w = line.split()
        if w and w[0][0] in "Xx" and w[2] == spec.main:
            extra += [f"{w[0]}cap{k} {w[4]} {w[2]} {w[4]} {w[4]} {' '.join(w[5:])}" for k in range(copies)]
    assert len(extra) == 2 * copies
    damaged = m.group(0).replace("\n.ends", "\n" + "\n".join(extra) + "\n.ends")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text.replace(m.group(0), damaged))
    return out


def test_fo1_delay_grows_with_ten_times_the_load(tt):
    cell = P + "inv_1"
    net = _heavy_input_copy(cell, BUILD / "kitcells" / "damaged" / "heavy_inv_1.spice")
    bad = kitcells.measure([cell], netlist=net, workdir=BUILD / "kitcells" / "damaged" / "heavy")
    assert bad[cell]["delay_fo1_s"] > 2 * tt[cell]["delay_fo1_s"]
    # the fixed 2 fF load does not scale: that delay moves far less (the input slew still worsens)
    assert bad[cell]["delay_2f_s"] < bad[cell]["delay_fo1_s"]


def test_wrong_sensitizing_value_is_refused(monkeypatch):
    cell = P + "nand2_1"
    good = kitcells.CELLS[cell]
    monkeypatch.setitem(kitcells.CELLS, cell, kitcells.Spec(good.out, good.main, ({"B": 0},), good.func))
    with pytest.raises(AlkeepError, match="never switches"):
        kitcells.measure([cell], workdir=BUILD / "kitcells" / "damaged" / "nand2_b0")


def test_undeclared_pin_is_refused(monkeypatch):
    cell = P + "and2_1"
    spec = kitcells.CELLS[cell]
    monkeypatch.setitem(kitcells.CELLS, cell, kitcells.Spec(spec.out, "C", spec.sensitize, spec.func))
    with pytest.raises(AlkeepError, match="not a pin"):
        kitcells.build_deck([cell], "tt", 25)   # refused before any ngspice run


def test_wrong_function_is_refused(monkeypatch):
    cell = P + "and2_1"
    spec = kitcells.CELLS[cell]
    monkeypatch.setitem(kitcells.CELLS, cell, kitcells.Spec(spec.out, spec.main, spec.sensitize,
                                                            lambda p: p["A"] | p["B"]))
    with pytest.raises(AlkeepError, match="declared function gives"):
        kitcells.measure([cell], workdir=BUILD / "kitcells" / "damaged" / "and2_as_or")


# ---------------------------------------------------------------- our cells by the same benches

DAMAGED = BUILD / "kitcells" / "damaged"


@pytest.fixture(scope="module")
def ours():
    return kitcells.measure(["cbuf", "rdff"], workdir=BUILD / "kitcells" / "ours_test")


def test_our_cells_by_the_same_bench(ours, tt):
    cb, rd = ours["cbuf"], ours["rdff"]
    assert cb["area_um2"] == pytest.approx(2.76 * 4.08) and rd["area_um2"] == pytest.approx(14.72 * 4.08)
    for name, r in ours.items():
        for key in ("delay_fo1_s", "delay_2f_s"):
            assert 5 * PS < r[key] < 1000 * PS, (name, key, r[key])
            assert r[key.replace("_s", "_rise_s")] > 0 and r[key.replace("_s", "_fall_s")] > 0
        assert 0 < r["static_min_A"] <= r["static_mean_A"] <= r["static_max_A"] < 100e-9, name
        assert 0.5 * FJ < r["energy_J"] < r["energy_with_leak_J"] < 500 * FJ, name
    # rdff: clock-to-Q measured (Q 1, 0, 1 after clocks 1-3), both stored states held by the DC op
    assert 30 * PS < rd["delay_fo1_rise_s"] < 1000 * PS and 30 * PS < rd["delay_fo1_fall_s"] < 1000 * PS
    assert rd["static_q0_A"] > 0 and rd["static_q1_A"] > 0
    assert rd["energy_J"] > 2 * cb["energy_J"]
    # the same bench keys as the kit peers, so the library report sets them side by side
    assert set(tt[P + "buf_2"]) - {"per_vector", "worst_vector"} <= set(cb)
    assert set(tt[P + "dfxtp_1"]) <= set(rd)


def test_rdff_storage_nodes_found_by_connectivity():
    net = kitcells.our_netlist("rdff")
    block = spice.subckt_blocks(net, ["rdff"])["rdff"]
    storage = kitcells.retention_storage(block, net)
    assert sorted(storage.values()) == [0, 0, 1]     # Q = 1: slave node s low, shadow r = s low, rb high
    shadow = retention.shadow_nodes(net, "rdff")
    assert set(shadow) < set(storage) and sorted(storage[n] for n in shadow) == [0, 1]


def test_our_asleep_currents():
    res = kitcells.asleep(["rdff", "isolo", "cbuf_ao", "header_2"], workdir=BUILD / "kitcells" / "ours_asleep_test")
    rd = res["rdff"]
    assert len(rd["asleep_states"]) == 2           # each stored shadow state, held (checked in asleep)
    assert 0 < rd["asleep_mean_A"] <= rd["asleep_max_A"] <= cells.find("rdff").spec["ikapwr_sleep_max_amp"]
    for name in ("isolo", "cbuf_ao"):
        assert 0 < res[name]["asleep_max_A"] <= cells.find(name).spec["ikapwr_asleep_max_amp"], res[name]
    assert len(res["isolo"]["asleep_states"]) == 3 and any(s["A"] is None for s, _ in res["isolo"]["asleep_states"])
    h = cells.find("header_2")
    assert 0 < res["header_2"]["asleep_mean_A"] <= h.spec["ioff_amp_per_finger"] * h.params["fingers"]
    assert 0 < res["header_2"]["static_mean_A"] <= h.spec["iawake_amp"]   # the discharge nfet, off, awake


def test_isosrc_benched_and_asleep():
    """isosrc (the clamp on the switched VPWR): benched with ISO = 0 (the vector that passes A),
    asleep with ISO high and VPWR and its well at 0 V: nothing from KAPWR, X held low."""
    spec = kitcells.our_spec("isosrc")
    assert spec.main == "A" and spec.sensitize == ({"ISO": 0},)
    assert "isosrc" in kitcells.our_asleep() and "isosrc" not in kitcells.our_always_on()
    assert kitcells.asleep_states("isosrc") == [({"ISO": 1, "A": v}, {}, {"X": 0}) for v in (0, None, 1)]
    res = kitcells.asleep(["isosrc"], workdir=BUILD / "kitcells" / "ours_asleep_isosrc")["isosrc"]
    assert len(res["asleep_states"]) == 3
    assert abs(res["asleep_max_A"]) < cells.find("isosrc").spec["ikapwr_asleep_max_amp"], res
    assert 0 <= res["asleep_enable_max_A"] < 1e-12, res     # ISO's gate: what the always-on driver feeds
    r = kitcells.measure(["isosrc"], workdir=BUILD / "kitcells" / "ours_isosrc")["isosrc"]
    assert 5 * PS < r["delay_fo1_s"] < 1000 * PS and 0.5 * FJ < r["energy_J"] < 500 * FJ, r


def test_isosrc_clamping_side_input_is_refused():
    bad = dataclasses.replace(kitcells.our_spec("isosrc"), sensitize=({"ISO": 1},))
    with pytest.raises(AlkeepError, match="never switches"):
        kitcells.measure(["isosrc"], specs={"isosrc": bad}, workdir=DAMAGED / "isosrc_iso1")


def test_our_wrong_function_is_refused():
    bad = dataclasses.replace(kitcells.our_spec("cbuf"), func=lambda p: 1 - p["A"])
    with pytest.raises(AlkeepError, match="declared function gives"):
        kitcells.measure(["cbuf"], specs={"cbuf": bad}, workdir=DAMAGED / "cbuf_as_inv")


def test_our_unsensitized_side_input_is_refused():
    spec = kitcells.our_spec("isolo")
    assert spec.sensitize == ({"SLEEP_B": 1},)
    bad = dataclasses.replace(spec, sensitize=({"SLEEP_B": 0},))
    with pytest.raises(AlkeepError, match="never switches"):
        kitcells.measure(["isolo"], specs={"isolo": bad}, workdir=DAMAGED / "isolo_sleep_b0")


def test_damaged_cbuf_copy_is_refused():
    """cbuf's output stage gated by A instead of the first stage's node: an inverter, declared a buffer."""
    text = kitcells.our_netlist("cbuf").read_text()
    cards = [l for l in text.splitlines() if l.startswith("X") and l.split()[1] == "X"]
    assert len(cards) == 2
    for card in cards:
        w = card.split()
        text = text.replace(card, " ".join(w[:2] + ["A"] + w[3:]))
    net = DAMAGED / "cbuf_inverting.pex.spice"
    net.parent.mkdir(parents=True, exist_ok=True)
    net.write_text(text)
    with pytest.raises(AlkeepError, match="declared function gives"):
        kitcells.measure(["cbuf"], netlist=net, workdir=DAMAGED / "cbuf_inverting")


def test_damaged_rdff_copy_without_shadow_latch_is_refused():
    """rdff with its shadow pull-ups made regular pfets: the shadow latch is not found, refused before ngspice."""
    net = DAMAGED / "rdff_no_hvt.pex.spice"
    net.parent.mkdir(parents=True, exist_ok=True)
    net.write_text(kitcells.our_netlist("rdff").read_text().replace("pfet_01v8_hvt", "pfet_01v8"))
    with pytest.raises(AlkeepError, match="pfet_01v8_hvt"):
        kitcells.build_deck(["rdff"], "tt", 25, netlist=net)


def test_library_report_sets_ours_beside_the_kit(ours, tt, tmp_path):
    extra = {"cbuf_ao": {"asleep_mean_A": 1e-13}, "header_2": {"asleep_mean_A": 1e-12}}
    text = library_report.write({"cells": {}}, None, tt, out=tmp_path / "library.md", ours={**ours, **extra})
    rows = [[c.strip() for c in l.strip().strip("|").split("|")] for l in text.splitlines() if l.startswith("| ")]
    rows = {r[0]: r for r in rows}
    header = rows.pop("cell")
    assert all(len(r) == len(header) for r in rows.values()) and set(rows) == set(cells.names())
    col = {h: k for k, h in enumerate(header)}
    cb, rd = rows["cbuf"], rows["rdff"]
    assert cb[col["our delay"]] != "-" and cb[col["kit delay"]] == scl.fmt_si(tt[P + "buf_2"]["delay_fo1_s"], "s")
    assert rd[col["our energy"]] != "-" and rd[col["kit static"]] != "-"
    assert cb[col["our asleep"]] == "-" and cb[col["kit asleep"]] == "-"
    assert rows["cbuf_ao"][col["our asleep"]] != "-" and rows["cbuf_ao"][col["kit asleep"]] != "-"
    assert rows["header_2"][col["our asleep"]] != "-" and rows["header_2"][col["kit asleep"]] == "-"
    sb = rows["scl_buf_cm_t1"]
    assert sb[col["our delay"]] == "-" and sb[col["kit delay"]] != "-"
