"""Per-cell and whole-library sign-off: DRC (Magic, KLayout) between taps and in the abutment
array, LVS against the Hdl21 netlist, extracted simulation against the Verilog model."""
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from . import BUILD, abutment, bench, cells, extract, layout, model, netlist, placement, views
from .errors import AlkeepError
from .rules import load as load_rules
from .signoff import klayout_drc, lvs, magic_drc

SIGNOFF = BUILD / "signoff"
TAP = "tap"
CORNERS = ("tt", "ss")
NO_DEVICES = ("tap", "fill")
DRC_GAP = 5.0        # um between separately checked layouts (> nwell.2a)
ARRAY_BLOCK_WIDTH = 150.0   # um: longest row of the abutment array (see abutment.array_blocks)
DECAP_MIN_CAP = 2e-15       # F: a decap's small-signal capacitance from VPWR, at least
DECAP_MAX_LEAK = 1e-9       # A: a decap's static current from VDD, at most
NO_DEVICE_MAX_LEAK = 1e-12  # A: tap/fill (no device): current between the supplies that stay apart


@dataclass
class CellReport:
    name: str
    magic_drc: int = -1          # errors with the cell between taps
    klayout_drc: int = -1
    lvs: str = "not run"         # "match" or the reasons it failed
    sim: dict = field(default_factory=dict)    # corner -> "pass" or the failures
    figures: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)

    @property
    def passed(self):
        return (self.magic_drc == 0 and self.klayout_drc == 0 and self.lvs == "match"
                and set(self.sim) == set(CORNERS) and all(v == "pass" for v in self.sim.values())
                and not self.errors)

    def verdict(self):
        sims = " ".join(f"{c}={v if v == 'pass' else 'FAIL'}" for c, v in self.sim.items())
        return (f"{'PASS' if self.passed else 'FAIL'} {self.name}: magic_drc={self.magic_drc} "
                f"klayout_drc={self.klayout_drc} lvs={'match' if self.lvs == 'match' else 'FAIL'} sim[{sims}]")


# --- build -------------------------------------------------------------------------

def build_cell(cell) -> dict:
    """Schematic netlist, CDL, layout (.mag, .gds), Verilog and LEF of one cell."""
    t0 = time.monotonic()
    text = netlist.write_schematic(cell)
    cell.out(".cdl").write_text(views.cdl(cell, text))
    layout.write_cell(cell.stick_source(), cell.ports, cell.directions(), cell.build)
    cell.out(".v").write_text(views.verilog(cell))
    views.lef(cell, cell.out(".mag"), cell.build)
    return {"build": time.monotonic() - t0}


# --- sign-off layouts --------------------------------------------------------------

_width = abutment.cell_width


def between_taps(cell, tap) -> list:
    """The cell, and its X mirror, between taps."""
    return placement.row([(TAP, _width(tap), False), (cell.name, _width(cell), False),
                          (cell.name, _width(cell), True), (TAP, _width(tap), False)])


def abutment_array(subjects, tap, shares: int = 1) -> tuple[list, dict]:
    """The abutment array (alkeep/abutment.py: every ordered pair whose junctions are new),
    in `shares` layouts; each is a stack of short blocks of three rows, DRC_GAP apart."""
    groups, pairs = abutment.distinct_groups(subjects, tap)
    blocks = abutment.array_blocks(groups, ARRAY_BLOCK_WIDTH)
    layouts = []
    for k in range(max(1, min(shares, len(blocks)))):
        placed, y = [], 0.0
        for block in blocks[k::shares]:
            ys = [p.y for p in block]
            dy = y - min(ys)
            placed += [placement.Placed(p.cell, p.x, round(p.y + dy, 4), p.orient, p.width) for p in block]
            y += max(ys) - min(ys) + load_rules().row_height + DRC_GAP
        layouts.append(placed)
    return layouts, {"pairs": pairs, "groups": len(groups), "blocks": len(blocks)}


def _dirs(all_cells):
    return {c.name: c.build for c in all_cells}


# --- the checks ---------------------------------------------------------------------

