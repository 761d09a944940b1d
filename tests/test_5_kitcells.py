"""Kit comparison cells measured by our own ngspice runs of the kit SPICE (alkeep.kitcells):
sane values at tt 25 C, and damaged benches that must fail or move. Three ngspice sessions."""
import re

import pytest

from alkeep import BUILD, REPO, kitcells, pdk
from alkeep.errors import AlkeepError

P = kitcells.PREFIX
PS, FJ, PA = 1e-12, 1e-15, 1e-12


@pytest.fixture(scope="module")
def tt():
    return kitcells.measure()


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