def signoff(selected, progress=print, jobs=2, array=True, workdir=None) -> dict:
    """Sign off `selected` cells (and the abutment array of all of them) in `workdir`
    (default SIGNOFF; separate checks running at once each need their own)."""
    wd = Path(workdir) if workdir else SIGNOFF
    tap = cells.find(TAP)
    everyone = {c.name: c for c in [tap, *selected]}
    reports = {c.name: CellReport(c.name) for c in selected}
    wd.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()

    # Layouts to check: each cell between taps; the abutment array.
    layouts = {f"bt_{c.name}": between_taps(c, tap) for c in selected}
    chunks, array_size = [], {}
    if array:   # split into `jobs` layouts checked side by side
        subjects = [c for c in selected if c.name != TAP]
        progress(f"abutment array: {len(subjects)} cells")
        shares, array_size = abutment_array(subjects, tap, jobs)
        for k, placed in enumerate(shares):
            chunks.append(f"abutment_array_{k}" if len(shares) > 1 else "abutment_array")
            layouts[chunks[-1]] = placed
    mags = {name: placement.write_mag(name, placed, _dirs(everyone.values()), wd)
            for name, placed in layouts.items()}

    progress(f"magic drc: {len(mags)} layouts")
    drc = magic_drc.magic_drc_many([(path, name) for name, path in mags.items()], workdir=wd, jobs=jobs)
    progress(f"klayout drc: {len(layouts)} layouts in one run")
    kl_counts = _klayout(layouts, everyone, wd, jobs)
    for c in selected:
        r = reports[c.name]
        r.magic_drc = drc[f"bt_{c.name}"].count
        r.klayout_drc = kl_counts.get(f"bt_{c.name}", 0)
        r.figures["magic_drc_rules"] = drc[f"bt_{c.name}"].by_rule()
    array_result = None
    if array:
        rules = {}
        for c in chunks:
            for rule, k in drc[c].by_rule().items():
                rules[rule] = rules.get(rule, 0) + k
        array_result = {"magic_drc": sum(drc[c].count for c in chunks), "magic_rules": rules,
                        "klayout_drc": sum(kl_counts.get(c, 0) for c in chunks), "layouts": len(chunks), **array_size}

    progress(f"lvs + extracted simulation: {len(selected)} cells, {jobs} at a time")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for r in pool.map(lambda c: _lvs_and_sim(c, reports[c.name], progress), selected):
            pass
    return {"cells": reports, "array": array_result, "seconds": time.monotonic() - t0}


def _klayout(layouts, everyone, wd, jobs: int = 1) -> dict:
    """The layouts side by side in one GDS per share (`jobs` shares, decks run side by side;
    the first share's files keep the plain name); marker counts per layout."""
    names = list(layouts)
    n = max(1, min(jobs, len(names)))
    shares = [names[k::n] for k in range(n)]
    with ThreadPoolExecutor(max_workers=n) as pool:
        parts = list(pool.map(lambda k: _klayout_share({x: layouts[x] for x in shares[k]}, everyone, wd,
                                                        "alkeep_signoff" + (f"_{k}" if k else "")), range(n)))
    return {k: v for part in parts for k, v in part.items()}


def _klayout_share(layouts, everyone, wd, stem) -> dict:
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    top = lib.new_cell("alkeep_signoff")
    boxes, y = {}, 0.0
    gds = {name: c.out(".gds") for name, c in everyone.items()}
    for name, placed in layouts.items():
        ys = [p.y for p in placed]
        y0 = y - min(ys)
        placement.add_gds_row(lib, top, placed, gds, origin=(0.0, y0))
        width = max(p.x + p.width for p in placed)
        boxes[name] = (-DRC_GAP / 2, y - DRC_GAP / 2, width + DRC_GAP / 2, y + max(ys) - min(ys) + 4.08 + DRC_GAP / 2)
        y += max(ys) - min(ys) + 4.08 + DRC_GAP
    path = wd / f"{stem}.gds"
    lib.write_gds(str(path))
    placed_cells = {p.cell for placed in layouts.values() for p in placed}
    devices = any(c.kind not in NO_DEVICES for n, c in everyone.items() if n in placed_cells)
    result = klayout_drc.klayout_drc(path, "alkeep_signoff", wd / f"{stem}.lyrdb", devices=devices)
    counts = {name: 0 for name in layouts}
    for m in result.markers:
        if m.cell == "alkeep_signoff":       # a marker between cells: the layout it falls in
            where = [klayout_drc._locate(m.value, boxes)]
            if where == [None]:
                raise AlkeepError(f"KLayout marker outside any checked layout: {m}")
        else:                                 # a marker inside a cell: every layout that holds it
            where = [name for name, placed in layouts.items() if any(p.cell == m.cell for p in placed)]
        for name in where:
            counts[name] += 1
    return counts


def _lvs_and_sim(cell, r: CellReport, progress):
    try:
        t0 = time.monotonic()
        has_devices = cell.kind not in NO_DEVICES
        lay = extract.extract_lvs(cell.out(".mag"), cell.name, cell.build, devices=has_devices)
        if has_devices and cell.joins:   # an in-cell tap: the joins exactly, then the devices
            reasons = lvs.joins_verdict(cell.out(".ext"), cell.all_ports, cell.joins)
            if not reasons:
                ref = lvs.joined_reference(cell.out(".sch.spice"), cell.name, extract.subckt_ports(lay, cell.name),
                                           cell.joins, cell.out(".sch_joined.spice"))
                reasons = lvs.lvs(lay, cell.name, ref, cell.name, cell.build / "lvs.out").reasons
        elif has_devices:
            res = lvs.lvs(lay, cell.name, cell.out(".sch.spice"), cell.name, cell.build / "lvs.out")
            reasons = res.reasons
        else:   # nothing for netgen to compare: the port nets must be as cell.yaml joins them
            reasons = lvs.joins_verdict(cell.out(".ext"), cell.all_ports, cell.joins)
        r.lvs = "match" if not reasons else "; ".join(reasons)
        r.seconds["lvs"] = time.monotonic() - t0
        t0 = time.monotonic()
        pex = extract.extract_pex(cell.out(".mag"), cell.name, cell.build, devices=has_devices)
        for corner in CORNERS:
            r.sim[corner] = _simulate(cell, pex, corner, r.figures)
        r.seconds["sim"] = time.monotonic() - t0
    except AlkeepError as exc:
        r.errors.append(str(exc))
    progress(r.verdict())
    return r


def _simulate(cell, pex: Path, corner: str, figures: dict) -> str:
    """Logic cells: the full truth table against the Verilog model; others: a stated DC test."""
    wd = cell.build / f"bench_{corner}"
    if cell.kind in ("logic", "isolation"):
        table = model.truth_table(cell)
        # An always-on cell must work with the switched VPWR collapsed to 0 V.
        vpwr = 0.0 if cell.params.get("supply") == "kapwr" else None
        res = bench.truth_table_bench(pex, cell.name, cell.inputs, cell.outputs,
                                      model.as_function(cell, table), corner, workdir=wd, vpwr=vpwr)
        figures[f"{corner}_delay_ps"] = round((res.worst() or 0) * 1e12, 1)
        failures = list(res.failures)
        if cell.kind == "isolation":   # clamped: the data input floats, the output must hold
            failures += _clamp(cell, pex, corner, figures, table, wd)
        return "pass" if not failures else "; ".join(failures)
    if cell.kind == "retention": from . import retention; return retention.simulate(cell, pex, corner, figures)
    if cell.kind == "scl":
        return _simulate_scl(cell, pex, corner, figures)
    if cell.kind == "bias":
        return _simulate_bias(cell, pex, corner, figures)
    if cell.kind == "converter":
        from . import converter
        return converter.simulate(cell, pex, corner, figures)
    if cell.kind == "tie":
        table = model.truth_table(cell)[()]
        res = bench.dc_bench_tie(pex, cell.name, table, corner, workdir=wd)
        figures[f"{corner}_tie_volts"] = {k: round(v, 3) for k, v in res.values.items() if k in table}
        return "pass" if res.passed else "; ".join(res.failures)
    if cell.kind == "switch":
        lim = switch_limits(cell)
        res = bench.dc_bench_switch(pex, cell.name, cell.inputs[0], corner, max_ron=lim["R_on"],
                                    max_off=lim["I_off"], max_awake=lim["awake"], workdir=wd)
        figures[f"{corner}_Ron_ohm"] = round(res.values["Ron"] or -1, 1)
        figures[f"{corner}_Ioff_pA"] = round((res.values["Ioff"] or 0) * 1e12, 2)
        figures[f"{corner}_Iawake_pA"] = round((res.values["Iawake"] or 0) * 1e12, 3)
        tran = switch_transient(cell, pex, corner, wd)
        figures[f"{corner}_collapse_ns"] = round((tran.values["collapse"] or -1) * 1e9, 1)
        figures[f"{corner}_recover_ns"] = round((tran.values["recover"] or -1) * 1e9, 2)
        ok = res.passed and tran.passed
        return "pass" if ok else "; ".join(res.failures + tran.failures)
    if cell.kind == "decap":
        res = bench.dc_bench_decap(pex, cell.name, corner, min_cap=DECAP_MIN_CAP, workdir=wd)
        figures[f"{corner}_decap_fF"] = round(res.values["C"] * 1e15, 2)
        leak = bench.dc_bench_leakage(pex, cell.name, [], [], corner, max_leak=DECAP_MAX_LEAK, workdir=wd)
        figures[f"{corner}_leak_pA"] = round(abs(leak.values["max"]) * 1e12, 3)
        ok = res.passed and leak.passed
        return "pass" if ok else "; ".join(res.failures + leak.failures)
    # tap, fill: no device; no current between the supplies that stay separate nets
    devices = [l for l in pex.read_text().splitlines() if l[:1].upper() in "XM" and "sky130_fd_pr" in l]
    if devices:
        return f"{len(devices)} devices in a cell that should have none"
    if cell.joins:   # merged ports leave the contract's port list: the joins were checked by LVS
        return "pass"
    res = bench.dc_bench_leakage(pex, cell.name, [], [], corner, max_leak=NO_DEVICE_MAX_LEAK, workdir=wd)
    figures[f"{corner}_leak_pA"] = round(abs(res.values["max"]) * 1e12, 3)
    return "pass" if res.passed else "; ".join(res.failures)


def clamp_benches(cell, pex: Path, corner: str, table: dict | None = None, wd=None) -> tuple[dict, list]:
    """The isolation clamp test of cell.yaml `clamp`: the enable at its active level, the data
    input floating at mid-rail, at each listed VPWR level (0: collapsed; the n-well collapses with
    it in a VPWR well, stays at VDD in a KAPWR well), the output held at the level the Verilog
    model gives (the same for either data level), optionally against `hold_ohm`.
    Returns ({output: clamp level}, [(VPWR volts, DcResult)])."""
    held, data = cells.clamp_state(cell)
    if len(data) != 1:
        raise AlkeepError(f"{cell.name}: a clamp test floats one data input, cell.yaml gives {data}")
    table = table or model.truth_table(cell)
    levels = [table[tuple({**held, data[0]: v}[p] for p in cell.inputs)] for v in (0, 1)]
    if levels[0] != levels[1]:
        raise AlkeepError(f"{cell.name}: the Verilog model passes {data[0]} with {held}: {held} does not clamp")
    out = []
    for level in cell.clamp["vpwr"]:
        vpwr = level * bench.VDD
        vpb = vpwr if cell.well == "vpwr" else bench.VDD
        res = bench.dc_bench_clamp(pex, cell.name, cell.inputs, cell.outputs, data[0], held, levels[0], corner,
                                   bench.VDD, vpwr=vpwr, vpb=vpb, hold_ohm=cell.clamp.get("hold_ohm"),
                                   workdir=wd, name="clamp" if level == 0 else f"clamp_vpwr{level:g}")
        out.append((vpwr, res))
    return levels[0], out


def _clamp(cell, pex: Path, corner: str, figures: dict, table: dict, wd) -> list:
    """Figures: the first output's level farthest from its clamp level, the largest KAPWR current."""
    expect, runs = clamp_benches(cell, pex, corner, table, wd)
    out = cell.outputs[0]
    want = expect[out] * bench.VDD
    volts = [r.values[out] for _, r in runs if r.values[out] is not None]
    amps = [r.values["I(KAPWR)"] for _, r in runs if r.values["I(KAPWR)"] is not None]
    if volts:
        figures[f"{corner}_clamp_V"] = round(max(volts, key=lambda v: abs(v - want)), 4)
    if amps:
        figures[f"{corner}_clamp_IKAPWR_pA"] = round(max(amps) * 1e12, 2) + 0.0   # + 0.0: no "-0.0"
    return [f for _, r in runs for f in r.failures]


def switch_limits(cell) -> dict:
    """A header's sign-off bounds from cell.yaml `spec` and its fingers: R_on (ohm), I_off (A,
    asleep from KAPWR and its well), awake (A, the discharge's VPWR-VGND leakage), collapse (s,
    VPWR below 10 % of VDD after SLEEP rises) and recover (s, back above 90 % after it falls).
    The collapse bound is collapse_s_per_farad times the domain capacitance (the active discharge
    pulls the rail to VGND; a header that only cut KAPWR off would leave the domain to its own RC
    discharge, 2.3 RC), never looser than 1.2x that own discharge, a header without a discharge."""
    spec, fingers = cell.spec, cell.params["fingers"]
    c, i = spec["domain_cap_f"], spec["domain_current_a"]
    discharge = 2.302585 * (bench.VDD / i) * c         # the domain's RC from VDD to 10 %
    return {"R_on": spec["ron_ohm_per_finger"] / fingers, "I_off": spec["ioff_amp_per_finger"] * fingers,
            "awake": spec["iawake_amp"], "collapse": min(spec["collapse_s_per_farad"] * c, 1.2 * discharge),
            "recover": spec["recover_s_per_finger"] / fingers}


def switch_transient(cell, pex: Path, corner: str, wd=None):
    """The header collapses VPWR (a domain of cell.yaml's domain_cap_f and domain_current_a: 1 pF,
    10 uA) and restores it within switch_limits."""
    spec, lim = cell.spec, switch_limits(cell)
    return bench.tran_bench_switch(pex, cell.name, cell.inputs[0], corner, load_cap=spec["domain_cap_f"],
                                   load_current=spec["domain_current_a"], max_collapse=lim["collapse"],
                                   max_recover=lim["recover"], workdir=wd)


SCL_SIGNOFF_ISS = 10e-9   # unit tail current of the sign-off truth table (the sweep is `alkeep sim`)


def _simulate_scl(cell, pex: Path, corner: str, figures: dict) -> str:
    """An SCL cell on its extracted netlist: the truth table (every input edge under every
    setting of the others, differential levels of a settled chain, fan-out of one) against the
    Verilog model, tails biased by the ideal replica servo at SCL_SIGNOFF_ISS per unit."""
    from . import scl
    setup = scl.setup_for(cell, pex)
    res = scl.truth_bench(setup, corner, SCL_SIGNOFF_ISS, workdir=cell.build / f"bench_{corner}")
    figures[f"{corner}_swing_mV"] = round(res["swing"] * 1e3, 1)
    return "pass" if res["passed"] else "; ".join(res["failures"][:5])


def _simulate_bias(cell, pex: Path, corner: str, figures: dict) -> str:
    """The bias cell on its extracted netlist: a tail unit on its VBN carries IREF within
    the stated accuracy at 1, 10 and 100 nA (its drain held at a gate's tail-node voltage)."""
    from . import scl
    failures = []
    for iss in (1e-9, 1e-8, 1e-7):
        err = scl.bias_error(pex, corner, iss, workdir=cell.build / f"bench_{corner}_{iss:g}")
        figures[f"{corner}_tail_error_{iss * 1e9:g}nA_pct"] = round(err * 100, 1)
        if not scl.bias_ok(err):
            failures.append(f"tail current {err * 100:+.1f}% off IREF at {iss * 1e9:g} nA "
                            f"(limit {scl.BIAS_ACCURACY * 100:g}%)")
    return "pass" if not failures else "; ".join(failures)
